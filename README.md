# Gulch-RAM

Gulch-RAM is a 64-word by 4-bit single-port SRAM hard macro on SKY130 1.8 V devices, the register
scratchpad of an accelerator tile. Every block is transistor-level SPICE on nfet_01v8 and pfet_01v8:
a 16 x 16 array of 6T cells, precharge, a 4:1 column mux, write drivers, registers, decoders and
wordline drivers, and a self-timed read path. A replica bitline detects when a real bitline has moved,
and one of eight taps of a delay chain, chosen by a static 3-bit trim code, raises the sense enable.
The sense amplifiers are charge-holding double-tail latches whose outputs share their charge through a
CMOS transmission gate with a wide NMOS half between reads, so that they rest near mid-rail. In this
cut they rest above it (1.05 to 1.10 V at tt), because the latch header leaks into them.

This first cut works at the five locked corners in ngspice. The sense-row layout, the real-number
model, the trim search, its flow and the production procedure are not built yet, and every row that is
not met is listed in `signoff/pending`.

## Block diagram

```
 A[5:2] -> input registers -> row predecoder (2 x 2-to-4) -> 16 wordline drivers -> WL[15:0]
 A[1:0] -> input registers -> column select (2-to-4) -> SEL[3:0], SELB[3:0]
 CLK, CE, WE -> control -> PREB, WLEN, WREN, SAE, SAEB, QLAT
                  |  ^                               |
             ACT  |  | QLAT ends the access          v
 replica column (RWL, RBL, detector) -> DET -> delay chain (8 taps) -> TRIM[2:0] tap mux -> TAP

            +------------- bitcell array, 16 rows x 16 columns -------------+
  PREB ---> | precharge and equalize, one per column                        |
            +--------------- BL[15:0], BLB[15:0] ---------------------------+
                                   |
            sense row: 4 x (4:1 column mux + sense amplifier)
                                   | DL[3:0], DLB[3:0]          OUTP/OUTN[3:0]
 D[3:0] -> input registers -> write drivers                            |
                                                    output latches -> Q[3:0]
```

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

Bit b of word w lies at row w[5:2] and column 4b + w[1:0].

## Results

All figures are from the schematic (no block is drawn yet), simulated in ngspice 45 with the kit's
models, junction areas on every device and estimated wire loads. The macro figures come from
`bench/macro.py` (the `macro` bench) with the fixed trim code 0 at each corner, since the trim search
is not built yet. The offset, residual and noise-margin figures come from the `offset` and `snm`
benches through `signoff sim`.

| Row | Limit | tt | ss | ff | sf | fs | Status |
|---|---|---|---|---|---|---|---|
| Bit errors at 200 MHz, whole macro | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bit errors at 250 MHz (stretch) | 0 | 0 | | | | 0 | met at tt and fs |
| Read access, worst read (ns) | 4.0 (stretch 2.5) | 1.50 | 2.16 | 1.20 | 1.21 | 1.89 | met on the schematic |
| Bitline split at SAE, code 0 (mV) | 60 to 150 | 126 to 139 | 145 to 169 | 107 to 118 | 214 to 233 | 70 to 79 | open |
| Energy per read / write (pJ) | 2.5 at tt | 7.73 / 6.30 | | | | | open |
| QLAT falling to PREB falling (ns) | 0 or more | 0.35 | 0.47 | 0.30 | 0.29 | 0.42 | met |
| Amplifier offset sigma, 30 samples (mV) | 8 | 4.28 | 4.36 | 5.00 | 3.76 | 5.91 | met on the schematic |
| Amplifier residual, largest of 30 samples (mV) | 10 | 0.29 | 0.12 | 0.14 | 0.12 | 0.38 | met |
| Cell read static noise margin (mV) | 120 at least | 533 | 480 | 515 | 507 | 517 | met |
| Offset and delay after a long idle | 8 mV, 250 ps | missed | missed | missed | missed | missed | open |

The macro figures are from `python3 bench/macro.py --corner C` (the commands that `make main` and the
`macro` bench run); the 250 MHz runs set `SIGNOFF_TCLK_NS=4.0`. The amplifier and cell figures are
from `signoff sim signoff/gulch_ram.toml offset --corner C --samples 30` and
`signoff sim signoff/gulch_ram.toml snm --corner C`, and the idle rows from the `sense_idle` bench with
10 samples. The specification asks for the access, split and offset rows on the extracted sense row,
which is not drawn yet, so here they are schematic figures. The split at code 0 is the smallest and
largest over the four bits of every read.

The trim sweep gives the smallest split of the four bits at sense enable for each code (schematic).
The tt row is from `make trim-sweep CORNER=tt`, and the other rows are from the `trim` bench of the
CI run recorded below, which gave the same tt row.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Split at tt (mV) | 134 | 190 | 250 | 302 | 306 | 357 | 413 | 468 |
| Split at ss (mV) | 159 | 239 | 308 | 363 | 376 | 463 | 525 | 594 |
| Split at ff (mV) | 112 | 158 | 201 | 252 | 241 | 284 | 331 | 388 |
| Split at sf (mV) | 237 | 318 | 411 | 505 | 495 | 563 | 698 | 808 |
| Split at fs (mV) | 76 | 105 | 138 | 172 | 175 | 206 | 238 | 275 |

Only code 0 lies inside the 60 to 150 mV window at tt, so the macro bench applies code 0 at every
corner until the trim search exists. The steps (about 0 to 130 mV) are uneven and larger than the
20 to 35 mV of the split budget, and code 4 can give less than code 3. A likely cause, not yet checked, is
that the taps reach the tap mux output through different depths of its nand4 stacks.

## Use

Two commands set up and run everything on a fresh machine with the SKY130 kit under `$PDK_ROOT`,
ngspice and `signoff` on the path. Both install what they need first (`scripts/setup.sh`).

| Command | What it does |
|---|---|
| `make main` | The whole macro at tt, then its results table. `CORNER=ss` picks another corner. |
| `make test` | The unit tests (pytest), then `signoff run` on each configuration in `signoff/`. |

Other targets: `make trim-sweep CORNER=tt` prints the split for each code at one corner, and
`make sizing` runs every sizing step, which prints each size with its reason.

The project needs `signoff`, the sign-off command of this workplace. Its last line is its verdict,
and only a last line of SIGNOFF PASS is signed off. Until every row is met the run ends in
SIGNOFF OPEN, with the open items in `signoff/pending`. CI (`.ci/run`) calls `make test`.

pytest and NumPy come from PyPI. No other package is fetched.

## Simulation cost

The draft macro (about 2,600 transistors, 485 ns of pattern) was timed first, on one thread at tt:
1,979 s of CPU time, 26,063 time points and 87,575 Newton iterations, with a largest step of 20 ps
and ngspice's default trapezoidal method and tolerances. A largest step of 100 ps and the KLU solver
(`.option klu`) bring the current macro to the CPU times below, so the macro bench's time-out is
set to 100 minutes, room for the slowest corner.

| Run | CPU time (s) |
|---|---|
| Macro, 200 MHz, at tt / ss / ff / sf / fs | 918 / 853 / 908 / 1,579 / 680 |
| Macro, 250 MHz, at tt / fs | 815 / 690 |
| Trim sweep at tt (11 cycles of the whole macro) | 175 |
| Offset, sense-idle and noise-margin decks | a few seconds a sample |
| Unit tests | 80 |
| Whole CI run (`.ci/run` on a fresh clone, 8 cores) | 1,281 s of wall time, ending in SIGNOFF OPEN (an earlier run of the same benches took 1,419 s) |

These are ngspice's own CPU times from the runs in the results table, on one thread each. The sf
corner (fast NMOS, slow PMOS, -40 C) costs most.

## Verification

| Bench | Kind | Prints |
|---|---|---|
| `macro` | command, `bench/macro.py` | bit_errors, access_ns and split_mv for each read, energy_pj for a read and a write, the code, the QLAT to PREB margin, the amplifier outputs at each SAE rise |
| `trim` | command, `bench/trim_sweep.py` | split for each of the eight codes and the smallest and largest step |
| `offset` | deck, one amplifier | offset_mv by a search within one run, each trial after an opposite decision, and residual_mv |
| `sense_idle` | deck, one amplifier | offset and delay with both outputs started at VDD and at VSS |
| `snm` | deck, bitcell | rsnm_mv, the smaller butterfly lobe |

The macro bench drives every input through a two-inverter buffer from a source with 100 ps edges,
loads each Q with 20 fF and a minimum inverter, and starts the access latch and every cell in a state
drawn from the seed. The default seed starts the latch active, so the first access must end on its own
without a reset, and that first cycle is a dummy read. It writes a physical checkerboard to all 64 words, reads 16 words that cover every row and
column group with the expected word alternating, writes the inverse to 8 of them and reads those
back. A bit error is a Q that differs from the expected value at the next rising edge, and a read
without a QLAT pulse counts four.

The project's own rows hold the residual at 10 mV, the idle-start offset and delay at the
specification's offset limit and the 250 ps delay budget, the split at code 1 at 60 to 150 mV, and
the QLAT to PREB margin at zero or more. The design review is in `doc/design_review.rst` and the
design failures met so far in `doc/failures.rst`.

## Layout

| Folder | Contents |
|---|---|
| `netlist/` | One block a file. `array.sp` and `delay_chain.sp` are generated by the scripts beside them; the others are written by hand. |
| `bench/` | ngspice decks, the whole-macro and trim-sweep benches, and their waveform measurement. |
| `sizing/` | Sizing steps, and the gm/ID and delay tables that ngspice makes at the five corners. |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and the pending list. |
| `tests/` | Unit tests, with their inputs in `tests/cases/`. |
| `doc/` | The design review and the design failures. |
