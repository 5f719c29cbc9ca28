.subckt sense_amp DL DLB SAE SAEB OUTP OUTN VDD VSS
* reset load, restores fn to vdd well inside the 2 ns reset at ss
XM1 FN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset load, same as m1
XM2 FP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, 4/0.5 keeps the pair's share of offset sigma near 4 mV
XM3 FN DL CS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, same as m3
XM4 FP DLB CS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clocked preamplifier tail, short so the common source falls within the sae edge
XM5 CS SAE TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* third tail, always on, passes the hold reset up to the tail node
XM6 TAIL VDD HOLD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets the held-charge node to ground while sae is low
XM7 HOLD SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mos capacitor in inversion, sized at ss so the preamplifier stops with its outputs held
XM8 HOLD VDD HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch input, small so a preamplifier difference steers current and the mid-rail rest holds
XM9 OUTN FP LT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch input, same as m9
XM10 OUTP FN LT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled nmos, holds the low output after the decision
XM11 OUTN OUTP LT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled nmos, same as m11
XM12 OUTP OUTN LT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch tail, sets t1 from the rest level, 0.25 ns at fs for a 50 mV input
XM13 LT SAE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cross-coupled pmos, carries the regeneration once the outputs fall
XM15 OUTN OUTP HD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled pmos, same as m15
XM16 OUTP OUTN HD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* clocked header, off while sae is low so the outputs rest at mid-rail
XM17 HD SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* transmission gate nmos, wide for a low threshold at ss with vdd/2 source bias
XM14N OUTP SAEB OUTN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* transmission gate pmos, equalizes the first part of the swing
XM14P OUTP SAE OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* releases fn once outp wins, so m10 stops drawing current from the high output
XM18 FN OUTP LT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* releases fp once outn wins, same as m18
XM19 FP OUTN LT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
