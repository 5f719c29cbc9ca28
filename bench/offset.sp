* sense amplifier offset, each trial after an opposite decision and a 2 ns reset
.param MC_MM_SWITCH=1
.param vcm={vdd-0.06} dtrial=0 dpre=-0.1
.param tpre=0.5n thigh=1n treset=2n
.param ttrial={tpre+thigh+treset}

Vsupply vdd 0 {vdd}

* sense enable sources, 100 ps edges
Vsae saesrc 0 PWL(0 0 {tpre} 0 {tpre+100p} {vdd} {tpre+thigh} {vdd} {tpre+thigh+100p} 0
+ {ttrial} 0 {ttrial+100p} {vdd})
Vsaeb saebsrc 0 PWL(0 {vdd} {tpre} {vdd} {tpre+100p} 0 {tpre+thigh} 0 {tpre+thigh+100p} {vdd}
+ {ttrial} {vdd} {ttrial+100p} 0)

* two-inverter buffers
XBA1 saemid saesrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA2 saemid saesrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA3 sae saemid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBA4 sae saemid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBB1 saebmid saebsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB2 saebmid saebsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBB3 saeb saebmid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBB4 saeb saebmid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* estimated wire load of the enable lines along one amplifier
Cwire_est_sae sae 0 4f
Cwire_est_saeb saeb 0 4f

* data lines: the opposite decision first, then the trial difference during the reset
Vdl dlsrc 0 PWL(0 {vcm+dpre/2} {tpre+thigh+200p} {vcm+dpre/2} {tpre+thigh+300p} {vcm+dtrial/2})
Vdlb dlbsrc 0 PWL(0 {vcm-dpre/2} {tpre+thigh+200p} {vcm-dpre/2} {tpre+thigh+300p} {vcm-dtrial/2})
Rdl dlsrc dlmux 2k
Rdlb dlbsrc dlbmux 2k
* read mux pmos, off once sae rises so the data lines float
XMUXA dl sae dlmux vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUXB dlb sae dlbmux vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdl dl 0 15f
Cdlb dlb 0 15f

XDUT dl dlb sae saeb outp outn vdd 0 sense_amp

* output latch nand input and estimated wire load on each output
XLP1 nandp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 nandp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN1 nandn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN2 nandn outn 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwire_est_outp outp 0 2f
Cwire_est_outn outn 0 2f


.control
set num_threads=1
setplot const
let low = -0.04
let high = 0.04
let worst = 0
let trial = 0
while trial < 10
  let middle = (low + high) / 2
  let previous = -0.1
  if middle < 0
    let previous = 0.1
  end
  alterparam dtrial = $&middle
  alterparam dpre = $&previous
  reset
  tran 5p 4.4n
  let threshold = 0.1 * v(vdd)[0]
  meas tran edge when v(sae)=$&threshold rise=2
  let residue = v(outp) - v(outn)
  let difference = v(outp) - v(outn)
  meas tran left find residue at=$&edge
  meas tran decided find difference at=4.3n
  set decided = $&decided
  set left = $&left
  setplot const
  destroy all
  let picked = $decided
  if picked > 0
    let high = middle
  else
    let low = middle
  end
  if abs($left) > worst
    let worst = abs($left)
  end
  let trial = trial + 1
end
let offset = 500 * (low + high)
let residual = 1000 * worst
echo "offset_mv = $&offset"
echo "residual_mv = $&residual"
.endc
.end
