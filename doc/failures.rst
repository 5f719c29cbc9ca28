Design failures
===============

Each entry is a failure met while the first cut of the macro was built, with its cause and the fix, or
the reason it is still open.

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
code 0 near 200 mV at tt (trim sweep, schematic), against 60 to 150 mV. Leading the replica
wordline from the access latch took it from 300 mV to 200 mV. It is open, listed in
``signoff/pending``.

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
250 to 380 ps. The mid-rail keeper that would fix both is not built yet, and the idle rows are open.

Periphery edges
---------------
With minimum devices, clock to Q was 200 to 225 ps and the wordline edges were 115 to 170 ps, limited
by the NAND3 ahead of the wordline inverter. The register's clock inverters and the NAND3 were
widened, giving 152 ps clock to Q and 90 ps wordline edges at tt.

Simulation cost
---------------
The draft macro took 33 minutes of CPU time for the 480 ns pattern with a largest step of 20 ps.
A largest step of 100 ps cut a 42 ns slice from 3.5 to 2.5 s per nanosecond, so the bench uses it.
