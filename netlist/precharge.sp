.subckt precharge BL BLB PREB VDD
* pull-ups, the sizing step's least width restoring a full-swing write within 0.6 ns at fs (581 ps)
XM1 BL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* equalizer minimum, the pair within 0.8 mV at 0.6 ns at fs
XM3 BL PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
