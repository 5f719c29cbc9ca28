.subckt sense_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 SAE SAEB ISO PREB
+ DL0 DL1 DL2 DL3 DLB0 DLB1 DLB2 DLB3 OUTP0 OUTP1 OUTP2 OUTP3 OUTN0 OUTN1 OUTN2 OUTN3 VDD VSS

* bit 0
XM0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 ISO PREB DL0 DLB0 VDD VSS col_mux
XA0 DL0 DLB0 SAE SAEB OUTP0 OUTN0 VMID VDD VSS sense_amp

* bit 1
XM1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 ISO PREB DL1 DLB1 VDD VSS col_mux
XA1 DL1 DLB1 SAE SAEB OUTP1 OUTN1 VMID VDD VSS sense_amp

* bit 2
XM2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 ISO PREB DL2 DLB2 VDD VSS col_mux
XA2 DL2 DLB2 SAE SAEB OUTP2 OUTN2 VMID VDD VSS sense_amp

* bit 3
XM3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 ISO PREB DL3 DLB3 VDD VSS col_mux
XA3 DL3 DLB3 SAE SAEB OUTP3 OUTN3 VMID VDD VSS sense_amp

* keeper bias shared by the row
* 1.4 mm of 0.35 um high-sheet poly, 1.5 uA at ff against the 2 uA allowed, so vmid sits at vdd/2 at every corner
XRT VDD VMID VSS sky130_fd_pr__res_high_po w=0.35 l=700
XRB VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=700

.ends
