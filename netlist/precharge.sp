.subckt precharge BL BLB PREB VDD
* pull-ups minimum, the sizing step's least width restoring a full-swing write within 1.2 ns at fs and ss (995 ps at ss)
XM1 BL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equalizer minimum, the pair within 0.1 mV at 1.2 ns at ss
XM3 BL PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
