.subckt replica_column WLEN ACT RWL DET VDD VSS

* replica wordline driver
* the wordline driver scaled by its load, about 18 fF against 145 fF, so that RWL rises and falls with a real
* wordline at every corner; the long stack stands for a 0.12 um one
XWN1 RWLB WLEN WX1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN2 WX1 VDD WX2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWN3 WX2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWP RWLB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWIN RWL RWLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56
XWIP RWL RWLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.73 l=0.15 ad=0.2117 as=0.2117 pd=2.04 ps=2.04
Cwire_est_rwl RWL VSS 3f

* replica cells
X1 RBL RWL VDD VSS replica_cell
X2 RBL RWL VDD VSS replica_cell
X3 RBL RWL VDD VSS replica_cell
Cwire_est_rbl RBL VSS 1f

* precharge
* off for the whole access, so RBL starts to fall as soon as RWL passes the cells' threshold, as a bitline does,
* and DET stays high until ACT falls, which holds the end of the access
XPR RBL ACT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector
* DET is held low while ACT is low and pulled up once RBL has fallen a pmos threshold; with no pull-down to
* fight in the access it trips at that level, and it stays up until ACT falls; DET drives the first stage,
* the write stage and the first tap of the mux
XDP DET RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN DET ACTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN ACTN ACT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP ACTN ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
