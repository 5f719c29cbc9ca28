.subckt replica_column START RWL DET VDD VSS

* replica cells
* twenty cells pull RBL down about twenty times faster than a read bitline falls
X1 RBL RWL VDD VSS replica_cell
X2 RBL RWL VDD VSS replica_cell
X3 RBL RWL VDD VSS replica_cell
X4 RBL RWL VDD VSS replica_cell
X5 RBL RWL VDD VSS replica_cell
X6 RBL RWL VDD VSS replica_cell
X7 RBL RWL VDD VSS replica_cell
X8 RBL RWL VDD VSS replica_cell
X9 RBL RWL VDD VSS replica_cell
X10 RBL RWL VDD VSS replica_cell
X11 RBL RWL VDD VSS replica_cell
X12 RBL RWL VDD VSS replica_cell
X13 RBL RWL VDD VSS replica_cell
X14 RBL RWL VDD VSS replica_cell
X15 RBL RWL VDD VSS replica_cell
X16 RBL RWL VDD VSS replica_cell
X17 RBL RWL VDD VSS replica_cell
X18 RBL RWL VDD VSS replica_cell
X19 RBL RWL VDD VSS replica_cell
X20 RBL RWL VDD VSS replica_cell

* dummy wordline load, so RWL rises with a real wordline's 32 access gates
XG1 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG6 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG7 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG8 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG9 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG10 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG11 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG12 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_est_rwl RWL VSS 10f

* replica wordline driver
* started from the access latch, so the replica leads the real wordlines by about 0.3 ns at tt, which takes back
* part of the detector, tap mux and SAE driver delay that every code shares
XWAN RWLB START VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWAP RWLB START VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWBN RWL RWLB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWBP RWL RWLB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* precharge, the same block as a real column
* gated by the delayed replica wordline, so it clamps RBL at VDD while RWL couples up through the twenty access gates
XRDN RWLD1 RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDP RWLD1 RWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XREN RWLD RWLD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XREP RWLD RWLD1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPRE RBL RBLB RWLD VDD precharge

* dummy read load: the selected mux path, data line and amplifier input that a real bitline carries
XLR RBL VSS LRD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO1 VDD VDD LRD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO2 VDD VDD LRD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO3 VDD VDD LRD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI LRD VSS LDL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLW RBL VSS LDL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLG VSS LDL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire loads of the replica bitline and its dummy data line
Cwire_est_rbl RBL VSS 5f
Cwire_est_ldl LDL VSS 4f

* detector
* skewed high (wide pmos, long nmos), so DET rises when RBL has fallen to about 0.97 V at tt
XDP DET RBL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN DET RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
