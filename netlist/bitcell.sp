.subckt bitcell BL BLB WL VDD VSS
* access: longest length that still flips within 0.9 ns at fs, 25 ua read at tt
XA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* access: mirror of xa1
XA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: minimum size, 6.7 times the access current at tt
XD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: mirror of xd1
XD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up: fastest write at fs among lengths 0.6 to 2 um
XP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up: mirror of xp1
XP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
