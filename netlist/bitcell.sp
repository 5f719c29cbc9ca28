.subckt bitcell BL BLB WL VDD VSS
* access: 1.2 um long, the shortest that leaves the read slow enough, flips in 0.78 ns at fs
XA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* access: mirror of xa1
XA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: long, so it limits the read current in series with the access device, 185 mV read snm at sf
XD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: mirror of xd1
XD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up: fastest write at fs for this access device
XP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up: mirror of xp1
XP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
