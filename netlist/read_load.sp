.subckt read_load DL0 DL1 DL2 DL3 DLB0 DLB1 DLB2 DLB3 WER VDD

* data line capacitors
* about 110 fF on each data line slows the read bitline to a third of its own slew, so the logic from the
* selected tap to the wordline's fall adds about 40 mV at sf instead of 110 mV, and it sets the scale of the
* tracked split so that code 1 lands inside 60 to 150 mV from fs to sf; each returns to VDD through a 3 um
* pmos that is off in a write, so a write leaves it floating and never swings it
XCDL0 DL0 YDL0 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDL0 YDL0 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDL1 DL1 YDL1 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDL1 YDL1 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDL2 DL2 YDL2 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDL2 YDL2 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDL3 DL3 YDL3 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDL3 YDL3 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDLB0 DLB0 YDLB0 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDLB0 YDLB0 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDLB1 DLB1 YDLB1 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDLB1 YDLB1 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDLB2 DLB2 YDLB2 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDLB2 YDLB2 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDLB3 DLB3 YDLB3 sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
XSDLB3 YDLB3 WER VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
