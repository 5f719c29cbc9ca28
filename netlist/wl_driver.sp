.subckt wl_driver P0 P1 WLEN WL VDD VSS
* row decode
* wlen pmos 1.5x the stack, it alone raises wlb when the wordline ends; least energy with wlen's charge at all 16 rows
XM1P0 wlb WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* p0 and p1 pmos minimum, they only switch while wlen is low, and they halve the predecoder's load
XM1P1 wlb P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1P2 wlb P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack 2x minimum, least energy meeting the wordline edges; wlen arrives last, so it sits nearest the output
XM1N0 wlb WLEN M1_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1N1 M1_s0 P1 M1_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1N2 M1_s1 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline driver
* pmos 1.5x the nmos, rising edge 172 ps at tt into 16 cells
XM4P WL wlb VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* nmos sized for the falling edge, which ends the bitline split: 153 ps from wlen and 80 ps edges at tt
XM4N WL wlb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends wl_driver
