.subckt replica_cell RBL RWL VDD VSS
* the bitcell's read half with its storage fixed at 0, so its current tracks a real read
XA RBL RWL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD Q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up held off, kept for its junction on the storage node
XU Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
