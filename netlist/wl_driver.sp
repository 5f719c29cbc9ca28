.subckt wl_driver P0 P1 WLEN WL VDD VSS
* row decode
* nand3 pmos 1.5x the stack so the wordline turns off fast
XM1P0 wlb WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
* nand3 pmos 1.5x the stack so the wordline turns off fast
XM1P1 wlb P1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
* nand3 pmos 1.5x the stack so the wordline turns off fast
XM1P2 wlb P0 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
* wlen arrives last, so it sits nearest the output
XM1N0 wlb WLEN M1_s0 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* nand3 stack sized with the driver for edges under 100 ps
XM1N1 M1_s0 P1 M1_s1 VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* nand3 stack sized with the driver for edges under 100 ps
XM1N2 M1_s1 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* wordline driver
* pmos skewed to 4.5x nmos, the rising edge into 130 fF is the slow one
XM4P WL wlb VDD VDD sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58
* driver nmos for a 90 ps fall into 32 access gates and wire
XM4N WL wlb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends wl_driver
