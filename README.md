# Gulch-RAM

Gulch-RAM is a 64-word by 4-bit single-port SRAM hard macro on SKY130 1.8 V devices, the register
scratchpad of an accelerator tile. Every block is transistor-level SPICE on nfet_01v8 and pfet_01v8:
a 16 x 16 array of 6T cells, precharge, a 4:1 column mux, write drivers, registers, decoders and
wordline drivers, and a self-timed read path. A replica bitline, discharged by replica cells from a
wordline that rises with the real one, trips a detector. A chain of eight delay stages, each
discharged through a scaled replica cell stack, follows it, and a static 3-bit trim code selects the
tap that ends the wordline. The data lines then settle onto the frozen bitlines before the sense
enable fires the amplifiers. The amplifiers are charge-holding double-tail latches whose
outputs are equalized through a CMOS transmission gate and held near VDD/2 between decisions by a
poly-resistor divider that the row shares.

The macro reads and writes at the five locked corners in ngspice, and the sense row is drawn (DRC
clean, LVS matched). The real-number model, the trim search, its flow, the production procedure and
the datasheet are not built yet. Every row that is not met is listed in `signoff/pending`, and the
main open rows are the energy per access, the extracted row at ss (which keeps the macro on the
schematic row), the data-line split at sf and the trim step.

## Block diagram

```
 A[5:2] -> input registers -> row predecoder (2 x 2-to-4) -> 16 wordline drivers -> WL[15:0]
 A[1:0] -> input registers -> column select (2-to-4) -> SEL[3:0], SELB[3:0]
 CLK, CE, WE -> control (access latch ACT) -> WLEN -> wordline drivers
                    |                      \-> replica wordline RWL -> replica cells -> RBL
                    |                                                  detector -> DET
                    |       delay chain: 8 stages, each a replica cell stack, tap k runs while TRIM >= k
                    |                                                  tap mux (TRIM[2:0]) -> TAPB
                    |<--------------------- TAPB ends WLEN, so the wordline falls and freezes the split
                    |   four inverters for the data lines to settle, then SAE, SAEB fire the amplifiers
                    |   QLAT closes the output latches and ends the access, then PREB
                    v
            +------------- bitcell array, 16 rows x 16 columns -------------+
  PREB ---> | precharge and equalize, one per column                        |
            +--------------- BL[15:0], BLB[15:0] ---------------------------+
                                   |
            sense row: 4 x (4:1 column mux + sense amplifier), keeper divider VMID
                                   | DL[3:0], DLB[3:0] with their read load    OUTP/OUTN[3:0]
 D[3:0] -> input registers -> write drivers                                      |
                                                              output latches -> Q[3:0]
```

A write ends from DET through one tracked stage of its own, so the cell flips at fs before the
wordline falls.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | An access starts at the rising edge when CE is high. |
| CE | input | Chip enable, taken at the rising edge. |
| WE | input | Write when high, read when low, taken at the rising edge. |
| A[5:0] | input | Word address. A[5:2] selects the row and A[1:0] the column within each group. |
| D[3:0] | input | Write data, taken at the rising edge. |
| TRIM[2:0] | input | Sense-enable tap code, static. Code 0 is the shortest delay. |
| Q[3:0] | output | Read data, valid one access time after the edge and held until the next read. |
| VDD, VSS | supply | 1.62 to 1.98 V. |

Bit b of word w lies at row w[5:2] and column 4b + w[1:0]. The access latch has no reset pin and
powers up in either state, so the first cycle after power-up is a dummy access.

## Results

Every figure below is from the schematic, simulated in ngspice 45 with the kit's models, junction
areas on every device and estimated wire loads, except the table of the drawn row, which is from
its extracted netlist. The macro's configuration still simulates the schematic sense row (`sense_row_in_macro`
in `signoff/pending`), so the access, split and offset rows, which the specification asks for on the
extracted row, are schematic figures here. Until the trim search exists, the macro bench applies the
fixed code 1 at every corner and says so in its output.

The macro rows come from `signoff sim signoff/gulch_ram.toml macro --corner tt,ss,ff,sf,fs -j 5`
on commit 51016f6, which runs `bench/macro.py` at 200 MHz and, for the rows at 250 MHz, at
`tclk_ns=4.0` at every corner. A range is the smallest and largest over the reads. The split row's
limit is judged on the smallest of the four bits of each read. The outputs' common level is taken
where SAE passes VDD/10, before the latch tail conducts.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Bit errors at 200 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bit errors at 250 MHz (stretch) | 0 | 0 | 51 | 0 | 0 | 28 | missed at ss and fs |
| Read access (ns) | 4.0 (stretch 2.5) | 2.58 to 2.62 | 3.72 to 3.91 | 2.07 to 2.15 | 2.13 to 2.17 | 3.29 to 3.38 | met, stretch missed at tt, ss, fs |
| Bitline split at SAE, code 1 (mV) | 60 to 150 | 93 to 100 | 90 to 102 | 93 to 99 | 130 to 136 | 65 to 69 | met |
| Data-line over bitline split | 0.9 at least | 0.932 to 0.960 | 0.965 to 0.994 | 0.900 to 0.949 | 0.849 to 0.942 | 0.975 to 0.994 | missed at sf |
| Outputs' common level from VDD/2 at SAE, 200 MHz (mV) | 100 | 0 to 18 | 1 to 75 | 0 to 24 | 2 to 24 | 7 to 51 | met |
| The same at 250 MHz (mV) | 100 | 0 to 15 | 3 to 66 | 1 to 15 | 3 to 33 | 8 to 44 | judged at tt and fs, met at every corner |
| Wordline kick, bitline above VDD (mV) | | 61 to 162 | 47 to 146 | 81 to 171 | 65 to 168 | 62 to 148 | |
| QLAT falling to PREB falling (ns) | 0 or more | 0.26 | 0.40 | 0.21 | 0.22 | 0.32 | met |
| Energy per read / write (pJ) | 2.5 at tt | 4.59 / 3.23 | 3.52 / 2.61 | 6.60 / 4.51 | 5.54 / 3.89 | 3.92 / 2.72 | missed |

The amplifier rows come from `signoff sim signoff/gulch_ram.toml offset --corner tt,ss,ff,sf,fs
--samples 30 -j 2` and the same command for `sense_idle` (30 fixed-seed mismatch samples, one bit of
the schematic sense row, its SAE driven through a copy of the control's stages), the cell's from the
`snm` bench, all on commit 51016f6.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma (mV) | 8 | 4.28 | 4.12 | 5.01 | 4.16 | 4.93 | met on the schematic |
| Residual, largest (mV) | 10 | 0.18 | 7.86 | 0.08 | 0.19 | 0.07 | met |
| Offset sigma after an idle from VDD / VSS (mV) | 8 | 4.57 / 4.50 | 4.31 / 4.00 | 5.41 / 5.53 | 4.14 / 4.20 | 5.09 / 5.09 | met |
| Delay for 50 mV after an idle from VDD (ps) | 250 | 138 to 159 | 203 to 231 | 117 to 141 | 104 to 125 | 191 to 217 | met |
| Delay for 50 mV after an idle from VSS (ps) | 250 | 138 to 159 | 204 to 229 | 118 to 144 | 104 to 129 | 190 to 218 | met |
| Cell read static noise margin (mV) | 120 at least | 237 | 226 | 258 | 185 | 290 | met |

The trim sweep (`signoff sim signoff/gulch_ram.toml trim --corner tt,ss,ff,sf,fs -j 2` on commit
51016f6, which runs `bench/trim_sweep.py`) gives the smallest bitline split of the four bits at SAE
for each code, with the data-line split beside it, in mV.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, bitline / data line | 63 / 60 | 94 / 88 | 131 / 123 | 166 / 156 | 197 / 185 | 228 / 217 | 265 / 251 | 292 / 279 |
| ss | 66 / 64 | 97 / 93 | 128 / 124 | 160 / 155 | 191 / 185 | 223 / 216 | 259 / 256 | 285 / 279 |
| ff | 56 / 51 | 97 / 89 | 130 / 119 | 166 / 153 | 201 / 183 | 236 / 218 | 267 / 245 | 301 / 280 |
| sf | 88 / 76 | 135 / 116 | 177 / 152 | 219 / 195 | 269 / 238 | 312 / 275 | 368 / 329 | 396 / 359 |
| fs | 41 / 40 | 66 / 65 | 90 / 87 | 113 / 110 | 136 / 133 | 161 / 157 | 185 / 182 | 208 / 203 |

| Term | Budget | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Step, smallest to largest (mV) | 35 to 50 | 27.4 to 36.8 | 25.5 to 36.5 | 31.0 to 41.1 | 28.8 to 55.8 | 22.4 to 24.9 | missed |
| Untracked share, tap to wordline fall (mV) | sf less fs at most 50 | 22.6 | 25.0 | 22.4 | 36.4 | 13.8 | met (22.7) |
| Spread of split(0) over the corners (mV) | 70 | | | | | | met (47.1) |
| Replica wordline after the real one (ps) | 0 or more | -1.6 | 1.7 | -2.3 | 10.6 | -18.4 | missed |

Split(1) lies inside the 60 to 150 mV window at every corner (the split_code1 row), so code 1 is the
macro bench's fixed code. The step follows the trip level of each stage's inverter, which is why it
grows from fs to sf.

The energy per access at tt comes from `make energy CORNER=tt` on commit 51016f6, which runs the
macro pattern with every top-level instance on its own supply source (schematic, code 1, 200 MHz).
The sum of the blocks equals the undivided supply within its 0.5 percent check. The budget column is
the plan's, for a read.

| Block | Read (pJ) | Write (pJ) | Budget (pJ) |
|---|---|---|---|
| Input registers | 0.240 | 0.234 | 0.25 |
| Control with its WLEN, SAE and PREB drivers | 1.485 | 0.833 | 0.55 |
| Replica column | 0.141 | 0.181 | 0.12 |
| Delay chain and tap mux | 0.215 | 0.090 | 0.08 |
| Predecoder and column select | 0.164 | 0.277 | 0.20 |
| Wordline drivers and wordlines | 0.259 | 0.283 | 0.45 |
| Precharge | 0.388 | 0.586 | 0.08 |
| Sense row | 1.416 | 0.618 | 0.30 |
| Data-line read load | 0.006 | -0.002 | |
| Write drivers | 0.021 | 0.080 | |
| Output latches into the bench's 20 fF loads | 0.249 | 0.000 | 0.15 |
| Array | 0.000 | 0.052 | |
| Total | 4.586 | 3.233 | 2.18 (limit 2.5, target 2.2) |

The registers, the wordline drivers and the predecoder are inside their lines, and the wordline
driver's spare 0.19 pJ is the budget the output latches need, whose four 20 fF loads alone take
about 0.15 pJ. Control, the sense row and the precharge carry the excess. Split by device group,
about 0.85 pJ of control is the charge of its enables (SAE into about 105 fF of amplifier tails,
header drivers and the SAEB and QLAT stages, WLEN into about 75 fF, PREB into about 45 fF). The sense
row's 16 um tails, its header reset and the local header drivers that the drawn row needs make it the
largest single block. The precharge restores the twelve unselected bitlines, which droop 1.0 to
1.1 V in every read. The energy row is open.

The sense row as drawn (`make layout`, 98.9 x 79.6 um) passes DRC in the kit's KLayout deck and
Magic's rules and matches its schematic in LVS (`signoff run signoff/sense_row.toml`). The mux's
isolation gates are drawn on their own line ISO, and each amplifier has its own header driver drawn
beside it, so the row-long SAE and SAEB lines reach only small gates. Its extracted figures, with
capacitance-only extraction and 30 fixed-seed samples, are from `signoff sim signoff/sense_row.toml
offset --corner tt --samples 30` and the same at ss, ff, sf and fs, on commit 51016f6.

| Extracted row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma (mV) | 8 (judged at tt) | 7.71 | 19.6, does not decide | 8.74 | 6.75 | 10.1 | met at tt |
| Residual, largest (mV) | | 0.64 | 159 | 0.15 | 0.26 | 0.48 | |

The drawn SAE net carries 97 fF of wire and SAEB 27 fF, and each amplifier output about 12.6 fF
(`signoff extract signoff/sense_row.toml`, the row as drawn now). At ss the latch regenerates too
slowly against that output wire. A first decision after an idle takes 892 ps at ss and 405 ps at tt
against 250 ps (one nominal run each of the sense-idle bench on the extracted row of commit bed88f6,
before the benches' enable copy was corrected), so the macro's configuration still simulates the
schematic row. The picture of the row is `doc/sense_row.png`.

![Sense row layout](doc/sense_row.png)

`make crossings` runs each block's shortest bench at the crossings of the ranges that the locked
corners leave out, through `bench/crossings.toml` with `signoff sim`, on the schematic and with no
mismatch samples (the nominal device). The table below is from the run recorded with commit 9bd0458,
before the amplifier's local header drivers, the leaner PREB driver and the isolation held on, and it
has not been run again since. ss_hot is ss at 1.62 V and 125 C, sf_hot is sf at 1.62 V and 125 C,
ff_low is ff at 1.62 V and 125 C, ss_res_low is ss at -40 C with low passives and ff_res_high is ff
at 125 C with high passives. Every bench ran at every crossing.

| Figure | Limit | ss_hot | sf_hot | ff_low | ss_res_low | ff_res_high | Status |
|---|---|---|---|---|---|---|---|
| Read SNM (mV) | 120 at least | 239 | 176 | 230 | 226 | 258 | met |
| Amplifier residual, nominal (mV) | 10 | 0.02 | 0.02 | 0.02 | 0.28 | 0.02 | met |
| Idle delay from VDD / VSS, nominal (ps) | 250 | 225 / 231 | 202 / 209 | 182 / 183 | 226 / 224 | 156 / 159 | met |
| Split at code 1 (mV) | 60 to 150 | 65 | 81 | 80 | 119 | 79 | met |
| Data-line over bitline split, smallest | 0.9 | 0.963 | 0.901 | 0.954 | 0.936 | 0.916 | met |
| Step, smallest to largest (mV) | 35 to 50 | 21.3 to 26.4 | 22.5 to 33.9 | 22.0 to 31.8 | 34.9 to 42.1 | 22.5 to 34.1 | missed, as at the locked corners |
| Replica wordline after the real one (ps) | 0 or more | -3.0 | 2.4 | -6.7 | 1.4 | -1.8 | missed at ss_hot, ff_low and ff_res_high |

The two missed figures are the step and replica_lag rows' failures, listed with those rows.

## Use

Two commands set up and run everything on a fresh machine with the SKY130 kit under `$PDK_ROOT`,
ngspice and `signoff` on the path. Both install what they need first (`scripts/setup.sh`).

| Command | What it does |
|---|---|
| `make main` | The whole macro at tt, then its results table. `CORNER=ss` picks another corner. |
| `make test` | The sense-row GDS, the unit tests (pytest), then `signoff run` on each configuration in `signoff/`. |

Other targets:

| Target | What it does |
|---|---|
| `make trim-sweep CORNER=tt` | The split for each of the eight codes at one corner. |
| `make energy CORNER=tt` | The macro pattern with each top-level instance on its own supply, and the energy table by block. |
| `make stretch` | The whole macro at 250 MHz at all five corners. |
| `make crossings` | Each block's shortest bench at the crossings of the ranges outside the locked corners. |
| `make layout` | The sense-row GDS from its script, and the schematic that LVS holds it to. |
| `make layout-picture` | The PNG of the sense row in `doc/`. |
| `make sizing` | Every sizing step, which prints each size with its reason. |

The project needs `signoff`, the sign-off command of this workplace. Its last line is its verdict,
and only a last line of SIGNOFF PASS is signed off. Until every row is met the run ends in
SIGNOFF OPEN, with the open items in `signoff/pending`. CI (`.ci/run`) calls `make test`.

pytest, NumPy and gdstk come from PyPI. No other package is fetched.

## Simulation cost

ngspice's own CPU time and peak memory, on one thread each, from the runs of the tables above. A
whole-macro run holds about 2.1 GB, because ngspice keeps about 0.8 MB for every kit MOSFET, so CI
runs at most five at once.

| Run | CPU time (s) | Peak memory (MB) |
|---|---|---|
| Macro, 200 MHz, tt / ss / ff / sf / fs | 546 / 453 / 466 / 982 / 427 | 2,105 to 2,107 |
| Macro, 250 MHz, tt / ss / ff / sf / fs | 553 / 422 / 473 / 891 / 403 | 2,103 to 2,106 |
| Trim sweep, tt / ss / ff / sf / fs | 207 / 214 / 160 / 343 / 118 | 2,097 |
| Energy bench at tt | 541 | 2,116 |
| Offset, sense-idle and noise-margin decks | a few seconds a sample | |
| Unit tests | 103 | |
| Whole CI run (`.ci/run` on a fresh clone of commit c75c954, 8 cores) | 1,972 s of wall time (05:27 to 06:00 UTC), of which 1,527 s in the macro's rows, 245 s in its fault and 81 s in the sense row's rows; SIGNOFF OPEN for the macro and SIGNOFF PASS for the sense row | |

## Verification

| Bench | Kind | Prints |
|---|---|---|
| `macro` | command, `bench/macro.py` | bit_errors, and for each read access_ns, split_mv and dl_split_mv with their ratio, the outputs' level at each rising SAE, the wordline kick, the QLAT to PREB margin, and energy_pj for a read and a write |
| `trim` | command, `bench/trim_sweep.py` | bitline and data-line split for each of the eight codes, the smallest and largest step, the untracked share and the replica wordline's lag |
| `offset` | deck, one bit of the sense row | offset_mv by a search within one run, each trial after an opposite decision, and residual_mv |
| `sense_idle` | deck, one bit of the sense row | offset and delay with both outputs started at VDD and at VSS after a long idle |
| `sense_rest` | deck, the sense row | the outputs' level at each rising SAE at 200 and 250 MHz, and the row's energy |
| `snm` | deck, bitcell | rsnm_mv, the smaller butterfly lobe |
| `make energy` | `bench/energy.py` | the macro pattern with each top-level instance on its own supply, the block table, and the sum against one supply within 0.5 percent |
| `bench/rest_trace.py` | diagnostic, whole macro | the outputs' common level before and at each rising SAE, with VMID, from the amplifier's own nodes |

The macro bench drives every input through a two-inverter buffer from a source with 100 ps edges,
loads each Q with 20 fF and a minimum inverter, and starts the access latch and every cell in a state
drawn from the seed. The default seed starts the latch active, so the first access must end on its own
without a reset, and that first cycle is a dummy read. The bench writes a physical checkerboard to all
64 words, reads 16 words that cover every row and column group with the expected word alternating,
writes the inverse to 8 of them and reads those back. A bit error is a Q that differs from the
expected value at the next rising edge, and a read without a QLAT pulse counts four. A bench fails on
any ngspice warning of an initial condition on a node that does not exist.

The project's own rows hold the residual at 10 mV and the four idle-start figures at the offset limit
and a 250 ps delay budget at every corner with 30 samples, the split at code 1 at 60 to 150 mV, the
data-line split at 0.9 of the bitline split or more, the outputs' common level within 100 mV of VDD/2
at 200 MHz and at 250 MHz, the trim step at 35 to 50 mV, the replica wordline no earlier than the
real one, and the QLAT to PREB margin at zero or more. Two planted faults are patches applied to a
copy: the NMOS half of the transmission gate removed, which the residual row fails at ss with 30
samples, and one common-centroid input pair crossed in the layout, which LVS fails. The design review is in
`doc/design_review.rst` and the design failures in `doc/failures.rst`.

## Layout

| Folder | Contents |
|---|---|
| `netlist/` | One block a file. `array.sp` and `delay_chain.sp` are generated by the scripts beside them; the others are written by hand. |
| `layout/` | The gdstk script that draws the sense row, and the script that makes its picture. |
| `bench/` | ngspice decks, the whole-macro, trim-sweep and energy benches, their waveform measurement, and the crossings configuration. |
| `sizing/` | Sizing steps, and the gm/ID and delay tables that ngspice makes at the five corners. |
| `signoff/` | The sign-off configurations, the copies of the locked limits, and the pending list. |
| `tests/` | Unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/`. |
| `doc/` | The design review, the design failures and the sense-row picture. |
