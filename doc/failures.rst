Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the fix, or the reason it
is still open. The first group comes from the first cut, the second from its redesign for tracked
timing, energy and the mid-rail rest.

Bitcell read current
--------------------
A cell that reads about 10 uA at tt needs an access length near 5 um, and such a cell did not flip
within 5 ns at fs, because the access device writes with the same gate drive as it reads. The access
length was set to 2 um, the longest that flips within 0.9 ns at fs, so the cell reads 25 uA at tt and
the bitline slews about 0.54 mV/ps instead of 0.25 mV/ps. This is the main reason the split is open.

Replica-starved delay stage
---------------------------
A stage that discharged its node through two cell stacks settled near 210 ps at tt however many
stacks it had, since the channel of each 2 um access device loads the node as much as it discharges
it. One step then added about 125 mV. The stage is now a minimum inverter pair.

Detector polarity
-----------------
The first detector buffered RBL through two inverters, so DET followed RBL instead of rising when it
fell. SAE never fired, no access ended, and precharge never returned. The detector is now one
inverter skewed high.

Slow enable path
----------------
Four inverters of 0.5 um length between ACT and WLEN took 0.9 ns, and the whole read took 2.3 ns
from the clock. Two minimum inverters now cover the predecoder, which settles about 0.2 ns after
ACT.

Replica bitline coupling
------------------------
Twenty access gates couple the replica bitline up to 2.4 V when RWL rises with the precharge off,
and down to -0.8 V when it falls, which delays the detector. The replica precharge is now released by
the replica wordline through two inverters, so it clamps RBL during the rising edge. The overshoot
fell to 2.1 V, and this remains a cost in the shared delay.

Split above its window
----------------------
With the 25 uA cell, the detector, tap mux and SAE driver that every code shares put the split at
code 0 near 300 mV at tt (trim sweep, schematic), against 60 to 150 mV. Three attempts are recorded,
each measured with ``make trim-sweep CORNER=tt``.

1. The replica wordline was started ahead of WLEN, from a buffered copy of the access latch:
   300 mV to 198 mV at code 0.
2. The transmission-gate tap mux (257 ps with its buffer) became a static nand, nand4 and nor2
   tree, and the replica driver was resized: 198 mV to 181 mV.
3. The replica wordline was started from the access latch itself, and the delay stages were
   widened: 181 mV to 134 mV.

At tt code 0 is now inside the window, but the steps are 4 to 60 mV against the split budget's 20 to
35 mV, and at ss and sf the whole range of codes lies above 150 mV, because the logic path scales
with the corner differently from the cell. The row is listed in ``signoff/pending`` with its figures.

Energy per access
-----------------
A read at tt takes 7.9 pJ and a write 6.7 pJ, against 2.5 pJ. A copy of the trim-sweep run at tt
with the top level's supply split by block (a diagnostic run on the netlist before the static tap mux,
not committed) gave for a read: control
1.8 pJ, sense row 1.4 pJ, replica column 1.0 pJ, precharge 0.7 pJ, wordline drivers 0.6 pJ, the
wordline copy that times precharge 0.56 pJ, registers 0.6 pJ, delay chain 0.34 pJ, decoders 0.6 pJ,
output latches 0.2 pJ. The long access devices make every wordline about 100 fF, the replica wordline
carries 32 of them, and the enables are driven hard to keep the shared path short. No single block
carries the excess, so the row is open and listed.

Sense amplifier latch in series
-------------------------------
A latch with its inputs in series with the cross-coupled pair took 500 to 900 ps and decided wrongly
at fs, where charge coupled from the falling preamplifier outputs outweighed the current difference
of devices barely conducting at mid-rail. The latch inputs now sit in parallel with the
cross-coupled NMOS, with two small release devices that stop the winning side being pulled down.

Sense amplifier latch mismatch
------------------------------
With the latch tail fired by SAE, the mid-rail outputs began to regenerate on the latch's own
mismatch before the preamplifier had a difference, and the offset sigma was 12.7 mV at ff. The latch
tail and header now fire one and two inverter delays after SAE, and the cross-coupled NMOS and
release devices were lengthened. The offset sigma is 3.8 to 5.9 mV at the five corners (30 samples,
schematic).

Sense amplifier after a long idle
---------------------------------
Started with both outputs at VSS, the amplifier does not resolve, because the latch inputs stay on
and balance the PMOS pull-up near 0.2 V where the loop gain is below one. Started at VDD it takes
200 to 540 ps (sense-idle bench, 10 samples, schematic). The outputs also rest above mid-rail in the
macro (1.05 to 1.10 V at tt and 1.43 to 1.75 V at ff at the rising SAE), because the header leaks
into them between reads.

One keeper was tried and withdrawn: a diode-connected PMOS and NMOS of 1 to 4 um length, passed to
both outputs by NMOS devices on SAEB. It settles at 0.6 to 0.9 V, but at ss its bias current is 9 to
54 nA, since the two thresholds nearly add up to the 1.62 V supply, and from a rail it had not
restored the outputs 200 ns later. A keeper that works at ss needs a bias of its own. The idle rows
are open and listed.

Periphery edges
---------------
With minimum devices, clock to Q was 200 to 225 ps and the wordline edges were 115 to 170 ps, limited
by the NAND3 ahead of the wordline inverter. The register's clock inverters and the NAND3 were
widened, giving 152 ps clock to Q and 90 ps wordline edges at tt.

Simulation cost
---------------
The draft macro took 33 minutes of CPU time for the 480 ns pattern with a largest step of 20 ps.
A largest step of 100 ps cut a 42 ns slice from 3.5 to 2.5 s per nanosecond, and the KLU solver
halved the CPU time again against ngspice's default sparse solver (trim-sweep run at tt: 203 s to
100 s). At sf the default solver took 860 s for the same run. The bench uses both.

Redesign
========

Column select on the critical edge
----------------------------------
With the column select raised on every access, its SEL lines joined the wordline's edge on the
critical path and charged the write pass gates in every read. SEL is now raised only in writes, and
the read path goes through the read mux alone.

Wordline enable load
--------------------
WLEN drove 149 um of NAND3 gate in the first cut. Lighter wordline drivers took the load to about
42 fF, and WLEN now rises one stage earlier, since the predecoder settles before it.

Mirror-biased delay taps
------------------------
Tap stages starved by a PMOS mirror from a replica cell stack gave steps of 52 mV at tt, 76 mV at ss,
52 mV at ff, 62 mV at sf and 51 mV at fs (trim sweep, schematic), against 35 to 50 mV. The diode
drop of about 1.1 V at ss and -40 C left the mirror in triode, its bias took about 1 ns to settle,
and the taps' reset upset it. The chain cost 0.18 pJ. A follower-boosted bias gave steps of 17 to
42 mV. Both were replaced by a capacitor trim on the replica bitline, which the specification does
not allow, so a tap chain is still needed.

Floating trim plates
--------------------
Trim capacitors whose bottom plates floated while their switch was off were still dragged by the
replica bitline, and their plates swung below ground as it fell. While a unit is off, a PMOS now ties
its plates to RBL, so it neither loads RBL nor swings below ground.

Slow replica restore at ss
--------------------------
The replica bitline's own precharge did not restore it within the cycle at ss, and the next
detector trip came early. The replica precharge was widened.

Slow static detector
--------------------
A static detector with a series PMOS tripped late and moved its trip level with the corner. DET is
now held low while ACT is low and pulled up by one PMOS once RBL has fallen a threshold, with no
pull-down to fight during the access.

Stale waveforms
---------------
A bench that failed to simulate left the previous run's waveform file in place, and the measures
read it as if it were new. Every bench that simulates through the macro runner now deletes the
waveform file and its memory record before each run.

Release devices pumped the outputs
----------------------------------
The two release devices that stop the winning latch side being pulled down pumped charge onto both
outputs in every decision, and the rest level climbed read after read. They were removed.

Equalizing before the header is off
-----------------------------------
The transmission gate began to equalize two gate delays before the header turned off, so the
header's current flowed into the shorted outputs and set their level near 1.1 V. The enables are
ordered so that the header and the latch tail are off before the gate equalizes.

Latch tail charge
-----------------
The latch tail node LT takes its charge from the outputs at each decision, which pulled the rest level
away from mid-rail. A MOS capacitor on LT centres the shared level.

Latch firing with the preamplifier
----------------------------------
With the latch tail on SAE, so that it is off at once when SAE falls, the latch fires with the
preamplifier, and its mismatch is divided only by the gain the pair has built. A 3/0.5 pair decided
in 218 ps after an idle but gave 10.4 mV of offset sigma. The pair is now 10/0.5, which gives 4.6 to
5.3 mV (offset bench, 30 samples, schematic) and a slower first decision after an idle.

Common-source creep
-------------------
Over a long idle the preamplifier's common source node creeps up, and the first decision after it
is slower (idle delay 314 to 494 ps at tt, ss and fs against 250 ps, schematic). The clocked tail
was made as wide as the pair so that the node falls fast. The delay row stays open.

Held charge did not hold
------------------------
A small held-charge node on the tail lost its charge before the preamplifier's gain was spent. A MOS
capacitor was added on it, so FN and FP fall about 1 V before the charge runs out.

Layout parasitics of the drawn row
----------------------------------
The first drawn row, with its nets channel-routed, had more than 40 mV of systematic offset on the
extracted netlist. A mirror-symmetric two-by-two common-centroid pair brought it to 9.5 mV at tt,
against 8 mV, and a later decision gave no better. The row's wiring adds about 1.2 pF, which also
raises the row's energy (1.97 pJ extracted against 0.72 pJ on the schematic).

Idle delay against offset
-------------------------
The latch decided at a preamplifier gain of about 1.2, so a 10 mV shift in a latch device read as
about 8 mV at the input, and a faster PMOS latch raised the offset sigma to 11.9 mV at fs. The input
pair keeps its gate area but is shorter and wider (16/0.25), with 16 um tails. The same shift then
reads as 1.6 to 5.4 mV, the idle delay is at most 235 ps and the offset sigma at most 6.2 mV
(sense-idle and offset benches, 30 samples, schematic).

Header charge held the decision
-------------------------------
The floating header node fed the winning output through the cross-coupled PMOS, and 80 to 100 mV of
the last decision was left at ss. A 0.42 um NMOS on EQ now pulls the header node to ground while
the outputs equalize, and the nominal residual at ss went from -82 to -2 mV.

Slow preamplifier reset
-----------------------
With the wider pair, FN and FP were only half reset after 2 ns at ss through 0.42 um devices, and the
latch inputs held the last decision (-8 mV). The reset devices are now 1 um, with 2 um in their
shared switch, giving -0.2 mV.

Narrow transmission gate
------------------------
A 1 um NMOS half left 222 mV of residual at ss. It stays at 2 um.

Asymmetric enable link
----------------------
One SAEB link in the drawn row ran beside FN and OUTP for 3.8 um with no match on the FP and OUTN
side. Both links now run to the equalizer channel, which cut the extra coupling on FN against FP
from 0.31 to 0.04 fF.

Enable wiring in the drawn row
------------------------------
The drawn SAE and SAEB nets carry 90 and 86 fF of wire, against the 10 fF the schematic estimated.
On the extracted row at ss the 100 mV decision does not finish within the SAE pulse, LEN falls
340 ps after SAE instead of 150 ps, and VMID is kicked to 1.26 V, so every sample decides the same
way with 140 to 327 mV of residual. At tt, ff, sf and fs the extracted offset sigma is 14.5 to
19.3 mV against 8 mV. Three attempts are recorded in ``signoff/pending``. The row is open, and the
macro still simulates the schematic row.

Drawing errors from the wider devices
-------------------------------------
Hold-capacitor fingers narrowed to 0.5 um beside 4 um neighbours broke poly.4, so the capacitor is
drawn as one 16/0.25 device. The first amplifier row sat more than 15 um from a substrate tap
(LU.2), so a second tap row was added above it.

Precharge sizing and the nine-port amplifier
--------------------------------------------
The restore bench instantiated the amplifier with eight ports after the keeper added VMID, and
ngspice stopped. Each copy now gets its own divider of the row's resistors on VMID.

Restore slowest at ss
---------------------
The precharge step swept only fs, but the restore is slower at ss (886 ps against 591 ps for a
0.6 um pull-up), and its transient ended before a 0.42 um pull-up restored, so the failed measure
stopped the sweep. The step sweeps fs and ss with a transient twice the 1.2 ns budget.

Wordline driver step out of step with its netlist
-------------------------------------------------
After the 1.2 um access cell the sizing step picked a 3/4.5 um driver while the netlist still held
4/6, and its cost left out the WLEN gate at all 16 rows. Both are fixed, and the driver is 3/4.5 um
with a 1.26 um WLEN PMOS.

Slower registers against the decode targets
-------------------------------------------
Minimum register pass gates and Q driver pushed the predecoder and column-select steps past their
targets. The targets were set again from the measured margins to WLEN and WREN, which the slower
registers still clear.

Shared write foot
-----------------
A foot device shared by the four write drivers was left tied to the data line pulled low and was
charged back from it after every write, which added 33 fJ to the sense row against 23 fJ saved. It
was withdrawn.

Read pass deselected in writes
------------------------------
Turning the read pass off during writes barely changed the flip time, but the high data line sagged
to 58 percent of the supply at fs, and the precharge had to put that back. It was withdrawn.

Minimum output latch driver
---------------------------
A minimum Q driver saved 19 fJ a read, but its 500 ps edge at ss left the last read short of the
settle level at 250 MHz. It was reverted to 0.84 um.

Mirror reference headroom
-------------------------
A PMOS diode over a replica cell stack carried only 0.58 to 0.70 of the cell current at ss and
-40 C, for 2/0.5 and 8/0.5 diodes, because its gate-source drop left the access device in triode. The
capacitor trim that replaced it is not what the specification asks for, since the code must select a
tap of the delay chain. Each tap stage now discharges its node through a scaled replica cell stack of
its own, with its pull-down switched by the tap before it, and a stage runs only while the code is at
or above its number.

Tap step follows the trip level
-------------------------------
Each step at sf is about twice the step at fs (39.9 to 59.4 mV against 21.4 to 26.1 mV, trim bench,
schematic), because the stage's node falls from VDD to its inverter's switching point, and VDD less
that point is 1.11 V at sf and 0.63 V at fs. A mirrored NMOS starver gave a ratio over the corners of
about 2.5, a stack above the switch 2.1, and a stack switched in the pull-down with a PMOS-heavy
inverter 1.7 in a stage bench and 2.2 in the macro. The step rows are open.

Read-load kick after a write
----------------------------
The read load's plate floats during writes, and it was opened while the data line still sat about
0.1 V below VDD after the dummy read, so the plate ended 0.13 to 0.2 V above VDD. Reconnecting it at
the first read after the writes kicked the two data lines down by unequal amounts, which left 19 to
43 mV against the read on the bitline pair at ss, and one read split only 21 mV. The data-line
precharge was widened to 2 um with a 1 um equalizer, so the kick is common-mode and that read now
splits 100 to 111 mV.

Amplifier kickback through the isolation
----------------------------------------
SAE turns on the amplifier tail before the isolation PMOS is off, and the kickback takes the
data-line split at the SAE crossing from 117 to 86 mV at sf, a ratio of 0.77 to 0.89 against 0.9.
Widening the read pass and isolation from 2 to 3 um raised tt from 0.89 to 0.93 and did not help sf.
The isolation needs an enable ahead of the tail. Open.

Outputs below mid-rail at ff in the macro
-----------------------------------------
In the whole macro at ff the outputs' common level at the rising SAE is 52 to 111 mV below VDD/2 at
200 MHz, although the row's own bench at ff gives 27 to 35 mV above it. The cause is not found yet.
Open.

Energy per access after the redesign
------------------------------------
The redesign brought a read at tt from 7.75 to 4.37 pJ and a write from 6.43 to 3.28 pJ
(``make energy CORNER=tt``, schematic), against 2.5 pJ. The periphery came down first (registers
0.76 to 0.24 pJ, wordline drivers 0.60 to 0.26 pJ, no wordline copy), then the replica column
(0.99 to 0.14 pJ). The sense row rose from 0.72 to 1.18 pJ when its pair and tails were widened to
meet the idle delay, and control still drives about 270 fF of enables. The row is open.

Idle delay after the mux was widened
------------------------------------
The amplifier's first decision after an idle from VDD took at most 235 ps at ss with the column
mux's 2 um read pass and isolation. Once they were widened to 3 um for the data-line ratio, one of
30 samples at ss took 250.1 ps against 250 ps (sense-idle bench, schematic). The row is open.

Drawn mux out of step with its schematic
----------------------------------------
The column mux's read pass, isolation and data-line precharge were widened in the netlist while the
layout script still drew the old widths, and LVS on the drawn row failed in CI (3 um against 2 um),
which also left the crossed-pair fault with nothing to turn from pass to fail. The script's mux sizes
now follow the netlist, and the row passes DRC and LVS again.

Rest level taken on the SAE edge
--------------------------------
The macro bench took the outputs' common level where SAE crosses VDD/2. At ff the control's SAE rises
in about 187 ps, and the latch tail conducts about 80 ps before that crossing, so the figure caught the
start of the decision, 53 to 114 mV below VDD/2 on a 100 ps largest step and 25 to 49 mV on a 25 ps
step. Before the edge the level is within 17 mV of VDD/2 (``python3 bench/rest_trace.py --corner ff``,
schematic). The macro bench now takes the level where SAE passes VDD/10, as the row's rest bench
does.

Isolation switched off ahead of the tail
----------------------------------------
An isolation enable two stages ahead of SAE lowered the data-line ratio to 0.770 to 0.824 at sf and
0.868 to 0.912 at tt (macro bench, schematic), because the tail's kickback then landed on the isolated
data lines alone. With the isolation held on, so that the kickback is shared with the bitlines, the
ratio is 0.873 at sf and 0.895 at ff, still under 0.9. The row is open with its three attempts.

Larger SAE drivers moved the rest level
---------------------------------------
SAE and SAEB drivers of 6/12 and 3/6 um, sized for the drawn row's enable wire, cut the SAE edge at ss
from 420 to 281 ps but cost 65 fJ at tt, and SAEB then fell 80 ps after SAE's half-swing crossing
instead of 115 ps. The drivers were kept at 4/8 and 2/4 um.

Lighter replica wordline pull-up
--------------------------------
Cutting the RWL-gated PMOS of the precharge gate to 1.26 um, with the WLEN PMOS at 4 um, made the
replica wordline earlier, to -34.4 ps at fs and -3.0 ps at sf (trim bench, schematic). Both kept their
widths.

Slow local enables on the drawn row
-----------------------------------
The 0.42 um LEN inverter and EQ pull-down each drove 7 to 13 fF of drawn wire, and SAEB carried the
four headers over 84 fF, so EQ fell 156 ps after SAE and the header turned on after the
preamplifier's gain was spent. Each amplifier now has its own header driver from SAE, LEN is a NAND of
SAEB and the header gate, and the EQ gate is stronger. SAEB then carries 27 fF of wire.

Header-gate links beside the preamplifier outputs
-------------------------------------------------
The header-gate links ran 0.8 um beside the FN and FP links and coupled 1.9 fF into each at the
decision. Moved away, the coupling is 0.4 fF and the extracted offset sigma at tt went from 9.97 to
8.30 mV (sense row offset bench, 30 samples).

Local tail driver
-----------------
Firing the tails from SAEB through a local inverter added two stages, about 100 ps of idle delay, and
gave 10.1 mV of extracted offset sigma at tt. The tails stay on SAE.

Header-gate track split by the channel router
---------------------------------------------
The layout script's channel router split the header-gate track in two within each slice and left one
piece unconnected, so LVS failed. The track is now kept whole.

Row benches stronger than the control
-------------------------------------
The row's benches drove SAE through a 16/8 um inverter and called it a copy of the control's driver,
which is 4/8 um behind three smaller stages. The benches understated the row's energy by about
0.09 pJ a read and gave a faster SAE edge than the macro. They now carry an exact copy of the
control's stages from SET1 on, with the output latch pulse gate on SAE.

Control energy
--------------
Split by device group at tt, the control's 1.54 pJ a read went mostly to the enables' own charge
(about 0.85 pJ on SAE, SAEB, WLEN, PREB and QLAT), with the SAE driver alone at 432 fJ. Taking the
isolation gates off SAE and halving the PREB driver and its gate's pull-ups brought control to
1.42 pJ and a read to 4.23 pJ (``make energy CORNER=tt``, schematic). A smaller access latch and
SAEB driver saved 18 fJ but made WLEN 17 ps later, and narrower edge-pulse and QLAT PMOS devices
saved 28 fJ but made QLAT 26 ps later; both were withdrawn. The sense row's local header drivers,
needed on the drawn row, then added 0.23 pJ, and a read is 4.59 pJ. The unselected bitlines droop
1.0 to 1.1 V in every read, about 0.36 pJ to restore, which only a shorter or column-selected
wordline would cut. The row is open.

Bit errors at 250 MHz at fs
---------------------------
After the leaner PREB driver, the isolation held on and the amplifier's local header drivers were
merged, the 250 MHz stretch run at fs gave 28 bit errors, where it gave none before (``signoff sim
signoff/gulch_ram.toml macro --corner fs --at tclk_ns=4.0``, schematic). At 200 MHz every corner
still reads without error. The cause is not analysed yet. The stretch row gates nothing, and the
figure is recorded in the README.

Drawn row held its outputs apart at ss
--------------------------------------
With the drawn row in the macro's configuration, the offset deck at ss (nominal devices, extracted row
of commit cb09051) left 36 mV between the outputs after the shortest reset, where the schematic left
0.2 mV, and the trial that followed did not decide within 1.05 ns. The outputs carry 12.4 fF of drawn
wire each, 3.6 fF of it between them. At ss the gate's nmos half has only 0.81 V of gate drive above
the mid-rail outputs, under its 0.94 V threshold there (0.78 V for the low-threshold device, from the
threshold function of the amplifier's sizing step at ss with 0.81 V of source bias), and once fn and
fp recharge, the latch's cross pair holds the outputs apart against it. A wider gate raised the
outputs' level and made it worse: with the latch tail doubled, the gate at three times its width left
16 mV where the original width left 12 mV. The gate's nmos and the keeper nmos that share its
diffusion are now low-threshold devices, and the same deck leaves 0.2 mV at ss.

Drawn row slow to decide
------------------------
On the drawn row the first decision after an idle took 368 ps at tt and did not reach half the supply
within 1.2 ns at ss (nominal sense-idle deck, extracted row of commit cb09051), against 150 and 213 ps
on the schematic. Runs on copies of the extracted netlist with one net's capacitance removed at a time
showed the outputs' wire as the largest part (without it, 284 ps became 194 ps at tt), then the header
gate's 31 fF. Three changes followed. The latch is wider (inputs 3 um, cross nmos 1.4 um, cross pmos 8
um, header 10 um, tail 4.5 um). The hold-node reset moved to SAEB, which already runs through the
preamplifier's channels, so the header gate's links to them went and its wire fell to 13 fF (18 fF
once its links were mirrored about the amplifier), and LEN became an inverter of the header gate. SAE
took 600 ps to rise at ss into the drawn row's 100 fF of SAE wire and its gates, so the control's SAE
driver and its predriver are twice as wide (8/16 and 2/4 um). The nominal delay is then 250 ps at tt
and 394 ps at ss. With 30 samples it is still 276 ps at tt, 496 ps at ss and 325 ps at fs from VDD,
and 313, 358 and 342 ps from VSS (whole signoff run, commit fbca981); ff and sf are inside 250 ps.
After the bench's 200 ns idle the keeper divider, held to 2 uA at ff, has brought the larger drawn
outputs only part of the way back to VDD/2, and the rest of the gap is the outputs' wire, which sits
in the latch's own cross connections. The rows stay open.

Read nodes beside the read selects on the drawn row
---------------------------------------------------
With the drawn row, the first read after the column changed from 0 to 1 had a bitline split up to 40
mV smaller than the reads after it (35 mV against 55 mV at fs, macro bench with the extracted row, a
working-tree run before commit fbca981), and the trim bench, which changes column on every read, read
code 0 about 25 mV high. In the mux channel the shared read node RD lay beside the SELB0 track and RDB
beside SELB1, so a change from column 0 to 1 kicked RD up and RDB down, and the new column's bitlines
started about 20 mV apart. The select lines also carry 21 to 31 fF of drawn wire, and SELB settled 0.3
ns after the wordline rose at fs. Twice as wide a column select did not change the split (35.6 mV at
fs), and is kept so that the read passes are set before the wordline's kick. The read nodes now lie
between SEL0 and SEL1, which are still in a read, and couple alike to every SELB; the column-change
reads then read like the others.

Read-load plates drifting through the writes
--------------------------------------------
The first read after the 64 writes at ss had 42 mV of bitline split in bit 1 where the other reads had
76 mV (macro bench, extracted row, the whole run on commit fbca981). When that read's switches closed,
the data lines of bits 0, 2 and 3 fell 80 mV together and those of bit 1 by 6 and 48 mV. The read
load's plates float through the writes and were 50 to 200 mV above VDD by then, each by its own
amount; PREB's rise kicks the data lines about 50 mV up in every cycle and the plates followed. Moving
PREB's track in the drawn row behind the still ISO track cut its coupling to each data line from 1.3
to 0.47 fF, but left the first read as it was (42 mV). A 1 um pmos on PREB now returns each plate to
VDD in every precharge, writes included, while its data line is at VDD too, so a write still never
swings the load. The first read at ss then reads like the others (77 to 91 mV at ss with the 111 fF
load, a working-tree run before commit 3ba5e79; 94 to 104 mV with the present load, macro bench,
commit 8ed9197).

Read load sized against estimated wire
--------------------------------------
The read load on each data line was 111 fF, sized with 4 fF of estimated data-line and read-node wire.
The drawn row has 25 fF there, so the read bitline slewed slower and the split at code 1 fell to 55 mV
at fs against 60 mV. At 86 fF (commit 3ba5e79) the smallest was 59.7 mV; at 77 fF, the present size,
code 1 reads 63 to 69 mV at fs and 130 to 141 mV at sf (macro bench, extracted row, commit 8ed9197).

Energy of the drawn row
-----------------------
The drawn row's wire loads the enables and the amplifier's own nodes far more than the estimates
did: SAE 99 fF, SAEB 51 fF, and in each amplifier the header gate 18 fF, EQ 14 fF, LEN 8 fF, fn and
fp 11 fF each and each output 13 fF. With the wider latch and SAE driver needed to decide at ss, a
read at tt costs 6.96 pJ and a write 3.91 pJ (``make energy CORNER=tt``, extracted row, commit
8ed9197), against 4.59 and 3.23 pJ on the schematic; control takes 2.36 pJ and the sense row
2.87 pJ. The energy row stays open.

First-delay-term case at ff
---------------------------
The first-delay-term test's case at ff after a 4 ns reset with the latch tail at twice its width read
1.39 times the transient and was a listed miss. With the latch tail at 4.5 um and the wider latch, the
case reads within the test's tolerance and is no longer listed. Why the term missed at 3 um was not
analysed.

Trim step on the drawn row
--------------------------
With the drawn row and the smaller read load, the trim sweep's steps alternate between codes: at tt
35, 29, 45, 20, 44, 25 and 38 mV from code 0 up (trim bench, extracted row, commit 8ed9197), where the
schematic row gave 27 to 37 mV. The sweep reads word 0 at even codes and word 5 at odd ones, in
different columns and rows, so a difference of about 8 mV between those two reads shows as an
alternating step. Its cause was not analysed. The smallest step is 15.4 mV at fs and the largest
58.1 mV at sf; both rows stay open.

Access reset in series
----------------------
At ss, 1.62 V and 125 C with code 2, the code that the trim search keeps there, every second read of a
run of back-to-back reads kept the word before (back-to-back bench at the ss_hot crossing, 10 bit
errors, working tree before this change). The access ended itself in series: QLAT, then ACT, DET and
each delay stage that had fired, one after the other at about 330 ps a stage, then TAPB, SET1 and
SAE. SAE fell 1.7 ns after the next rising edge, so the next access found SAED still high, and QLAT
fired at once and ended that access before its wordline ran. Every delay stage is now precharged from
a buffered copy of ACT, so the chain restores in one stage time whatever the code, and ACTB takes SET1
low as the access resets, so SAE no longer waits for the chain. At code 2 SAE now falls 0.37 ns or
more before the next edge at ss_hot, and no read there loses its data.

Read access at ss and 125 C with code 2
---------------------------------------
At the ss_hot crossing the first read after an idle cycle took 4.48 ns at code 2 and 3.97 to 4.05 ns
at code 1 (back-to-back bench, working tree before this change), against 4.0 ns. SAE waited for the
replica wordline's fall, 0.3 ns after WLEN, and then for four inverters, although the data lines there
have come within 4 percent of the bitlines 0.2 ns after the wordline's fall. SET1 now starts from WLEN, and the
replica wordline's driver is scaled down by the 13 percent of its load that SET1 no longer takes, so
the replica still rises with the wordline at ss and sf. The access is then 3.61 to 3.67 ns at code 1
(a working-tree form of the back-to-back bench that also read at code 1, started from an operating
point) and 4.12 to 4.22 ns at code 2 (back-to-back bench of make crossings at ss_hot, commit bd85037).
Starting SAE from WLEN cost data-line settling at sf and ff_res_high ("Data lines at ff, 1.98 V and
125 C with high passives"). Four more attempts did not bring code 2 inside 4.0 ns:

- SET1 driving the SAE predriver directly, two inverters shorter. The larger gate slowed SET1 by as
  much as the inverters had taken, and SAE rose at the same time.
- The read load at 50 fF in place of 77 fF. The split at code 1 rose to 164 mV at sf, and widening the
  delay stages' and replica cells' stacks by a third shortened a stage by only 6 percent, because a
  stage's delay is mostly its output inverter's slow edge. Twice the wordline driver's WLEN pmos, which
  was to cut the untracked share, delayed the wordline's rise by 70 ps.
- Q as a node of the output latch's nand pair, so that a set reaches Q in one gate. Reads of 1 gained
  0.1 ns but reads of 0 gained nothing, and in the sizing bench the latch did not hold a set within
  the 200 ps QLAT pulse at fs when its own node carried the 20 fF load.
- The row predecode and column decode ahead of the registers, which then hold the P and SELB lines,
  with WLEN no longer held back for them. The wordline rose 0.18 ns earlier and code 2 read in 3.85 to
  3.93 ns at ss_hot, but the split at code 1 fell to 60.6 mV at fs, SEL rose after the wordline in a
  write that follows a read, and SELB settled only 59 ps ahead of the wordline at sf (whole-macro
  diagnostic runs of a working-tree variant at ss_hot, fs, ff and sf). It was not taken.

The access row at code 2 stays open at ss_hot.

Data lines at ff, 1.98 V and 125 C with high passives
------------------------------------------------------
With SAE started from WLEN, the data lines have less time to settle onto the frozen bitlines before
SAE. At the ff_res_high crossing the smallest data-line split over the bitline split fell from 0.927
to 0.888, at code 0 (trim bench of make crossings, commit bd85037), and at sf in the macro bench
from 0.890 to 0.865. At ff_res_high it is 0.916 at code 1 and 0.919 at code 2, the code that the
search keeps there. No fix has been tried yet, and the figure is listed in ``signoff/pending``.

Amplifier decks' cost and convergence
-------------------------------------
A clean-clone CI run spent about 26,000 s of ngspice CPU, most of it in the sense-idle and offset
decks, which ran each mismatch sample as separate decks at the default tolerances, and in the
planted fault that removes the transmission gate's NMOS half, which reran the 30-sample residual row
at every corner. The offset search and both idle starts now run as one deck a sample, with the
operating point found once and each start rail applied through a resistor that the search sets to
1 ohm, and the fault is judged on the residual of the nominal device at every corner. Tightening
the time step showed that the old idle-start delays had not converged: they differed by up to 80 ps
from a converged run. A larger step alone then moved the offset search's flip point by 0.7 mV at
ff, which a trtol of 1 mended. Breakpoints every 25 ps through the whole decision cost 20 percent
more and were limited to the search's own marks, readings interpolated at fixed times drifted from
the crossings, and an alterparam with a reset between trials cost as much as a new run. The
working-tree runs of these tries were measured on the extracted row and not kept.

Whole-macro operating point
---------------------------
Each whole-macro run began with an operating point of 72 to 952 Newton iterations (runs of the macro,
trim and back-to-back benches at the five corners), and in a deck at tt the matrix load took nearly
all of the operating point's 98 s. In the operating point ngspice clears the row of each node that an
.ic holds by a pass over every node of the matrix, in each iteration, and the bench held 514 nodes:
both sides of every cell and the access latch. Holding q alone halved that cost, but the operating
point then needed as many iterations at sf (949), and it took 458 s of the back-to-back bench's CPU
there. An operating point by a short transient (optran) ignored the .ic and left the cells at 0.77 V,
nodesets in place of the .ic flipped three cells, and a start with the access latch idle needed as
many iterations. The benches now start from power-up with no operating point: the cells, the access
latch, the amplifier outputs and the keeper divider's output take their .ic states and every other
node starts at 0 V, and the dummy cycle settles the logic. The back-to-back bench at sf then took
124 s, and the trim sweep at sf 192 s against 898 s, with fewer runs beside them on the machine.

The start state moves the figures of the short benches. Between the operating-point start and the
power-up start the back-to-back reads moved by up to 18 ps and 2.6 mV, and the trim sweep at sf by up
to 7 mV a code, with its steps from 29.9 to 38.4 mV at the smallest and 62.1 to 53.6 mV at the largest.
The two words of the sweep alternate in the same way as on the drawn row ("Trim step on the drawn
row"), so part of that alternation comes from the state the run starts in, which is arbitrary at
power-up.

Read nodes and data lines beside the write selects
--------------------------------------------------
A read right after a write to column group 0 or 2 split up to 22 mV more or less than one after a
write to group 1 or 3. At ff, 1.98 V and -40 C a read of 0x0 after a write of 0xF to group 0 split
163.4 mV at code 1, and at sf 124 to 172 mV (write-read bench, extracted row, working-tree runs on
commit 5b7f034; the ff run in an earlier form of the bench with 0x0 and 0xF words). The read nodes had
been placed between the write selects because those are still in a read ("Read nodes beside the read
selects on the drawn row"), but the written group's select falls as the next read starts. SEL0
coupled 2.05 fF to RD and 0.47 fF to RDB, SEL2 2.06 fF to DLB and 0.48 fF to DL, and ISO holds RD and
DL together. With only those two couplings set to their counterparts' values in the extracted
netlist, the group effect went away at tt (100.9 to 107.9 mV, against 86 to 123 mV). The mux channel
now runs the read selects, a VDD track, the read nodes and data lines, a VSS track and the write
selects, and every select couples alike to both sides of a bit within 3 aF.

At sf the reads still split 142.3 to 155.8 mV at code 1 against 150 mV (clean-clone CI run of commit
50c96b7). The split at SAE followed the wordline's fall, which came up to 50 ps later in some reads
than in others with no pattern in the groups written or read, and SAE fired 1605 to 1644 ps after the
edge. That was the simulator's largest time step of 100 ps, the macro bench's: at 50 ps the reads split
141.9 to 150.7 mV, at 25 ps 142.8 to 148.8 mV with SAE at 1584 to 1590 ps, and at 12.5 ps 142.5 to
148.6 mV (write-read bench at sf, diagnostic runs of the working tree). The write-read bench now runs
at 25 ps, and its reads split 99.5 to 104.7 mV at tt, ss and ff, 142.8 to 148.8 mV at sf, 94.4 to 97.2
mV at fs with code 2 and 135.7 to 141.8 mV at ff, 1.98 V and -40 C (clean-clone CI run of commit
228ce58). The macro, trim and back-to-back benches still run at 100 ps and were not rerun at a smaller
step.

Idle offset after the row was redrawn
-------------------------------------
With the mux channel redrawn, the offset sigma after an idle from VSS rose from 6.32 to 8.22 mV at sf
against 8 mV, and every VSS-start figure rose by 0.5 to 1.9 mV (offset bench, 30 samples, clean-clone
CI runs of commits bd85037 and 50c96b7). Magic numbers the devices anew when the geometry changes,
and the fixed seeds then give each device another draw of mismatch. The same 30 decks at sf on the
new extraction with its devices put back in the former order gave 6.29 mV, and on the former
extraction 6.32 mV, so the row moved with the draw. The offset_idle_vss row is open at sf.
