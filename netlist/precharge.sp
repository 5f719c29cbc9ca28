.subckt precharge BL BLB PREB VDD
* restores a full-swing write on about 45 fF within 0.6 ns at fs
XM1 BL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equalizer, smaller because it only shares the residual between the pair
XM3 BL PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
