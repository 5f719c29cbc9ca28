* sense amplifier after a long idle, outputs started at vdd and then at vss
.param MC_MM_SWITCH=1
.param vcm={vdd-0.06} dtrial=0 start=1
.param tsense=0.3n

Vsupply vdd 0 {vdd}

* sense enable sources, 100 ps edges
Vsae saesrc 0 PWL(0 0 {tsense} 0 {tsense+100p} {vdd})
Vsaeb saebsrc 0 PWL(0 {vdd} {tsense} {vdd} {tsense+100p} 0)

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

* data lines settled before sae
Vdl dlsrc 0 {vcm+dtrial/2}
Vdlb dlbsrc 0 {vcm-dtrial/2}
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

* idle level held by the operating point, header and latch tail off
.ic v(outp)={start*vdd} v(outn)={start*vdd}

.control
set num_threads=1
setplot const
let rail = 0
while rail < 2
  if rail = 0
    alterparam start = 1
  else
    alterparam start = 0
  end
  let low = -0.04
  let high = 0.04
  let trial = 0
  while trial < 10
    let middle = (low + high) / 2
    alterparam dtrial = $&middle
    reset
    tran 5p 1.2n
    let difference = v(outp) - v(outn)
    meas tran decided find difference at=1.1n
    set decided = $&decided
    setplot const
    destroy all
    let picked = $decided
    if picked > 0
      let high = middle
    else
      let low = middle
    end
    let trial = trial + 1
  end
  alterparam dtrial = 0.05
  reset
  tran 5p 1.2n
  let half = 0.5 * v(vdd)[0]
  let difference = v(outp) - v(outn)
  meas tran enable when v(sae)=$&half rise=1
  meas tran peak max difference
  * an output pair that never separates reports the whole window as its delay
  let delay = 1e12 * (1.2e-9 - enable)
  if peak > half
    meas tran resolved when difference=$&half rise=1
    let delay = 1e12 * (resolved - enable)
  end
  set delay = $&delay
  setplot const
  destroy all
  let offset = 500 * (low + high)
  let delay = $delay
  if rail = 0
    echo "offset_vdd_mv = $&offset"
    echo "delay_vdd_ps = $&delay"
  else
    echo "offset_vss_mv = $&offset"
    echo "delay_vss_ps = $&delay"
  end
  let rail = rail + 1
end
.endc
.end
