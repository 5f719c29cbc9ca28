.subckt col_select A0 A1 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS
* complements
* complement pmos twice nmos
XMI0P A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* complement inverter twice minimum
XMI0N A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* complement pmos twice nmos
XMI1P A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* complement inverter twice minimum
XMI1N A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* column 0
* nand2 pmos equal to the complement pmos
XMG0P0 sel0n A0B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 pmos equal to the complement pmos
XMG0P1 sel0n A1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG0N0 sel0n A0B MG0_s0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG0N1 MG0_s0 A1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* sel driver pmos twice nmos
XMS0P SEL0 sel0n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* sel driver 4x minimum into four write gates, the selb inverter and wire
XMS0N SEL0 sel0n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* selb driver pmos twice nmos
XMB0P SELB0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
* selb driver 1.5x the sel driver for the wider read gates
XMB0N SELB0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* column 1
* nand2 pmos equal to the complement pmos
XMG1P0 sel1n A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 pmos equal to the complement pmos
XMG1P1 sel1n A1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG1N0 sel1n A0 MG1_s0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG1N1 MG1_s0 A1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* sel driver pmos twice nmos
XMS1P SEL1 sel1n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* sel driver 4x minimum into four write gates, the selb inverter and wire
XMS1N SEL1 sel1n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* selb driver pmos twice nmos
XMB1P SELB1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
* selb driver 1.5x the sel driver for the wider read gates
XMB1N SELB1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* column 2
* nand2 pmos equal to the complement pmos
XMG2P0 sel2n A0B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 pmos equal to the complement pmos
XMG2P1 sel2n A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG2N0 sel2n A0B MG2_s0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG2N1 MG2_s0 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* sel driver pmos twice nmos
XMS2P SEL2 sel2n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* sel driver 4x minimum into four write gates, the selb inverter and wire
XMS2N SEL2 sel2n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* selb driver pmos twice nmos
XMB2P SELB2 SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
* selb driver 1.5x the sel driver for the wider read gates
XMB2N SELB2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* column 3
* nand2 pmos equal to the complement pmos
XMG3P0 sel3n A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 pmos equal to the complement pmos
XMG3P1 sel3n A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG3N0 sel3n A0 MG3_s0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nand2 stack twice the complement nmos
XMG3N1 MG3_s0 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* sel driver pmos twice nmos
XMS3P SEL3 sel3n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* sel driver 4x minimum into four write gates, the selb inverter and wire
XMS3N SEL3 sel3n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* selb driver pmos twice nmos
XMB3P SELB3 SEL3 VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
* selb driver 1.5x the sel driver for the wider read gates
XMB3N SELB3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* estimated wire load, lines across the sense row
Cwire_est_sel0 SEL0 VSS 15f
Cwire_est_sel1 SEL1 VSS 15f
Cwire_est_sel2 SEL2 VSS 15f
Cwire_est_sel3 SEL3 VSS 15f
Cwire_est_selb0 SELB0 VSS 15f
Cwire_est_selb1 SELB1 VSS 15f
Cwire_est_selb2 SELB2 VSS 15f
Cwire_est_selb3 SELB3 VSS 15f
.ends col_select
