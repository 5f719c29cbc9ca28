# Gulch-RAM

Gulch-RAM is a 64-word by 4-bit single-port SRAM hard macro on SKY130 1.8 V devices, the register
scratchpad of an accelerator tile. Every block is transistor-level SPICE on the kit's 1.8 V devices (nfet_01v8 and pfet_01v8, with
nfet_01v8_lvt for the amplifiers' equalizing gate and keeper):
a 16 x 16 array of 6T cells, precharge, a 4:1 column mux, write drivers, registers, decoders and
wordline drivers, and a self-timed read path. A replica bitline, discharged by replica cells from a
wordline that rises with the real one, trips a detector. A chain of eight delay stages, each
discharged through a scaled replica cell stack, follows it, and a static 3-bit trim code selects the
tap that ends the wordline. When the access ends, every stage of the chain is precharged at once from a
buffered copy of the access latch, so the reset takes one stage time whatever the code. The data lines then settle onto the frozen bitlines before the sense
enable fires the amplifiers. The amplifiers are charge-holding double-tail latches whose
outputs are equalized through a CMOS transmission gate and held near VDD/2 between decisions by a
poly-resistor divider that the row shares.

The macro reads and writes at the five locked corners in ngspice with its sense row as drawn and
extracted (DRC clean, LVS matched); the other blocks are simulated from their schematics. The
real-number model, the trim search, its flow, the production procedure and the datasheet are not
built yet. Every row that is not met is listed in `signoff/pending`; the main open rows are the energy
per access, the amplifier's first decision after an idle at ss, tt, sf and fs and its offset after an
idle from VSS at sf, the data-line split at sf, the trim step, and the read access at code 2 at ss,
1.62 V and 125 C.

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
                    |   QLAT closes the output latches and ends the access (ACT falls), then PREB;
                    |   ACT's fall ends SAE and resets every delay stage at once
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
| CLK | input | An access starts at the rising edge when CE is high through the edge pulse (see CE). |
| CE | input | Chip enable. CE is not registered: it gates the edge pulse, so it must be stable from before the rising edge until the pulse ends, about 380 ps after the edge at tt and 450 ps at fs (the figure written in the control block's netlist; no bench measures it). A CE that rises inside the pulse after an edge with CE low starts an access with the WE, address and data that the registers took at that edge, so a CE launched by a flip-flop on the macro's own clock edge fails. The latch on CE that would end this is listed as ce_latch in `signoff/pending`. |
| WE | input | Write when high, read when low, taken at the rising edge. |
| A[5:0] | input | Word address. A[5:2] selects the row and A[1:0] the column within each group. |
| D[3:0] | input | Write data, taken at the rising edge. |
| TRIM[2:0] | input | Sense-enable tap code, static. Code 0 is the shortest delay. A code holds at the supply and temperature at which it was found (the trim sweep under Results). |
| Q[3:0] | output | Read data, valid one access time after the edge and held until the next read. |
| VDD, VSS | supply | 1.62 to 1.98 V. |

Every figure here is for inputs that change at the falling clock edge, half a period from the
rising one; setup and hold times at the pins are not measured. The register sizing step (`make
sizing`, not rerun on this build) holds a lone input register to 300 ps of setup and 200 ps of hold,
which is not the macro's window at its pins.

Bit b of word w lies at row w[5:2] and column 4b + w[1:0]. The access latch has no reset pin and
powers up in either state, so the first cycle after power-up is a dummy access.

## Results

Every figure below comes from ngspice 45 with the kit's models and junction areas on every device.
The sense row is simulated from its extracted netlist (`signoff extract`, capacitance only) in every
macro, trim and amplifier run; the other blocks are simulated from their schematics with estimated
wire loads; signoff's own table marks the macro's rows "on the schematic" for those other blocks.
Until the trim search exists, the macro bench applies the fixed code 1 at every
corner and says so in its output.

Unless a table says otherwise, its figures come from the whole `signoff run signoff/gulch_ram.toml`
in the clean-clone CI run of commit 228ce58 (the cost table below). The macro bench (`bench/macro.py`)
runs at 200 MHz at every corner, and at 250 MHz (`tclk_ns=4.0`) at tt and fs. A range is the smallest
and largest over the reads. The split row's limit is judged on the smallest of the four bits of each
read. Each read of the macro pattern follows a read or a write to column group 3, since its 64
writes and its inverse writes both end in group 3. A read right after a write to column group 0 or 2
is judged by the write-read bench below, at the code that the trim sweep keeps: code 1 at tt, ss, ff
and sf and code 2 at fs. Such a read at fs with code 1 was not run on this row, so the split at code
1 at fs is shown for the macro pattern's reads only. The outputs' common level is taken where SAE
passes VDD/10, before the latch tail conducts.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Bit errors at 200 MHz | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bit errors at 250 MHz (stretch) | 0 | 0 | not run | not run | not run | 0 | met at tt and fs |
| Read access (ns) | 4.0 (stretch 2.5) | 2.40 to 2.47 | 3.47 to 3.60 | 1.93 to 2.00 | 1.97 to 2.02 | 3.02 to 3.14 | met, stretch missed at ss and fs |
| Bitline split at SAE, code 1, the macro pattern's reads (mV) | 60 to 150 | 94 to 103 | 97 to 105 | 90 to 99 | 131 to 143 | 62 to 68 | met |
| Data-line over bitline split | 0.9 at least | 0.928 to 0.946 | 0.958 to 0.981 | 0.908 to 0.938 | 0.866 to 0.901 | 0.971 to 0.987 | missed at sf |
| Outputs' common level from VDD/2 at SAE, 200 MHz (mV) | 100 | 14 to 53 | 9 to 79 | 7 to 18 | 2 to 21 | 9 to 76 | met |
| The same at 250 MHz (mV) | 100 | 14 to 53 | not run | not run | not run | 10 to 81 | met at tt and fs |
| Wordline kick, bitline above VDD (mV) |  | 51 to 149 | 35 to 125 | 63 to 149 | 50 to 155 | 51 to 133 |  |
| QLAT falling to PREB falling (ns) | 0 or more | 0.30 | 0.44 | 0.25 | 0.26 | 0.38 | met |
| Energy per read / write (pJ) | 2.5 at tt | 6.98 / 3.97 | 5.47 / 3.18 | 9.51 / 5.48 | 8.40 / 4.80 | 5.87 / 3.33 | missed |

CI runs the 250 MHz rows at tt and fs. `make stretch`, which runs them at all five corners, was not
run on this build.

The back-to-back bench (`bench/back_to_back.py`) runs the whole macro at code 2, the longer of the
two codes that the search keeps on this design (code 1 where split(0) reaches 50 mV, code 2 at fs and
at the ss_hot, sf_hot, ff_low and ff_res_high crossings). It writes a 0x0 word (row 3, column group 1) and a 0xF word (row 12, column
group 3), leaves one cycle idle, and reads the two words alternately four times at 200 MHz. The last
row is the time from SAE's fall to the next rising edge, which must stay positive for the next access
to start clean.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, code 2 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read access, code 2 (ns) | 4.0 | 2.71 to 2.75 | 3.90 to 3.99 | 2.24 to 2.29 | 2.23 to 2.25 | 3.51 to 3.59 | met |
| SAE's fall ahead of the next edge (ns) |  | 1.95 | 0.63 | 2.46 | 2.49 | 1.06 |  |

The write-read bench (`bench/write_read.py`) runs the whole macro through a write and then a read for
each of the 16 pairs of written and read column group. The writes go to row 13, and each read takes a
word of row 2 or 3 that holds 0x5 or 0xA from power-up, after a write of its inverse, so every read
carries both data values. Each row runs at the code that the trim sweep keeps at its corner: code 1
at tt, ss, ff and sf and at ff with 1.98 V and -40 C, and code 2 at fs. The bench runs at a largest
time step of 25 ps, since at the macro bench's 100 ps the wordline's fall at sf wandered by up to
50 ps from one read to the next and moved the split at SAE by up to 10 mV (`doc/failures.rst`, "Read
nodes and data lines beside the write selects").

| Row | Limit | tt | ss | ff | sf | fs, code 2 | ff, 1.98 V, -40 C | Status |
|---|---|---|---|---|---|---|---|---|
| Bitline split at SAE, read right after a write (mV) | 60 to 150 | 101 to 105 | 102 to 105 | 100 to 104 | 143 to 149 | 94 to 97 | 136 to 142 | met |

The trim sweep at ff with 1.98 V and -40 C (`signoff sim` of the trim bench on commit 80d3a08) gives
split(0) 85.6 mV, so the search keeps code 1 there. Its data-line split at code 1 is 0.891 of the
bitline split, below 0.9, its steps run 33.1 to 55.9 mV, and its replica wordline rises 2.3 ps early.
These are listed as trim_ff_cold in `signoff/pending`.

Each amplifier row comes from 30 fixed-seed mismatch samples at each corner, one bit of the extracted
sense row with its SAE driven through a copy of the control's stages. One run a sample (`bench/offset.sp`)
finds the offset by a search, each trial after an opposite decision, and then the offset and the delay
for 50 mV with both outputs started at VDD and at VSS after a 200 ns idle. The nominal residual comes
from `bench/residual.sp` and the cell's noise margin from the `snm` bench.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Offset sigma (mV) | 8 | 4.26 | 4.35 | 5.27 | 4.48 | 4.67 | met |
| Residual, largest (mV) | 10 | 0.13 | 2.70 | 0.12 | 0.14 | 0.14 | met |
| Residual, nominal device (mV) | 5 | 0.11 | 0.20 | 0.10 | 0.11 | 0.11 | met |
| Offset sigma after an idle from VDD / VSS (mV) | 8 | 4.99 / 6.65 | 4.18 / 6.00 | 5.25 / 6.83 | 4.14 / 8.22 | 5.64 / 6.18 | missed at sf from VSS |
| Delay for 50 mV after an idle from VDD (ps) | 250 | 243 to 266 | 433 to 547 | 196 to 212 | 194 to 210 | 295 to 330 | missed at tt, ss and fs |
| Delay for 50 mV after an idle from VSS (ps) | 250 | 247 to 285 | 352 to 417 | 209 to 229 | 216 to 257 | 294 to 337 | missed at tt, ss, sf and fs |
| Cell read static noise margin (mV) | 120 at least | 237 | 226 | 258 | 185 | 290 | met |

The residual row's limit is 10 mV over the samples, and the nominal row holds the nominal device to
half of it, since every sample carries the nominal residual and the 30 samples at ss reach 2.5 mV above
it. The extraction numbers the row's devices anew when its geometry changes, so the fixed seeds
then draw each device's mismatch anew. The redrawn mux channel moved the offset after an idle from VSS
at sf from 6.32 to 8.22 mV in this way, and the same decks with the devices in their former order give
6.29 mV (`doc/failures.rst`, "Idle offset after the row was redrawn"). After the bench's 200 ns idle
the outputs have come back only part of the way to VDD/2. The keeper divider, held to 2 uA at ff,
restores the drawn outputs' larger capacitance with a time constant of about 0.5 us by estimate (about
2 MOhm of divider against 280 fF of outputs), and the latch decides more slowly from those levels and
against the outputs' 13 fF of wire (`doc/failures.rst`, "Drawn row slow to decide").

The trim sweep (`bench/trim_sweep.py`, the trim bench of the same run) gives the smallest bitline split
of the four bits at SAE for each code, with the data-line split beside it, in mV. Every read of the
sweep changes column.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, bitline / data line | 65 / 61 | 103 / 98 | 128 / 119 | 167 / 157 | 192 / 183 | 238 / 227 | 255 / 242 | 304 / 292 |
| ss | 65 / 62 | 104 / 100 | 129 / 125 | 170 / 165 | 193 / 187 | 236 / 226 | 260 / 248 | 300 / 288 |
| ff | 52 / 48 | 97 / 89 | 122 / 113 | 168 / 154 | 190 / 176 | 240 / 222 | 260 / 242 | 308 / 286 |
| sf | 87 / 77 | 146 / 128 | 182 / 162 | 233 / 206 | 272 / 246 | 324 / 293 | 375 / 335 | 421 / 381 |
| fs | 39 / 37 | 68 / 66 | 86 / 83 | 117 / 115 | 129 / 125 | 164 / 160 | 176 / 172 | 210 / 207 |

| Term | Budget | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Step, smallest to largest (mV) | 35 to 50 | 16.8 to 49.7 | 22.7 to 43.3 | 20.5 to 49.7 | 36.4 to 58.3 | 11.5 to 35.3 | missed |
| Untracked share, tap to wordline fall (mV) | sf less fs at most 50 | 26.1 | 25.6 | 20.9 | 39.4 | 14.4 | met (24.9) |
| Spread of split(0) over the corners (mV) | 70 | | | | | | met (48.6) |
| Replica wordline after the real one (ps) | 0 or more | -3.6 | 7.7 | -7.0 | 13.1 | -23.9 | missed at tt, ff and fs |

Split(1) of the sweep's reads, which follow reads, lies inside the 60 to 150 mV window at every
corner (the split_code1 row), and so does split(1) of the macro pattern's reads, which follow a read
or a write to column group 3; so code 1 is the macro bench's fixed code. A read right after a write
to any column group splits 100 to 149 mV at code 1 at tt, ss, ff and sf and at ff with 1.98 V and
-40 C, and was not run at code 1 at fs (the write-read bench above). A search that keeps the first
code whose split reaches 50 mV, plus one, keeps code 1 at tt, ss, ff and sf and code 2 at fs.

The sweep runs at each corner's own supply and temperature: 1.8 V and 27 C at tt, 1.62 V at ss and
fs, 1.98 V at ff and sf, -40 C at ss and sf, and 125 C at ff and fs. A code holds at the supply and
temperature at which it was found. A code held from another condition is not shown to meet the rows:
on a slow part that rule keeps code 1 at 1.62 V and -40 C (the ss corner) and code 2 at 1.62 V and
125 C (ss_hot in the crossings table below), and code 1 at 1.62 V and 125 C, which splits 71 mV on
the sweep's reads there, was not run in a read right after a write. The production procedure, which
is to set the supply and temperature of the trim, is not built yet.

The step follows the trip level of each stage's inverter, which is why it grows from fs to sf. On
the drawn row it also alternates between the sweep's two words, and at sf it moves by up to 8 mV with
the state that the run starts in (`doc/failures.rst`, "Trim step on the drawn row" and "Whole-macro
operating point").

The energy per access at tt comes from `make energy CORNER=tt` on commit 50c96b7, which runs the
macro pattern with every top-level instance on its own supply source (extracted sense row, code 1,
200 MHz). The sum of the blocks equals the undivided supply within its 0.5 percent check. The budget
column is the revised plan's, for a read. Its line for the sense enables (SAE, SAEB and the row's other
phases, 0.50 pJ) spans two rows of this table, since their drivers sit in control and in the sense
row, and its line for the replica column, the delay chain and the tap mux (0.12 pJ) spans two more.

| Block | Read (pJ) | Write (pJ) | Budget (pJ) |
|---|---|---|---|
| Input registers | 0.247 | 0.253 | 0.18 |
| Control with its WLEN, SAE and PREB drivers | 2.391 | 0.965 | 0.55, and part of the sense enables' 0.50 |
| Replica column | 0.134 | 0.174 | 0.12 with the delay chain and tap mux |
| Delay chain and tap mux | 0.231 | 0.125 | |
| Predecoder and column select | 0.210 | 0.508 | 0.12 |
| Wordline drivers and wordlines | 0.258 | 0.278 | 0.20 |
| Precharge | 0.398 | 0.650 | 0.20 |
| Sense row | 2.831 | 0.861 | 0.30 for the amplifier cores and data lines, and the rest of the sense enables' 0.50 |
| Data-line read load | 0.007 | -0.002 | |
| Write drivers | 0.021 | 0.112 | |
| Output latches into the bench's 20 fF loads | 0.248 | 0.000 | 0.15 |
| Array | 0.000 | 0.050 | |
| Total | 6.976 | 3.973 | 2.32 (limit 2.5) |

On the schematic row a read cost 4.59 pJ and a write 3.23 pJ (commit 51016f6). The drawn row's wire
loads the enables and the amplifier's own nodes far more than their estimates did (SAE 99 fF against
10 fF, SAEB 51 fF, and in each amplifier about 87 fF over its header gate, EQ, LEN, fn, fp and
outputs), and the wider latch and doubled SAE driver that the row needs to decide at ss add to it.
Every line is over its budget. The registers are 67 fJ over theirs, the wordline drivers 58 fJ, and the
predecoder and column select 90 fJ, since the column select was widened. The precharge restores the
twelve unselected bitlines, which droop 1.0 to 1.1 V in every read. The energy row is open.

The sense row as drawn (`make layout`, 98.9 x 84.8 um) passes DRC in the kit's KLayout deck and
Magic's rules and matches its schematic in LVS, and its offset sigma on the extracted netlist is
4.26 mV at tt against 8 mV (30 samples, `bench/offset_reset.sp`), all from `signoff run
signoff/sense_row.toml` in the clean-clone CI run of commit 228ce58 (SIGNOFF PASS). Its drawn wire, from `signoff extract signoff/sense_row.toml`: SAE 99 fF,
SAEB 51 fF, PREB 23 fF, each select line 21 to 29 fF, each data line 18 fF and read node 11 fF, and in
each amplifier the outputs 13.4 fF each, fn and fp 10.6 fF, the header gate 17.6 fF, EQ 13.5 fF and
LEN 7.6 fF. The read nodes and data lines run between a VDD and a VSS track, apart from the select
lines, so that every select couples alike to both sides of a bit, within 3 aF. The header-gate and SAEB links are
mirrored about each amplifier, and the gate and keeper nmos are low-threshold devices under the kit's LVTN layer. The
picture of the row is `doc/sense_row.png`.

![Sense row layout](doc/sense_row.png)

`make crossings` runs each block's shortest bench at the crossings of the ranges that the locked
corners leave out, through `bench/crossings.toml` with `signoff sim`, with the extracted sense row and
no mismatch samples (the nominal device), on commit 50c96b7. ss_hot is ss at 1.62 V and 125 C, sf_hot
is sf at 1.62 V and 125 C, ff_low is ff at 1.62 V and 125 C, ss_res_low is ss at -40 C with low
passives and ff_res_high is ff at 125 C with high passives. Every bench ran at every crossing. The
kept code is the first code whose split reaches 50 mV, plus one, and the back-to-back bench reads at
code 2.

| Figure | Limit | ss_hot | sf_hot | ff_low | ss_res_low | ff_res_high | Status |
|---|---|---|---|---|---|---|---|
| Read SNM (mV) | 120 at least | 239 | 176 | 230 | 226 | 258 | met |
| Amplifier residual, nominal (mV) | 5 | 0.12 | 0.11 | 0.10 | 0.20 | 0.10 | met |
| Idle delay from VDD / VSS, nominal (ps) | 250 | 359 / 355 | 305 / 324 | 267 / 279 | 445 / 358 | 200 / 220 | missed but at ff_res_high, as at the locked corners |
| Split at code 0 / code 1 (mV) | 60 to 150 at code 1 | 42 / 71 | 49 / 86 | 46 / 82 | 73 / 117 | 47 / 86 | met |
| Kept code | | 2 | 2 | 2 | 1 | 2 | |
| Data-line over bitline split, smallest over the codes | 0.9 | 0.945 | 0.935 | 0.940 | 0.953 | 0.900 | missed at ff_res_high, at code 0 (0.8995) |
| Step, smallest to largest (mV) | 35 to 50 | 12.5 to 34.5 | 16.2 to 42.7 | 13.6 to 41.3 | 26.1 to 49.4 | 17.6 to 43.9 | missed, as at the locked corners |
| Replica wordline after the real one (ps) | 0 or more | -5.1 | 2.3 | -15.0 | 7.7 | -7.0 | missed at ss_hot, ff_low and ff_res_high |
| Back-to-back bit errors, code 2 | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Back-to-back read access, code 2 (ns) | 4.0 | 4.12 to 4.22 | 3.43 to 3.48 | 2.91 to 2.97 | 3.89 to 3.95 | 2.24 to 2.29 | missed at ss_hot |
| SAE's fall ahead of the next edge, code 2 (ns) | | 0.36 | 1.18 | 1.72 | 0.63 | 2.46 | |

The access at ss_hot with code 2 is listed in `signoff/pending`, with the attempts in
`doc/failures.rst` ("Read access at ss and 125 C with code 2"). The delay stage that code 2 adds is
about 0.5 ns there. The data-line split at ff_res_high is smallest at code 0, which the search does not
keep there. It is 0.8995 there against 0.9, and it is listed in `signoff/pending` as well.
The other missed figures are the failures of the delay_idle, step and replica_lag rows, listed with
those rows.

## Use

Two commands set up and run everything on a fresh machine with the SKY130 kit under `$PDK_ROOT`,
ngspice and `signoff` on the path. Both install what they need first (`scripts/setup.sh`).

| Command | What it does |
|---|---|
| `make main` | The whole macro at tt with the extracted sense row, then its results table. `CORNER=ss` picks another corner. |
| `make test` | The sense-row GDS, the unit tests (pytest), then `signoff run` on each configuration in `signoff/`. |

Other targets:

| Target | What it does |
|---|---|
| `make trim-sweep CORNER=tt` | The split for each of the eight codes at one corner. |
| `make energy CORNER=tt` | The macro pattern with each top-level instance on its own supply, and the energy table by block. |
| `make stretch` | The whole macro at 250 MHz at all five corners. |
| `make crossings` | Each block's shortest bench, and the back-to-back bench, at the crossings of the ranges outside the locked corners. |
| `make layout` | The sense-row GDS from its script, and the schematic that LVS holds it to. |
| `make extract` | The sense row's extracted netlist (`signoff extract`), which the macro benches read when run outside signoff. |
| `make layout-picture` | The PNG of the sense row in `doc/`. |
| `make sizing` | Every sizing step, which prints each size with its reason. |

The project needs `signoff`, the sign-off command of this workplace. Its last line is its verdict,
and only a last line of SIGNOFF PASS is signed off. Until every row is met the run ends in
SIGNOFF OPEN, with the open items in `signoff/pending`. CI (`.ci/run`) calls `make test`.

pytest, NumPy and gdstk come from PyPI. No other package is fetched.

## Simulation cost

ngspice's own CPU time and peak memory, on one thread each. A whole-macro run holds about 2.2 GB,
because ngspice keeps about 0.8 MB for every kit MOSFET. The benches print their own CPU time; the
sums come from process accounting over the clean-clone CI run of commit 228ce58, with every run of
the two configurations sharing the machine's 8 cores. A run's CPU time moves by up to a fifth between
CI runs (the macro at tt took 972 s in the run of 50c96b7 and 804 s in this one).

| Run | CPU time (s) | Peak memory (MB) |
|---|---|---|
| Macro, 200 MHz, tt / ss / ff / sf / fs | 804 / 769 / 794 / 1,325 / 713 | 2,196 to 2,198 |
| Macro, 250 MHz, tt / fs | 679 / 648 | 2,195 |
| Trim sweep, tt / ss / ff / sf / fs | 146 / 147 / 160 / 192 / 152 | 2,188 to 2,189 |
| Back-to-back reads, tt / ss / ff / sf / fs | 78 / 87 / 82 / 113 / 71 | 2,187 to 2,188 |
| Write-read, tt / ss / ff / sf / fs at code 2 / ff at 1.98 V and -40 C | 500 / 487 / 500 / 519 / 462 / 496 | 2,195 to 2,196 |
| Amplifier, residual and noise-margin decks, the fault, the sense row's configuration and the unit tests | 3,245 | |
| Sum of ngspice CPU time over the CI run | 13,168, against a budget of 10,000 s | |
| Wall time of the CI run (`.ci/run` on a fresh clone, 8 cores) | 33 minutes 35 s (14:05 to 14:39 UTC), against a budget of 30 minutes; SIGNOFF OPEN for the macro and SIGNOFF PASS for the sense row | |

Both budgets are missed, and the miss is listed as ci_time in `signoff/pending`. The last clean-clone
run before this build spent about 26,000 s. The amplifier's offset search and its two idle starts now
run as one deck a sample, the transmission-gate fault is judged on the nominal residual row, and the
whole-macro benches start from power-up with no operating point. The seven macro runs take about
5,700 s, the six write-read runs about 3,000 s, and the sf macro run alone about 22 minutes of the
wall time. The energy bench at tt, outside CI, took 858 s and 2,207 MB.

## Verification

| Bench | Kind | Prints |
|---|---|---|
| `macro` | command, `bench/macro.py` | bit_errors, and for each read access_ns, split_mv and dl_split_mv with their ratio, the outputs' level at each rising SAE, the wordline kick, the QLAT to PREB margin, and energy_pj for a read and a write |
| `trim` | command, `bench/trim_sweep.py` | bitline and data-line split for each of the eight codes, the smallest and largest step, the untracked share and the replica wordline's lag |
| `offset` | deck, one bit of the sense row | in one run a sample: offset_mv by a search, each trial after an opposite decision, and residual_mv; then offset and delay with both outputs started at VDD and at VSS after a long idle. The sense row's configuration runs `bench/offset_reset.sp`, the same search without the idle starts |
| `back_to_back` | command, `bench/back_to_back.py` | the whole macro at code 2: two words written, an idle cycle, then four reads that alternate a 0x0 and a 0xF word; bit_errors, access_ns, split_mv, the QLAT to PREB margin, and for each read the time from SAE's fall to the next rising edge |
| `write_read` | command, `bench/write_read.py` | the whole macro through a write and then a read for each written and read column group, each read word holding 0x5 or 0xA; bit_errors, and split_mv for every bit of every read, with a table of the reads |
| `residual` | deck, one bit of the sense row | residual_mv of the nominal device after an opposite decision of either sign and the shortest reset |
| `sense_rest` | deck, the sense row | the outputs' level at each rising SAE at 200 and 250 MHz, and the row's energy |
| `snm` | deck, bitcell | rsnm_mv, the smaller butterfly lobe |
| `make energy` | `bench/energy.py` | the macro pattern with each top-level instance on its own supply, the block table, and the sum against one supply within 0.5 percent |
| `bench/rest_trace.py` | diagnostic, whole macro | the outputs' common level before and at each rising SAE, with VMID, from the amplifier's own nodes |

The macro bench drives every input through a two-inverter buffer from a source with 100 ps edges,
loads each Q with 20 fF and a minimum inverter, and starts from power-up with no operating point. The
access latch and every cell take a state drawn from the seed, the amplifier outputs and the keeper
divider start at VDD/2, and every other node starts at 0 V. The default seed starts the latch active,
so the first access must end on its own without a reset, and that first cycle is a dummy read. The
trim, back-to-back and write-read benches start in the same way, and the write-read bench also sets
the words that it reads. The macro bench writes a physical checkerboard to all 64 words, reads 16 words that cover every row and column group with the expected word alternating,
writes the inverse to 8 of them and reads those back. A bit error is a Q that differs from the
expected value at the next rising edge, and a read without a QLAT pulse counts four. A bench fails on
any ngspice warning of an initial condition on a node that does not exist.

The project's own rows hold the residual at 10 mV and the four idle-start figures at the offset limit
and a 250 ps delay budget at every corner with 30 samples, the nominal device's residual at 5 mV at
every corner, the back-to-back reads at code 2 to zero bit errors and an access of 4.0 ns at every
corner, the split at code 1 at 60 to 150 mV, the split of a read right after a write at 60 to
150 mV at the code that the trim sweep keeps, at every corner and at ff with 1.98 V and -40 C, the
data-line split at 0.9 of the bitline split or more, the outputs' common level within 100 mV of VDD/2
at 200 MHz and at 250 MHz, the trim step at 35 to 50 mV, the replica wordline no earlier than the
real one, and the QLAT to PREB margin at zero or more. Two planted faults are patches applied to a
copy: the NMOS half of the transmission gate removed, which the nominal residual row fails at ss,
and one common-centroid input pair crossed in the layout, which LVS fails. The design review is in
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
