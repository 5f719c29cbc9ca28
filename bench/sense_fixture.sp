.param vcm={vdd-0.05} dtrial=0 dpre=-0.1
.param taccess=0.3n tpre=1n thigh=1n treset=2n
.param ttrial={tpre+thigh+treset}

* truncation error taken at its estimate, not at a seventh of it: the output difference early in a
* decision is far below the tolerance kept on the outputs, and the default moved a flip point 0.7 mV at ff
.option trtol=1
* KLU halves the factor and solve time here for the same figures; it breaks .noise, which these decks do not run
.option klu

Vsupply vdd 0 {vdd}

* sense enable, a copy of the control's stages from SET1 on, with the output latch pulse gate on sae
Vsaen saesrc 0 PWL(0 0 {tpre} 0 {tpre+100p} {vdd} {tpre+thigh} {vdd} {tpre+thigh+100p} 0
+ {ttrial} 0 {ttrial+100p} {vdd})
XS1N set2 saesrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P set2 saesrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N set3 set2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P set3 set2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS3N saen set3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3P saen set3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4N sae saen 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS4P sae saen vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS5N saeb sae 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5P saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6N qpulse sae 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6P qpulse sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* estimated wire loads of the enable lines from the control to the row
Cwire_est_sae sae 0 10f
Cwire_est_saeb saeb 0 10f

* data line precharge off for each access, on again once sae has fallen
Vpreb preb 0 PWL(0 0 {taccess} 0 {taccess+100p} {vdd} {tpre+thigh+400p} {vdd} {tpre+thigh+500p} 0
+ {ttrial-tpre+taccess} 0 {ttrial-tpre+taccess+100p} {vdd})

* column 0 of each bit selected
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vselb0 selb0 0 0
Vselb1 selb1 0 {vdd}
Vselb2 selb2 0 {vdd}
Vselb3 selb3 0 {vdd}

* selected bitlines: the opposite split first, then the trial split; precharged to vdd in between
* the decks alter entries 5 and 7 (opposite split) and 13 (trial split) of these lists in place
Vbt bltrue 0 PWL(0 {vdd} {taccess} {vdd} {taccess+200p} {vcm+dpre/2} {tpre+thigh+200p} {vcm+dpre/2}
+ {tpre+thigh+300p} {vdd} {ttrial-tpre+taccess} {vdd} {ttrial-tpre+taccess+200p} {vcm+dtrial/2})
Vbc blcomp 0 PWL(0 {vdd} {taccess} {vdd} {taccess+200p} {vcm-dpre/2} {tpre+thigh+200p} {vcm-dpre/2}
+ {tpre+thigh+300p} {vdd} {ttrial-tpre+taccess} {vdd} {ttrial-tpre+taccess+200p} {vcm-dtrial/2})
* every selected pair carries the same split, so all four amplifiers decide together
Rbl0 bltrue bl0 2k
Rblb0 blcomp blb0 2k
Rbl4 bltrue bl4 2k
Rblb4 blcomp blb4 2k
Rbl8 bltrue bl8 2k
Rblb8 blcomp blb8 2k
Rbl12 bltrue bl12 2k
Rblb12 blcomp blb12 2k
* unselected bitlines held precharged
Rbl1 vdd bl1 2k
Rblb1 vdd blb1 2k
Rbl2 vdd bl2 2k
Rblb2 vdd blb2 2k
Rbl3 vdd bl3 2k
Rblb3 vdd blb3 2k
Rbl5 vdd bl5 2k
Rblb5 vdd blb5 2k
Rbl6 vdd bl6 2k
Rblb6 vdd blb6 2k
Rbl7 vdd bl7 2k
Rblb7 vdd blb7 2k
Rbl9 vdd bl9 2k
Rblb9 vdd blb9 2k
Rbl10 vdd bl10 2k
Rblb10 vdd blb10 2k
Rbl11 vdd bl11 2k
Rblb11 vdd blb11 2k
Rbl13 vdd bl13 2k
Rblb13 vdd blb13 2k
Rbl14 vdd bl14 2k
Rblb14 vdd blb14 2k
Rbl15 vdd bl15 2k
Rblb15 vdd blb15 2k
* bitline load of the array, 16 cells and the wire
Cbl0 bl0 0 30f
Cblb0 blb0 0 30f
Cbl4 bl4 0 30f
Cblb4 blb4 0 30f
Cbl8 bl8 0 30f
Cblb8 blb8 0 30f
Cbl12 bl12 0 30f
Cblb12 blb12 0 30f

* isolation held conducting, as at the top level
XDUT bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 sae saeb 0 preb
+ dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 outp0 outp1 outp2 outp3 outn0 outn1 outn2 outn3 vdd 0 sense_row
* estimated wire loads of the amplifier outputs to the output latches, outside the row in both its forms
Cwire_est_outp0 outp0 0 2f
Cwire_est_outn0 outn0 0 2f
Cwire_est_outp1 outp1 0 2f
Cwire_est_outn1 outn1 0 2f
Cwire_est_outp2 outp2 0 2f
Cwire_est_outn2 outn2 0 2f
Cwire_est_outp3 outp3 0 2f
Cwire_est_outn3 outn3 0 2f

* write driver of bit 0 with wren low: pull-down junctions and the headed hold pair
XWN1 dl0 0 wn1 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWN3 dlb0 0 wn3 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWN2 wn1 0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWN4 wn3 0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWH wh vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWP1 dl0 dlb0 wh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWP2 dlb0 dl0 wh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch inputs of bit 0
XLP1 setb outp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP2 setb outp0 ls 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN1 resetb outn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 resetb outn0 lr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLS ls 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLR lr 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
