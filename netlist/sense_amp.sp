.subckt sense_amp DL DLB SAE SAEB OUTP OUTN VDD VSS
* reset load, restores fn to vdd well inside the 2 ns reset at ss
XM1 FN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset load, same as m1
XM2 FP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, 8/0.5 for 1.8 mV of threshold sigma and more gm per unit of current
XM3 FN DL CS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, same as m3
XM4 FP DLB CS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* clocked preamplifier tail, wide so fn and fp split before the latch fires at fs
XM5 CS SAE TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* third tail, always on, same width as m5 so it adds no drop
XM6 TAIL VDD HOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* resets the held-charge node to ground while sae is low
XM7 HOLD SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mos capacitor in inversion, sized at ss so the preamplifier stops with its outputs held
XM8 HOLD VDD HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch input, 0.3 long halves its threshold sigma for little load on fp
XM9 OUTN FP LT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch input, same as m9
XM10 OUTP FN LT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled nmos, 0.3 long because a 1/0.15 device has 23 mV of threshold sigma
XM11 OUTN OUTP LT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled nmos, same as m11
XM12 OUTP OUTN LT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch tail, sets t1 from the rest level, fired one stage after sae
XM13 LT LEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pmos, wide for matching and for the regeneration at fs
XM15 OUTN OUTP HD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cross-coupled pmos, same as m15
XM16 OUTP OUTN HD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* clocked header, fired after the latch tail so the pmos pair regenerates last
XM17 HD LENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* transmission gate nmos, wide for a low threshold at ss with vdd/2 source bias
XM14N OUTP SAEB OUTN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* transmission gate pmos, equalizes the first part of the swing
XM14P OUTP SAE OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* releases fn once outp wins, long so it barely loads fn while the outputs sit at mid-rail
XM18 FN OUTP LT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* releases fp once outn wins, same as m18
XM19 FP OUTN LT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch enable, one inverter from saeb so the preamplifier leads the latch tail
XM21 LEN SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch enable pull-down, turns the latch tail off as sae falls
XM22 LEN SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* header enable pull-up, turns the header off as sae falls
XM23 LENB LEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* header enable, one stage after the latch tail
XM24 LENB LEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_amp
