.subckt wl_driver P0 P1 WLEN WL VDD VSS
* row decode
* wlen pmos twice the stack, since it alone raises wlb when the wordline ends
XM1P0 wlb WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* p0 and p1 pmos minimum, they only switch while wlen is low, and they halve the predecoder's load
XM1P1 wlb P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1P2 wlb P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack 2x minimum, least energy meeting the wordline edges; wlen arrives last, so it sits nearest the output
XM1N0 wlb WLEN M1_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1N1 M1_s0 P1 M1_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1N2 M1_s1 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline driver
* pmos 1.5x the nmos, rising edge about 200 ps at tt into 16 cells
XM4P WL wlb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* nmos sized for the falling edge, which ends the bitline split: 158 ps from wlen and 95 ps edges at tt
XM4N WL wlb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wl_driver
