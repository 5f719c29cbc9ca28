# Gulch-RAM

Gulch-RAM is a 64-word by 4-bit single-port SRAM hard macro on SKY130 1.8 V devices, the register
scratchpad of an accelerator tile. Every block is transistor-level SPICE on nfet_01v8 and pfet_01v8:
a 16 x 16 array of 6T cells, precharge, a 4:1 column mux, write drivers, registers, decoders and
wordline drivers, and a self-timed read path. A replica bitline, discharged by replica cells from a
wordline that rises with the real one, trips a detector. A chain of eight delay stages, each
discharged through a scaled replica cell stack, follows it, and a static 3-bit trim code selects the
tap that ends the wordline. The data lines then settle onto the frozen bitlines before the sense
enable isolates and fires the amplifiers. The amplifiers are charge-holding double-tail latches whose
outputs are equalized through a CMOS transmission gate and held near VDD/2 between decisions by a
poly-resistor divider that the row shares.

The macro reads and writes at the five locked corners in ngspice, and the sense row is drawn (DRC
clean, LVS matched). The real-number model, the trim search, its flow, the production procedure and
the datasheet are not built yet. Every row that is not met is listed in `signoff/pending`, and the
main open rows are the energy per access, the extracted amplifier offset and the data-line split.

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
                    |   four inverters for the data lines to settle, then SAE, SAEB (read mux off, fire)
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
areas on every device and estimated wire loads, except the last table, which is from the extracted
sense row. The macro's configuration still simulates the schematic sense row (`sense_row_in_macro`
in `signoff/pending`), so the access, split and offset rows, which the specification asks for on the
extracted row, are schematic figures here. Until the trim search exists, the macro bench applies the
fixed code 1 at every corner and says so in its output.

The macro rows come from `signoff sim signoff/gulch_ram.toml macro --corner tt,ss,ff,sf,fs -j 5`,
which runs `bench/macro.py` at 200 MHz and, for the rows at 250 MHz, at `tclk_ns=4.0` at every
corner. A range is the smallest and largest over the reads. The split row's limit is judged on the
smallest of the four bits of each read.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Bit errors at 200 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bit errors at 250 MHz (stretch) | 0 | 0 | 52 | 0 | 0 | 0 | missed at ss |
| Read access (ns) | 4.0 (stretch 2.5) | 2.56 to 2.63 | 3.71 to 3.89 | 2.08 to 2.13 | 2.12 to 2.18 | 3.27 to 3.36 | met, stretch missed at tt, ss, fs |
| Bitline split at SAE, code 1 (mV) | 60 to 150 | 94 to 101 | 80 to 102 | 91 to 97 | 137 to 142 | 63 to 68 | met |
| Data-line over bitline split | 0.9 at least | 0.898 to 0.959 | 0.927 to 1.005 | 0.906 to 0.937 | 0.773 to 0.894 | 0.981 to 1.017 | missed at tt and sf |
| Outputs' common level from VDD/2 at SAE, 200 MHz (mV) | 100 | 9 to 57 | 7 to 69 | 52 to 111 | 21 to 89 | 0 to 42 | missed at ff |
| The same at 250 MHz (mV) | 100 | 0 to 32 | 2 to 45 | 33 to 114 | 27 to 88 | 37 to 80 | judged at tt and fs, met there |
| Wordline kick, bitline above VDD (mV) | | 77 to 162 | 99 to 140 | 84 to 175 | 79 to 169 | 77 to 150 | |
| QLAT falling to PREB falling (ns) | 0 or more | 0.22 | 0.35 | 0.18 | 0.19 | 0.26 | met |
| Energy per read / write (pJ) | 2.5 at tt | 4.37 / 3.28 | 3.37 / 2.64 | 6.07 / 4.59 | 5.28 / 3.93 | 3.71 / 2.75 | missed |

The amplifier rows come from `signoff sim signoff/gulch_ram.toml offset --corner tt,ss,ff,sf,fs
--samples 30 -j 2` and the same command for `sense_idle` (30 fixed-seed mismatch samples, one bit of
the schematic sense row), the cell's from the `snm` bench.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma (mV) | 8 | 4.99 | 5.35 | 5.21 | 5.69 | 4.80 | met on the schematic |
| Residual, largest (mV) | 10 | 0.17 | 4.01 | 0.10 | 0.24 | 0.12 | met |
| Offset sigma after an idle from VDD / VSS (mV) | 8 | 4.77 / 4.69 | 4.52 / 4.46 | 6.34 / 6.32 | 6.94 / 7.13 | 4.92 / 4.96 | met |
| Delay for 50 mV after an idle from VDD (ps) | 250 | 156 to 172 | 209 to 250.1 | 152 to 167 | 157 to 182 | 196 to 215 | missed at ss by 0.1 ps |
| Delay for 50 mV after an idle from VSS (ps) | 250 | 159 to 175 | 209 to 241 | 153 to 168 | 158 to 182 | 199 to 220 | met |
| Cell read static noise margin (mV) | 120 at least | 237 | 226 | 258 | 185 | 290 | met |

The trim sweep (`signoff sim signoff/gulch_ram.toml trim --corner tt,ss,ff,sf,fs -j 3`, which runs
`bench/trim_sweep.py`) gives the smallest bitline split of the four bits at SAE for each code, with
the data-line split beside it, in mV.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, bitline / data line | 62 / 56 | 97 / 88 | 132 / 127 | 169 / 154 | 200 / 179 | 231 / 220 | 267 / 240 | 298 / 274 |
| ss | 67 / 63 | 99 / 93 | 133 / 125 | 166 / 162 | 201 / 191 | 236 / 232 | 269 / 269 | 298 / 284 |
| ff | 57 / 53 | 94 / 87 | 129 / 120 | 166 / 152 | 195 / 180 | 235 / 220 | 264 / 244 | 304 / 279 |
| sf | 87 / 74 | 142 / 110 | 182 / 149 | 232 / 193 | 274 / 233 | 325 / 268 | 371 / 320 | 431 / 354 |
| fs | 41 / 41 | 65 / 64 | 89 / 87 | 111 / 108 | 134 / 131 | 160 / 154 | 183 / 184 | 204 / 202 |

| Term | Budget | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Step, smallest to largest (mV) | 35 to 50 | 30.5 to 37.1 | 28.6 to 34.8 | 28.9 to 40.0 | 39.9 to 59.4 | 21.4 to 26.1 | missed |
| Untracked share, tap to wordline fall (mV) | sf less fs at most 50 | 23.8 | 24.3 | 18.9 | 38.4 | 13.2 | met (25.2) |
| Spread of split(0) over the corners (mV) | 70 | | | | | | met (45.6) |
| Replica wordline after the real one (ps) | 0 or more | -0.7 | -0.4 | -1.8 | 11.1 | -16.9 | missed |

Split(1) lies inside the 60 to 150 mV window at every corner (the split_code1 row), so code 1 is the
macro bench's fixed code. The step follows the trip level of each stage's inverter, which is why it
grows from fs to sf.

The energy per access at tt comes from `make energy CORNER=tt`, which runs the macro pattern with
every top-level instance on its own supply source (schematic, code 1, 200 MHz). The sum of the
blocks equals the undivided supply within its 0.5 percent check. The budget column is the plan's,
for a read.

| Block | Read (pJ) | Write (pJ) | Budget (pJ) |
|---|---|---|---|
| Input registers | 0.240 | 0.234 | 0.25 |
| Control with its WLEN, SAE and PREB drivers | 1.548 | 0.874 | 0.55 |
| Replica column | 0.142 | 0.182 | 0.12 |
| Delay chain and tap mux | 0.214 | 0.089 | 0.08 |
| Predecoder and column select | 0.164 | 0.277 | 0.20 |
| Wordline drivers and wordlines | 0.259 | 0.284 | 0.45 |
| Precharge | 0.348 | 0.591 | 0.08 |
| Sense row | 1.184 | 0.617 | 0.30 |
| Data-line read load | 0.006 | -0.002 | |
| Write drivers | 0.021 | 0.081 | |
| Output latches into the bench's 20 fF loads | 0.249 | 0.000 | 0.15 |
| Array | 0.000 | 0.052 | |
| Total | 4.374 | 3.279 | 2.18 (limit 2.5, target 2.2) |

The registers, the wordline drivers and the predecoder are inside their lines, and the wordline
driver's spare 0.19 pJ is the budget the output latches need, whose four 20 fF loads alone take
about 0.15 pJ. Control, the sense row and the precharge carry the excess. Control drives SAE and
SAEB into about 130 fF of amplifier tails and isolation gates, WLEN into about 75 fF and PREB into
about 65 fF. The sense row's 16 um tails and its header reset make it the largest single block, and
the precharge restores the unselected bitlines, which droop 0.7 to 0.8 V in the 0.68 ns the
wordline is up. The energy row is open.

The sense row as drawn (`make layout`, 98.9 x 78.6 um) passes DRC in the kit's KLayout deck and
Magic's rules and matches its schematic in LVS (`signoff run signoff/sense_row.toml`). Its extracted
figures, with capacitance-only extraction, are from `signoff run signoff/sense_row.toml` at tt (30
samples, the row as now drawn, with the mux's 3 um read pass), from `signoff sim
signoff/sense_row.toml offset` with 10 samples at ss and 30 samples at ff, sf and fs on the row
before its last two changes (its output links and the mux widths), and from the `sense_rest` bench
on that earlier row.

| Extracted row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma (mV) | 8 | 16.4 | does not decide | 19.3 | 16.8 | 18.6 | missed |
| Outputs' common level from VDD/2, 200 and 250 MHz (mV) | 100 | +26 to +32 | -74 to +179 | +40 to +49 | +63 to +78 | -8 to +1 | missed at ss |

The drawn SAE and SAEB nets carry 90 and 86 fF of wire, against the 10 fF that the schematic
estimated, so the extracted amplifier is too slow at ss. The picture of the row is
`doc/sense_row.png`.

![Sense row layout](doc/sense_row.png)

`make crossings` runs each block's shortest bench at the crossings of the ranges that the locked
corners leave out, through `bench/crossings.toml` with `signoff sim`, on the schematic and with no
mismatch samples (the nominal device). ss_hot is ss at 1.62 V and 125 C, sf_hot is sf at 1.62 V and
125 C, ff_low is ff at 1.62 V and 125 C, ss_res_low is ss at -40 C with low passives and ff_res_high
is ff at 125 C with high passives. Every bench ran at every crossing.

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
| Macro, 200 MHz, tt / ss / ff / sf / fs | 445 / 519 / 486 / 870 / 417 | 2,092 to 2,095 |
| Macro, 250 MHz, tt / ss / ff / sf / fs | 375 / 467 / 446 / 850 / 409 | 2,091 to 2,093 |
| Trim sweep, tt / ss / ff / sf / fs | 107 / 213 / 109 / 362 / 136 | 2,084 to 2,085 |
| Energy bench at tt | 575 | 2,103 |
| Offset, sense-idle and noise-margin decks | a few seconds a sample | |
| Unit tests | 83 | |
| Whole CI run (`.ci/run` on a fresh clone, 8 cores) | about 1,800 s of wall time (23:54 to 00:24 UTC), of which 1,346 s in the macro's rows and 74 s in the sense row's; that run failed on the sense row's LVS, mended since | |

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
copy: the NMOS half of the transmission gate removed, which the residual row fails at ss, and one
common-centroid input pair crossed in the layout, which LVS fails. The design review is in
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
