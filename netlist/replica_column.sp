.subckt replica_column RWL PREB DET VDD VSS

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

* precharge, the same block as a real column
XPRE RBL RBLB PREB VDD precharge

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
* skewed high (wide nmos, narrow pmos) so it trips after a small drop of RBL
XDN DETB RBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP DETB RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN DET DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP DET DETB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
