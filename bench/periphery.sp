periphery functional testbench

* supplies and clock
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vclk clk_src VSS pulse(0 {vdd} 0.95n 100p 100p 2.4n 5n)
Rclk clk_src clk 50

* address walk, bits change in the low clock phase
Va0 a0_src VSS pwl(0 {0*vdd} 3.45n {0*vdd} 3.55n {1*vdd} 8.45n {1*vdd} 8.55n {0*vdd} 13.45n {0*vdd} 13.55n {1*vdd} 18.45n {1*vdd} 18.55n {0*vdd} 23.45n {0*vdd} 23.55n {1*vdd} 33.45n {1*vdd} 33.55n {0*vdd})
Ra0 a0_src a0 100
Va1 a1_src VSS pwl(0 {0*vdd} 8.45n {0*vdd} 8.55n {1*vdd} 23.45n {1*vdd} 23.55n {0*vdd} 28.45n {0*vdd} 28.55n {1*vdd} 33.45n {1*vdd} 33.55n {0*vdd})
Ra1 a1_src a1 100
Va2 a2_src VSS pwl(0 {0*vdd} 3.45n {0*vdd} 3.55n {1*vdd} 8.45n {1*vdd} 8.55n {0*vdd} 13.45n {0*vdd} 13.55n {1*vdd} 23.45n {1*vdd} 23.55n {0*vdd} 33.45n {0*vdd} 33.55n {1*vdd})
Ra2 a2_src a2 100
Va3 a3_src VSS pwl(0 {0*vdd} 8.45n {0*vdd} 8.55n {1*vdd} 18.45n {1*vdd} 18.55n {0*vdd} 23.45n {0*vdd} 23.55n {1*vdd} 28.45n {1*vdd} 28.55n {0*vdd} 33.45n {0*vdd} 33.55n {1*vdd})
Ra3 a3_src a3 100
Va4 a4_src VSS pwl(0 {0*vdd} 3.45n {0*vdd} 3.55n {1*vdd} 8.45n {1*vdd} 8.55n {0*vdd} 13.45n {0*vdd} 13.55n {1*vdd} 18.45n {1*vdd} 18.55n {0*vdd} 23.45n {0*vdd} 23.55n {1*vdd} 28.45n {1*vdd} 28.55n {0*vdd} 33.45n {0*vdd} 33.55n {1*vdd})
Ra4 a4_src a4 100
Va5 a5_src VSS pwl(0 {0*vdd} 8.45n {0*vdd} 8.55n {1*vdd} 18.45n {1*vdd} 18.55n {0*vdd} 23.45n {0*vdd} 23.55n {1*vdd} 33.45n {1*vdd} 33.55n {0*vdd})
Ra5 a5_src a5 100
* write in the odd cycles
Vwe we_src VSS pwl(0 0 3.45n 0 3.55n {vdd} 8.45n {vdd} 8.55n 0 13.45n 0 13.55n {vdd} 18.45n {vdd} 18.55n 0 23.45n 0 23.55n {vdd} 28.45n {vdd} 28.55n 0 33.45n 0 33.55n {vdd})
Rwe we_src we 100

* input registers
Xreg0 a0 clk qa0 qb0 VDD VSS dff
Xreg1 a1 clk qa1 qb1 VDD VSS dff
Xreg2 a2 clk qa2 qb2 VDD VSS dff
Xreg3 a3 clk qa3 qb3 VDD VSS dff
Xreg4 a4 clk qa4 qb4 VDD VSS dff
Xreg5 a5 clk qa5 qb5 VDD VSS dff
Xregw we clk qwe qbwe VDD VSS dff

* decoders
Xpre qa2 qa3 qa4 qa5 p0_0 p0_1 p0_2 p0_3 p1_0 p1_1 p1_2 p1_3 VDD VSS row_predecoder
Xsel qa0 qa1 qwe sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 VDD VSS col_select

* wordline enable, high from 0.6 ns to 2.6 ns after each rising clock edge
Vwlen wlen_src VSS pulse(0 {vdd} 1.55n 100p 100p 1.9n 5n)
Rwlen wlen_src wlen 100

* wordline drivers, each loaded by the 32 access gates of a row and the estimated wire load
Xrow0 p0_0 p1_0 wlen wl0 VDD VSS wl_driver
Xrow1 p0_1 p1_0 wlen wl1 VDD VSS wl_driver
Xrow2 p0_2 p1_0 wlen wl2 VDD VSS wl_driver
Xrow3 p0_3 p1_0 wlen wl3 VDD VSS wl_driver
Xrow4 p0_0 p1_1 wlen wl4 VDD VSS wl_driver
Xrow5 p0_1 p1_1 wlen wl5 VDD VSS wl_driver
Xrow6 p0_2 p1_1 wlen wl6 VDD VSS wl_driver
Xrow7 p0_3 p1_1 wlen wl7 VDD VSS wl_driver
Xrow8 p0_0 p1_2 wlen wl8 VDD VSS wl_driver
Xrow9 p0_1 p1_2 wlen wl9 VDD VSS wl_driver
Xrow10 p0_2 p1_2 wlen wl10 VDD VSS wl_driver
Xrow11 p0_3 p1_2 wlen wl11 VDD VSS wl_driver
Xrow12 p0_0 p1_3 wlen wl12 VDD VSS wl_driver
Xrow13 p0_1 p1_3 wlen wl13 VDD VSS wl_driver
Xrow14 p0_2 p1_3 wlen wl14 VDD VSS wl_driver
Xrow15 p0_3 p1_3 wlen wl15 VDD VSS wl_driver
.subckt row_load WL VDD VSS
* a cell's bitline and one storage node sit at vdd, so half the access gates never invert
XA0 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA4 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA5 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA6 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA7 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA8 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA9 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA10 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA11 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA12 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA13 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA14 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA15 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA16 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA17 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA18 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA19 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA20 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA21 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA22 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA23 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA24 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA25 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA26 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA27 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA28 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA29 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA30 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA31 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_est_wl WL VSS 10f
.ends row_load
Xload0 wl0 VDD VSS row_load
Xload1 wl1 VDD VSS row_load
Xload2 wl2 VDD VSS row_load
Xload3 wl3 VDD VSS row_load
Xload4 wl4 VDD VSS row_load
* the measured row carries real cells with their bitlines at vdd
Xcell0 VDD VDD wl5 VDD VSS bitcell
Xcell1 VDD VDD wl5 VDD VSS bitcell
Xcell2 VDD VDD wl5 VDD VSS bitcell
Xcell3 VDD VDD wl5 VDD VSS bitcell
Xcell4 VDD VDD wl5 VDD VSS bitcell
Xcell5 VDD VDD wl5 VDD VSS bitcell
Xcell6 VDD VDD wl5 VDD VSS bitcell
Xcell7 VDD VDD wl5 VDD VSS bitcell
Xcell8 VDD VDD wl5 VDD VSS bitcell
Xcell9 VDD VDD wl5 VDD VSS bitcell
Xcell10 VDD VDD wl5 VDD VSS bitcell
Xcell11 VDD VDD wl5 VDD VSS bitcell
Xcell12 VDD VDD wl5 VDD VSS bitcell
Xcell13 VDD VDD wl5 VDD VSS bitcell
Xcell14 VDD VDD wl5 VDD VSS bitcell
Xcell15 VDD VDD wl5 VDD VSS bitcell
Cwire_est_wl5 wl5 VSS 10f
Xload6 wl6 VDD VSS row_load
Xload7 wl7 VDD VSS row_load
Xload8 wl8 VDD VSS row_load
Xload9 wl9 VDD VSS row_load
Xload10 wl10 VDD VSS row_load
Xload11 wl11 VDD VSS row_load
Xload12 wl12 VDD VSS row_load
Xload13 wl13 VDD VSS row_load
Xload14 wl14 VDD VSS row_load
Xload15 wl15 VDD VSS row_load

* column mux gates, four write nmos and four read pmos per select line
.subckt mux_load SEL SELB VDD VSS
XW0 VSS SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR0 VDD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW1 VSS SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 VDD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2 VSS SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 VDD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW3 VSS SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 VDD SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mux_load
Xmux0 sel0 selb0 VDD VSS mux_load
Xmux1 sel1 selb1 VDD VSS mux_load
Xmux2 sel2 selb2 VDD VSS mux_load
Xmux3 sel3 selb3 VDD VSS mux_load

* sense amplifier outputs, mid-rail at rest and split from 0.7 ns to 1.5 ns after each edge
Voutp outp_src VSS pwl(0 {0.5*vdd} 1.60n {0.5*vdd} 1.70n {1*vdd} 2.40n {1*vdd} 2.50n {0.5*vdd} 6.60n {0.5*vdd} 6.70n {0*vdd} 7.40n {0*vdd} 7.50n {0.5*vdd} 11.60n {0.5*vdd} 11.70n {0*vdd} 12.40n {0*vdd} 12.50n {0.5*vdd} 16.60n {0.5*vdd} 16.70n {1*vdd} 17.40n {1*vdd} 17.50n {0.5*vdd} 21.60n {0.5*vdd} 21.70n {1*vdd} 22.40n {1*vdd} 22.50n {0.5*vdd} 26.60n {0.5*vdd} 26.70n {0*vdd} 27.40n {0*vdd} 27.50n {0.5*vdd} 31.60n {0.5*vdd} 31.70n {1*vdd} 32.40n {1*vdd} 32.50n {0.5*vdd} 36.60n {0.5*vdd} 36.70n {0*vdd} 37.40n {0*vdd} 37.50n {0.5*vdd})
Routp outp_src outp 1k
Voutn outn_src VSS pwl(0 {0.5*vdd} 1.60n {0.5*vdd} 1.70n {0*vdd} 2.40n {0*vdd} 2.50n {0.5*vdd} 6.60n {0.5*vdd} 6.70n {1*vdd} 7.40n {1*vdd} 7.50n {0.5*vdd} 11.60n {0.5*vdd} 11.70n {1*vdd} 12.40n {1*vdd} 12.50n {0.5*vdd} 16.60n {0.5*vdd} 16.70n {0*vdd} 17.40n {0*vdd} 17.50n {0.5*vdd} 21.60n {0.5*vdd} 21.70n {0*vdd} 22.40n {0*vdd} 22.50n {0.5*vdd} 26.60n {0.5*vdd} 26.70n {1*vdd} 27.40n {1*vdd} 27.50n {0.5*vdd} 31.60n {0.5*vdd} 31.70n {0*vdd} 32.40n {0*vdd} 32.50n {0.5*vdd} 36.60n {0.5*vdd} 36.70n {1*vdd} 37.40n {1*vdd} 37.50n {0.5*vdd})
Routn outn_src outn 1k
Vqlat qlat_src VSS pulse(0 {vdd} 1.95n 100p 100p 100p 5n)
Rqlat qlat_src qlat 100

* output latch into 20 fF and a minimum inverter
Xlatch outp outn qlat q VDD VSS out_latch
Cq q VSS 20f
XQP qy q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN qy q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
save v(VDD) v(clk) v(wlen) v(qlat) v(q) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(sel0) v(selb0) v(sel1) v(selb1) v(sel2) v(selb2) v(sel3) v(selb3)
tran 10p 41n
let top = v(VDD)
let half = top[0] / 2
let low = top[0] * 0.1
let high = top[0] * 0.9

* delays in the second and third cycles
meas tran c2q_up trig v(clk) val=$&half rise=2 targ v(qa0) val=$&half rise=1 td=5n
meas tran c2q_down trig v(clk) val=$&half rise=3 targ v(qa0) val=$&half fall=1 td=10n
meas tran wl_on trig v(wlen) val=$&half rise=2 targ v(wl5) val=$&half rise=1 td=5n
meas tran wl_off trig v(wlen) val=$&half fall=2 targ v(wl5) val=$&half fall=1 td=5n
meas tran wl_up trig v(wl5) val=$&low rise=1 td=5n targ v(wl5) val=$&high rise=1 td=5n
meas tran wl_down trig v(wl5) val=$&high fall=1 td=5n targ v(wl5) val=$&low fall=1 td=5n
meas tran sel_up trig v(qa0) val=$&half rise=1 td=5n targ v(sel1) val=$&half rise=1 td=5n
meas tran selb_down trig v(qa0) val=$&half rise=1 td=5n targ v(selb1) val=$&half fall=1 td=5n
meas tran q_up trig v(qlat) val=$&half rise=4 targ v(q) val=$&half rise=1 td=15n
meas tran q_down trig v(qlat) val=$&half rise=2 targ v(q) val=$&half fall=1 td=5n
meas tran q_rise trig v(q) val=$&low rise=1 td=15n targ v(q) val=$&high rise=1 td=15n
meas tran q_fall trig v(q) val=$&high fall=1 td=5n targ v(q) val=$&low fall=1 td=5n
let clk_to_q_ps = 1e12 * (c2q_up gt c2q_down ? c2q_up : c2q_down)
let wl_delay_ps = 1e12 * (wl_on gt wl_off ? wl_on : wl_off)
let wl_on_ps = 1e12 * wl_on
let wl_off_ps = 1e12 * wl_off
let wl_rise_ps = 1e12 * wl_up
let wl_fall_ps = 1e12 * wl_down
let sel_delay_ps = 1e12 * (sel_up gt selb_down ? sel_up : selb_down)
let q_delay_ps = 1e12 * (q_up gt q_down ? q_up : q_down)
let q_edge_ps = 1e12 * (q_rise gt q_fall ? q_rise : q_fall)

echo "clk_to_q_ps = $&clk_to_q_ps"
echo "wl_delay_ps = $&wl_delay_ps"
echo "wl_on_ps = $&wl_on_ps"
echo "wl_off_ps = $&wl_off_ps"
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
echo "sel_delay_ps = $&sel_delay_ps"
echo "q_delay_ps = $&q_delay_ps"
echo "q_edge_ps = $&q_edge_ps"

* logic levels at sample times
linearize
let top = v(VDD)
let half = top[0] / 2
compose rows values 0 5 10 15 1 14 8 7
compose cols values 0 1 2 3 2 1 3 0
compose bits values 1 0 0 1 1 0 1 0
compose writes values 0 1 0 1 0 1 0 1
let errors = 0
let k = 0
while k lt 8
  let open = floor((1.0n + 5.0n * k + 2.3n) / 10p + 0.5)
  let shut = floor((1.0n + 5.0n * k + 4.5n) / 10p + 0.5)
  let row = rows[k]
  let col = cols[k]
  let address = row * 4 + col
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let w = v(wl$r)
    let on = w[open] gt half
    let want = row eq $r
    if on ne want
      let errors = errors + 1
    end
    let off = w[shut] gt half
    if off
      let errors = errors + 1
    end
  end
  foreach c 0 1 2 3
    let s = v(sel$c)
    let sb = v(selb$c)
    let want = col eq $c
    let wantw = want * writes[k]
    let on = s[open] gt half
    let onb = sb[open] lt half
    if on ne wantw
      let errors = errors + 1
    end
    if onb ne want
      let errors = errors + 1
    end
  end
  foreach b 0 1 2 3 4 5
    let a = v(qa$b)
    let want = floor(address / 2 ^ $b) % 2
    let on = a[open] gt half
    if on ne want
      let errors = errors + 1
    end
  end
  let out = v(q)
  let on = out[shut] gt half
  let want = bits[k]
  if on ne want
    let errors = errors + 1
  end
  let k = k + 1
end

echo "errors = $&errors"
.endc
.end
