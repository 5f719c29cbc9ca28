.subckt delay_stage IN EN OUT RST VDD VSS
* discharge through a scaled replica cell stack, so the stage delay follows the cell current
* precharged by the chain's reset, low from the end of one access to the start of the next, so every stage
* restores at once; n floats high during the access until its input fires it
XPR N RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* access copy, two thirds of the cell's length so one stack gives a step near 40 mV at tt; en stops the chain
XA N EN S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down copy, two thirds of the cell's length, switched by the tap before it
XD S IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pmos four times the nmos, so the tap rises soon after n starts to fall
XON OUT N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP OUT N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
