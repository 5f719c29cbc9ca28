Design review
=============

The architecture was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner with real loads (R1 to R9, S1 and S2). The first cut of the whole macro was then
measured on its own netlists, and the faults those runs showed are T1 to T6. The plan revised after
them was reviewed once more by reading and arithmetic (U1 to U5). Each finding below names the case
that failed, its severity, the change that answers it, and the test or run that covers it. A pending
key (no colon) names work in ``signoff/pending`` that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A minimum-size cell reads about 100 uA, or 3 mV/ps on a 35 fF bitline. The detector, tap mux
       and SAE buffers that every code shares then put more than 150 mV on the bitline at code 0,
       and an inverter-pair tap adds about 300 mV per step. The read bitline also carries the mux,
       data line and amplifier input, which the replica did not.
     - The split is budgeted as s_replica + slew x t_shared + code x step. The cell is weak (long
       access and pull-up channels, about 0.25 mV/ps at tt), each tap stage discharges through two
       replica cell stacks, and the replica bitline carries a dummy copy of the read load.
       Targets: split at code 0 of 30 to 70 mV, step of 20 to 35 mV.
     - ``make trim-sweep`` and the ``trim`` bench (split for each code), and the split row of the
       macro bench, met at code 1 at every corner.
   * - R2
     - serious
     - The kit's sf section makes the NMOS fast and the PMOS slow, and fs the reverse. A corner set
       that put the hard write at sf and had no hot slow-NMOS corner missed both worst cases.
     - fs at 1.62 V and 125 C carries the weakest cell, hardest write and slowest access; sf at
       1.98 V and -40 C the strongest cell and largest split.
     - Every locked row at the five corners.
   * - R3
     - serious
     - At ss, -40 C and 1.62 V the transmission gate between the latch outputs must settle at
       0.81 V, where both halves are near or below threshold. The residual difference is the same
       in every mismatch sample, so an offset sigma cannot show it.
     - An NMOS half sized from the ss, -40 C threshold at a source bias of VDD/2, with its
       capacitance counted in C_L; on the drawn row it is a low-threshold device, since a standard
       one left 36 mV at ss against the latch and the outputs' wire. The offset bench prints the
       residual after an opposite decision and the shortest reset.
     - The project's residual row (10 mV, every corner, 30 samples), and its nominal-device row (5
       mV, every corner), which the planted fault that removes the NMOS half must fail.
   * - R4
     - serious
     - With transparent input latches, a new address reaches the open row at 250 MHz at ss, and the
       margin is about zero at fs and 200 MHz.
     - Positive-edge input registers, so a new address reaches the decoders only after the access
       has ended.
     - The macro bench at 200 MHz and its 250 MHz stretch row, with reads that change row every
       cycle.
   * - R5
     - serious
     - With bit b of word w in column 4b + w[1:0], a physical checkerboard makes every word 0000 or
       1111, and Q holds between reads, so lost reads could pass unseen.
     - Reads are ordered so that the expected word alternates and the row changes every cycle. A
       read without a QLAT pulse counts four bit errors.
     - The macro bench.
   * - R6
     - moderate
     - When SAE ended the access, precharge returned while the static mux still joined the data
       lines to the bitlines, and equalized the split under a deciding amplifier.
     - The read mux opens with SAE, and the QLAT pulse that closes the output latches ends the
       access. Precharge returns only after the replica wordline has fallen.
     - The macro bench prints the margin from QLAT falling to PREB falling for each read, held at
       zero or more by a row of the project's own.
   * - R7
     - moderate
     - With only the latch tail clocked, the cross-coupled PMOS lift both outputs toward
       VDD - abs(Vtp) between decisions and creep higher over long idles, so the first delay term
       measured from VDD/2 is wrong and depends on the idle time.
     - A clocked header on the latch PMOS pair, off while SAE is low. The first delay term starts
       from the measured rest level.
     - The first-delay-term test at tt and ff after 4 ns and 320 ns resets, and the macro bench's
       output levels at each rising SAE, held by the rest_error row.
   * - R8
     - serious
     - About 2,400 kit MOSFETs with their internal nodes make a 480 ns run of the whole macro cost
       25 to 95 minutes on one thread.
     - The draft macro was timed first and the bench's time-out set from it. The bench gives an
       explicit largest step and saves only the nets it reads.
     - The CPU times recorded in the README.
   * - R9
     - moderate
     - A trimmed split whose floor was 62 mV against the 60 mV limit, picked on a model held only to
       15 percent of access time, fails with one femtofarad more on the read load.
     - Step of 20 to 35 mV and a trimmed split of 70 to 120 mV as design targets. The model bench
       prints its split beside the transistors'.
     - The split row; the model bench is pending (``model``).
   * - S1
     - serious
     - Second review. At a corner with split(0) = 30 mV and a step of 20 mV, the model fails code 0
       and keeps code 2, but on silicon the amplifier resolves 30 mV, the search keeps code 1, and
       the part runs at 50 mV, below the 60 mV floor.
     - The budget follows U1. Split(1) lies inside 60 to 150 mV at every corner and a tracked step is
       35 to 50 mV, so one step past the model's first pass still lies inside the limit. The search
       keeps the first passing code plus one.
     - The trim bench at every corner, whose split(1) is bounded at 60 to 150 mV by the project's
       split_code1 row and whose smallest and largest step it prints. The trim search is pending
       (``trim_search``).
   * - S2
     - serious
     - Second review. After a long idle the floating latch outputs leak to a rail. From VDD the first
       delay term is far longer than budgeted; from 0 V the PMOS pair conducts as SAE rises and its
       own mismatch can decide.
     - The amplifier is benched with both outputs started at VDD and at VSS, at every corner, and
       held to the offset and delay limits.
     - The offset bench's four idle-start rows at every corner with 30 samples.
   * - T1
     - serious
     - First cut, measured. The detector fired with the real wordline, before the bitline moved, so
       the whole split came from the tap mux and the SAE driver, which scale with the corner 1.45
       times while the slew scales 4.5 times. Split(0) ran from 75 to 242 mV.
     - The replica bitline is discharged by replica cells from a wordline that rises no earlier than
       the real one, the code selects a tap of a delay chain after its detector, and the selected
       tap ends the wordline.
     - The trim bench at every corner (all eight codes, bitline and data-line split, steps and the
       untracked share), the split row of the macro bench and the split_code1 row.
   * - T2
     - serious
     - First cut, measured. A read cost 7.75 pJ and a write 6.43 pJ at tt, and the wordline stayed
       high past SAE, so twelve unselected bitlines fell about 1.5 V in every read.
     - Loads shrunk block by block against the energy budget, no wordline copy, and the wordline
       ended by the trim tap.
     - ``make energy CORNER=tt`` (the block table in the README) and the energy row at tt.
   * - T3
     - serious
     - First cut, measured. The latch outputs rested at 1.05 to 1.75 V at the rising SAE and drifted
       over a clock stop, and from 0 V the latch did not resolve.
     - A poly-resistor divider shared by the row, passed to the outputs while SAE is low, holds them
       near VDD/2 between decisions.
     - The offset bench's four idle-start rows at every corner, the macro bench's rest level at each rising
       SAE (the rest_error row at 200 MHz and the stretch run at 250 MHz), and the divider's noise
       test.
   * - T4
     - moderate
     - First cut, measured. The rising wordline lifted the floating bitlines to 2.04 V at tt through
       the 2 um access gates.
     - The access device is 1.2 um long, chosen from the wordline's charge, the kick and the slew.
     - The macro bench's kick figure (the highest bitline level above VDD in each read).
   * - T5
     - moderate
     - First cut, measured. The macro bench's initial condition named a node inside control that
       does not exist, so only the complement of the access latch was set.
     - The initial condition names the top-level node, and a bench fails on any warning of an
       initial condition on a non-existent node.
     - The macro bench's log check, with its unit test.
   * - T6
     - moderate
     - First cut, measured. Each whole-macro run holds about 2.2 GB, and parallel corner runs were
       killed for memory.
     - Peak memory is recorded beside CPU time for every long run, and the device count is kept lean.
     - The cost table in the README, from the macro and trim benches' own memory records.
   * - U1
     - serious
     - Revised plan, by arithmetic. With split(0) held to 45 to 70 mV, no tracking could meet both sf
       and fs with a two-gate tail.
     - The budget is set on what the search needs: split(1) inside 60 to 150 mV, a tracked step of
       35 to 50 mV, a spread of split(0) of at most 70 mV, and an untracked share at sf at most 50 mV
       above fs. The cell was refixed from the write at fs first.
     - The trim bench at every corner, the split_code1 row, and the snm bench with the write at fs
       in the macro bench.
   * - U2
     - serious
     - Revised plan, by arithmetic. The first cut's loads alone exceeded their budget lines.
     - The loads shrink (leaner amplifier, smaller precharge, scaled replica, no wordline copy).
     - ``make energy CORNER=tt`` and the energy row at tt.
   * - U3
     - serious
     - Revised plan, by arithmetic. The rest error builds within one cycle, so it is switching
       charge, not leakage.
     - The header and the latch tail are off before the transmission gate equalizes, and the keeper
       only holds the level.
     - The macro bench's rest level at 200 MHz (the rest_error row) and at 250 MHz
       (``make stretch``), taken where SAE passes VDD/10, before the latch tail conducts, and the
       sense_rest bench.
   * - U4
     - moderate
     - Revised plan, by reading. A rest level near V_on could make the first delay term meaningless.
     - The sign of V_rest - V_on is checked at every corner, and the first-delay-term function
       refuses a rest level at or below V_on.
     - The amplifier's sizing step, which prints V_rest - V_on at every corner and stops where it is
       not positive, the first-delay-term tests at tt and ff, and the test of the function's
       refusal.
   * - U5
     - serious
     - Revised plan, by reading. The data line trailed the bitline by 85 mV at a 100 mV split at sf.
     - The tap ends the wordline, and the data lines settle onto the frozen bitlines before SAE
       fires. The column mux's isolation is held on through the decision, so the amplifier's
       kickback is shared with the bitlines, because an isolation switched off ahead of the tail
       left the kickback on the data lines alone and lowered their split.
     - The data-line split printed by the macro and trim benches, and the dl_ratio row (at least 0.9
       of the bitline split at every corner).

The drawn row, measured
-----------------------
Put into the macro's configuration, the extracted sense row showed four more faults, and its read path
carries 25 fF more wire than the read load was sized against, which the smaller mim answers. Each is
in ``doc/failures.rst`` with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - Extracted row at ss: the outputs stayed 36 mV apart after the shortest reset, and the trial
       after it did not decide.
     - Low-threshold gate and keeper NMOS.
     - The residual row at every corner (30 samples, extracted row), and the nominal residual row,
       which the planted fault that removes the gate's NMOS half fails.
   * - D2
     - serious
     - Extracted row: the first decision after an idle took 368 ps at tt, and more than 1.2 ns at
       ss, with about 12 fF of wire on each output and SAE rising in 600 ps at ss.
     - A wider latch, the header gate's wire cut by moving the hold reset to SAEB, LEN from the
       header gate, and SAE and its predriver twice as wide.
     - The offset bench's four idle-start rows at every corner (30 samples, extracted row).
   * - D3
     - serious
     - Extracted row: a change from column 0 to 1 started the new column's bitlines 20 mV apart,
       because RD and RDB lay beside different read selects.
     - The read nodes lie between the write selects, which are still in a read.
     - The split row of the macro bench, whose reads change column, and the trim bench, which
       changes column on every read.
   * - D4
     - serious
     - Extracted row: the read load's plates, floating through the writes, drifted 50 to 200 mV above
       VDD on PREB's kicks, and the first read after the writes started a bit 40 mV apart.
     - A pmos on PREB returns each plate to VDD in every precharge; PREB's track lies behind the
       still ISO track.
     - The split row of the macro bench, whose first read follows 64 writes.

The macro at the code the search keeps, and CI cost
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - ss, 1.62 V, 125 C, code 2: the access reset stage by stage, and every second back-to-back
       read failed.
     - All delay stages reset together; ACTB ends SAE.
     - The back_to_back rows, every corner and ss_hot.
   * - M2
     - serious
     - CI spent about 26,000 s of ngspice CPU, most of it in the sense-idle and offset decks and in a
       fault that reran 30 samples at every corner (W5 of the revised review).
     - One amplifier deck a sample, the fault on the nominal residual row, and whole-macro runs from
       power-up with no operating point.
     - The README's cost table from the clean-clone CI run of bd85037: 12,202 s, still over the
       10,000 s budget and listed as ci_time in ``signoff/pending``.
   * - M3
     - minor
     - Reads right after a write to column group 0 or 2 split up to 22 mV off, 163 mV at ff, 1.98 V,
       -40 C (V6).
     - Read nodes and data lines between supply tracks, apart from the selects.
     - The write_read rows, CI run of 228ce58.
   * - M4
     - serious
     - README called CE registered (V5, W4), gave no input timing, and gave code 1's split and the
       trim code without conditions.
     - CE's pulse window, falling-edge inputs, each split's reads and the trim condition stated.
     - Documents; the CE latch is pending.
