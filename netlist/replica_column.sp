.subckt replica_column WLEN ACT TRIM0 TRIM1 TRIM2 RWL DET VDD VSS

* replica wordline driver
* a scaled copy of the wordline driver, a three-high stack and an inverter, a little weaker so RWL rises
* no earlier than a real wordline
XWN1 RWLB WLEN WX1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWN2 WX1 VDD WX2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWN3 WX2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWP RWLB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWIN RWL RWLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWIP RWL RWLB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwire_est_rwl RWL VSS 3f

* replica cells
* eight cells, so RBL with no trim capacitor trips soon after the wordline rises at every corner
X1 RBL RWL VDD VSS replica_cell
X2 RBL RWL VDD VSS replica_cell
X3 RBL RWL VDD VSS replica_cell
X4 RBL RWL VDD VSS replica_cell
X5 RBL RWL VDD VSS replica_cell
X6 RBL RWL VDD VSS replica_cell
X7 RBL RWL VDD VSS replica_cell
X8 RBL RWL VDD VSS replica_cell
Cwire_est_rbl RBL VSS 1f

* trim
* each code adds the same charge to RBL, so each step is one more packet of replica cell current;
* bit k grounds the bottom plates of 2^k unit capacitors through an nmos 2^k units wide, and while it is
* off a pmos ties those plates to RBL, so they neither load RBL nor swing below ground; a unit of about
* 42 fF gives a 45 mV step at sf
XT0_0 RBL XK0 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XG0 XK0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH0 XK0 TRIM0 RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1_0 RBL XK1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XT1_1 RBL XK1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XG1 XK1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH1 XK1 TRIM1 RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2_0 RBL XK2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XT2_1 RBL XK2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XT2_2 RBL XK2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XT2_3 RBL XK2 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XG2 XK2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2 XK2 TRIM2 RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge
* on while RWL is low, so it clamps RBL through most of the RWL rise and restores it as soon as the wordline
* ends; DET then floats high until ACT falls, which holds the end of the access; 2 um restores RBL with all
* seven units inside the cycle at ss
XPR RBL RWL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector
* DET is held low while ACT is low and pulled up once RBL has fallen a pmos threshold; with no pull-down to
* fight in the access it trips at that level, and it stays up until ACT falls; the pmos is 2 um so DET rises in
* about 40 ps at sf into the read and write gates
XDP DET RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN DET ACTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAN ACTN ACT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP ACTN ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
