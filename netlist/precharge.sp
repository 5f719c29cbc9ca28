.subckt precharge BL BLB PREB VDD
* the sizing step's 0.6 um meets 0.6 ns at fs with 20 ps to spare; 1 um restores in 465 ps for the 250 mhz cycle
XM1 BL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equalizer, 0.84 um holds the pair within 0.15 mV at 0.6 ns at fs (0.42 um, the sizing step's least, 0.8 mV)
XM3 BL PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
