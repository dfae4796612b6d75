Design review
=============

The plan was read by reviewers who had only the specification, the plan and the locked
limits. Each finding below is a concrete case worked through the plan. The fixes are in the
circuits and logic as built, and the last column names the run that covers each case. Runs
named ``signoff`` are rows of ``signoff/phorvo.toml``. The first two reviews are stated as of the
first whole converter on transistors (schematic). The third, after that converter was measured,
is stated as of the strong-inversion DAC with ``dac_ref`` and the drawn array; its figures are
from the runs named in the README's results table.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - tt, 50 C, code 381, units 0.3/10 um with a 256-unit bank: the bit-7 trial is still
       3 to 9 LSB low at the decision edge, so the code reads 384.
     - Blocks temp_error, conversion_tt, model_agreement
     - Bank of 512 units, units 0.3/6 um, switch with a complementary GREF side sized for
       each bit's gate load, short cascodes and a decoupled cascode bias, so that the cascode
       gates do not kick the bias.
     - ``dac_step`` (row ``dac_settling``, every corner). Met at ss_cold (0.22 LSB) and
       ff_hot (0.04 LSB); 0.28 LSB at tt, where the full-scale current still drifts. Open.
   * - R2
     - tt, 0 C, code 320.7: trial 384 drives a class-A input to a rail, and the -0.7 LSB
       trial after it needs 0.7 to 6 us to pull the node back.
     - Blocks the same rows
     - Class-AB input that holds the sum node, output node preset while the clock is high
       (the clock now enters the top as ``CLK``), output low in power-down.
     - ``cmp_step`` (row ``comparator_decision``, every corner). Met at tt (6.7 ns) and
       ss_cold (220 ns); at ff_hot the DAC's off leakage (0.84 LSB) outweighs the half-LSB
       input. Open.
   * - R3
     - Codes 313.94, 337.01 and 451.83 read as 313, 337 and 451, which puts -20 C at
       -21.05 C.
     - Costs margin
     - Budget re-split; the code stays the ratio of scaled PTAT to full scale.
     - ``sweep`` (temp_error: -1.42 C at tt, -1.79 C at ss_cold, -3.80 C at ff_hot) and
       ``tests/test_measure.py`` (the quantised case).
   * - R4
     - A serial 14-temperature transient deck takes 20 to 75 minutes a corner.
     - Blocks CI
     - ``sweep`` is a command bench with one deck a temperature, four workers, each deck
       from the operating point.
     - Bench CPU times in the README.
   * - R5
     - PD rises 0.3 us before the bit-1 edge and DONE is set on a code from a dead
       comparator; DONE stays high across release.
     - Wrong codes in duty-cycled use
     - PD reaches the search through two flops and stops it synchronously; the analog
       blocks stay on until then (see S3). CODE keeps the last whole result, DONE falls on
       the synchronised release and rises with the new code.
     - ``wake`` (wake from sleep, row ``wake_from_sleep``): met at ss_cold (13.5 us), missed
       at tt and ff_hot. The sequencer's own bench is not built yet and is on the pending
       list.
   * - R6
     - ff_hot, PD high after code 451: long NMOS sinks at V_GS = 0 and the held code leak
       100 to 280 nA into the sum node.
     - Blocks powerdown_current
     - In power-down every G_k goes to VDDA whatever B holds, the bank link opens and GREF
       goes to VDDA, every sink is cut by a short NMOS or an off PMOS.
     - ``sleep`` with every bit high (powerdown_current). 323 nA at ff_hot: the source
       sinks and comparator followers still leak when hot. Open.
   * - R7
     - ff_hot: a 10 um PTAT pair has V_GS of 22 to 48 mV, so I_P rises 13 to 35% at 110 C.
     - Blocks temp_error at ff_hot
     - Pair at L = 0.5 um, start-up senses the PMOS side, injector switched off.
     - ``sweep`` at ff_hot (temp_error -3.80 C there, open); ``wake`` (ptat_startup,
       met: 0.5 to 0.8 us).
   * - R8
     - tt with M = 512: a CTAT core at V_BE / R_P alone carries 7.6 uA, total 46 uA.
     - Blocks active_current
     - CTAT core near 1 uA a branch with an output copy gain.
     - ``active`` (active_current), met: 28.6 uA at tt.
   * - R9
     - 511 off units at I_u/2000 each give 0.256 LSB before any junction leakage.
     - Costs margin
     - Off bits turn their cascodes off too, so every off unit is a stack of two off PMOS.
     - ``leak`` (dac_off_leakage, every corner). Met at tt and ss_cold; 0.84 LSB at ff_hot.
       Open.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - S1
     - The units at about 28 nA sit in moderate inversion, yet the specification puts the
       ratio devices in strong inversion. No row checks the inversion level.
     - Misses a requirement
     - Not fixed. Measured here, the 0.3/6 um unit at 28 nA has gm/Id of 15.6 /V at tt
       (inversion coefficient near 2). An inversion coefficient of 10 at the same current
       needs W/L near 1/120 (0.3/36 um), six times the gate load, which only a regulated
       class-AB GREF diode could settle in a bit.
     - ``leak`` (row ``dac_unit_inversion``, gm/Id at most 8 /V), missed and on the pending
       list.
   * - S2
     - The comparator needs a preset at each bit, yet no port carried the clock to it.
     - Blocks conversion at 1 MHz
     - ``CLK`` is a port of the top; the comparator presets while it is high and decides
       while it is low (50% duty). ``cmp_step`` drives the preset the same way.
     - ``cmp_step`` and every whole-converter run.
   * - S3
     - PD rising about 1 ns before the loading edge clears the search asynchronously while
       CODE loads, so CODE can hold a blend such as 511 or 256.
     - Wrong held code
     - PD stops the search only through two flops, so CODE always loads one whole result.
       The analog blocks sleep on ``sleep = pd & stopped`` and wake as soon as PD falls.
     - Logic change in ``rtl/seq.sv``; its self-checking bench is on the pending list.
   * - S4
     - VDDA at 1.32 V and VDDD at 1.08 V at 110 C: PD and B reach VDDA gates at 1.08 V and
       each such PMOS passes about 30 nA x W/L.
     - Blocks powerdown_current
     - VDDA and VDDD must be one supply, joined at the macro. Every bench ties them, and the
       README states the rule.
     - Condition of use; no split-supply case is run.

Third review: the DAC revision
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - D1
     - Trial 256 to 384 at tt puts about 20 pF on GREF; three times the bank's 0.11 mS gives
       tau = 93 ns and leaves no margin at 600 ns, and a 45 deg loop or ff_hot gives 0.5 to 6 LSB.
     - Blocks dac_settling, temp_error
     - ``dac_ref``, a regulated diode of the bank, W = 0.15 um units. Its first form integrated
       on DREF and left 17 to 22 LSB at 600 ns; the second holds DREF with a flipped follower
       and drives GREF with a class-AB pull-down, with no integrator.
     - ``dac_step`` (``dac_settling``) and ``stab`` (``gref_stability``), extracted array,
       0.15/22 um units, single ``signoff sim`` runs: 0.234, 0.451 and 0.071 LSB at 600 ns
       (tt, ss_cold, ff_hot), and 52.3, 52.9 and 50.9 deg. Open at ss_cold, where the bias
       nodes still drift after release; on the pending list.
   * - D2
     - Trial 0 to 256 at tt: about 10 uA of the sinks' current must come out of DREF, which holds
       0.3 pF, so DREF falls and the sinks leave saturation.
     - Blocks dac_settling, moves the numerator
     - The second ``dac_ref`` sources the bank's shortfall into DREF through a wide PMOS driven
       by its follower.
     - ``dac_step`` prints DREF's lowest level and the numerator in every trial. On the schematic
       array DREF stays at or above 0.44 V at tt and 0.51 V at ff_hot, but dips to 0.24 V for
       about 15 ns at ss_cold in the 0 to 256 trial, which still settles. Open.
   * - D3
     - An 18 um channel has a transit time near 165 ns, which the quasi-static models hide.
     - Hides about 30 deg and half the settling time
     - Every unit is two series segments of L/2, written and drawn so.
     - ``stab`` and ``dac_step`` were run once at ff_hot on four-segment units outside CI:
       68.9 and 60.6 deg against 68.0 and 60.0 deg on two segments, and the 600 ns errors within
       0.5 LSB of each other (schematic). Closed.
   * - D4
     - 323 nA at ff_hot, of which the array is at most 45 nA; the other paths stay three times
       over the limit.
     - Blocks powerdown_current
     - ``sleep`` feeds every block from its own supply branch and prints each; each path over
       5 nA in the sources and the comparator got its own fix.
     - ``sleep`` (``powerdown_current``, ff_hot, single ``signoff sim`` run): 82.0 nA, with
       ``dac_ref`` at 11.3 nA (from 76), the array and switch 27.3, the comparator 23.9, the
       PTAT 12.0 and the CTAT 7.6 nA. Met; the CI run is to confirm it.
   * - C1
     - ``wake`` read clock-edge displacement spikes through the CTAT's load as its current, so
       every corner gave 12.0 us.
     - False start-up figure
     - Each lone source in ``wake`` has its own supply branch, with no clock on it.
     - ``wake`` (``ptat_startup``, ``ctat_startup``), after the cold start and after each of
       three sleeps: 0.50 and 1.71 us at ff_hot; the ss_cold run is void (C4).
   * - C2
     - ff_hot: I_P bends 2.5% off a line with M1 near an inversion coefficient of 0.5, which
       alone gives -2.66 C after the fit.
     - Blocks temp_error at ff_hot
     - Pair of 1.6/0.2 um units with M1 at an inversion coefficient of 0.02 to 0.04 and a
       tracking cascode bias.
     - ``ptat_check`` prints ``m1_ic`` and ``lin_err_max_pct`` (at most 0.26% at every corner
       and crossing). The ideal-DAC code error from the block currents is within 0.66 C.
       ``temp_error`` is still missed, because of the DAC step (D1).
   * - C3
     - ff_hot, code 189 against 486 after a 4 us sleep: the sources did not restart.
     - Wrong code after wake
     - Injectors cut to about 1 uA so that their release is a small step, the PTAT's output
       reference at I_P, and a faster CTAT kick pull-up. Both sources re-arm as PD falls.
     - ``ptat_check`` and ``ctat_check`` restart after sleeps of 1, 4 and 50 us at every corner
       and crossing (0.5 to 1.6 us). In ``wake`` at ff_hot the later wrong codes after a
       50 us sleep came from a hold race: the preset lifted CMP 0.1 ns after the sampling edge.
       The comparator now delays the start of its preset by a few ns, and ``wake``
       (``wake_from_sleep``) gives 13.3 us after every sleep at tt and ff_hot (single runs).
   * - C4
     - ``ptat_check`` at ff, 1.08 V stopped at the start-up NOR; ``sleep`` at ss, 1.32 V stopped
       in the CTAT; ``stab`` at ss_cold was void from the transient fallback; a mismatch sample
       did not finish.
     - Rows not measured
     - The PTAT's injectors (C3). ``stab`` and ``cmp_loop`` take every node from a settled
       transient as a nodeset; the mismatch decks refuse an operating point found only by the
       fallback and skip gmin stepping.
     - ``stab``, ``cmp_loop`` and ``mismatch`` at every corner; the crossings in
       ``doc/crossings.md`` (block benches). ``sleep`` at ss, 1.32 V still stops (``timestep too
       small`` with only picoamperes flowing), and ``wake`` at ss_cold, past its start with a
       later supply ramp and ``rshunt``, stops at 16.19 us in the converter's CTAT bipolar.
       ``mismatch`` starts each sample from its own settled transient: 27 of 30 samples gave a
       figure in a run cut short, and sample 3's trip deck at -20 C still finds no Newton
       point. Open.
   * - C5
     - ff and 110 C: the 0.3/6 um unit sits 0.31 V above zero V_SG, so 511 off units pass
       0.80 to 1.02 LSB.
     - Blocks dac_off_leakage
     - Strong-inversion unit, now 0.15/22 um (two 11 um segments).
     - ``leak`` (``dac_off_leakage``) and ``array_leak`` (drawn array alone, extracted). The
       array alone meets its row at ff_hot (0.210 LSB with the 0.15/22 um unit). The whole DAC read 0.34 LSB there
       until the switch's off cascodes got their own wells on their sources; it now reads
       0.073 LSB. Closed.
   * - C6
     - ``ptat_check`` divided IN/IFS by 1.5 (K = 12) while the cell has K = 11.
     - A figure that can't show a fault
     - The ratio is compared with 11/8.
     - ``ptat_check`` (``ratio_err_max_pct``: 1.0 to 3.4%, worst with IN at 0.4 V). Closed.

Fourth review: the drawn array simulated merged
-----------------------------------------------

F1 to F6 were found in the plan to simulate the drawn array with its parallel devices merged.
M1 and M5 were found in the landed design, from its clean-clone CI run and its README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - F1
     - ``rfmode=1`` on a 0.15/22 um unit selects the kit's RF card, whose charge model is
       0.48 um wider: 235 fF of gate against 52 fF, so GREF's heaviest load goes from about
       25 to 110 pF and ``dac_settling`` would read about 25 LSB at ff_hot.
     - Blocks dac_settling, temp_error
     - The quasi-static card is kept with two segments a unit, and the inner nodes of each bit
       are joined instead, so that the parallel devices merge exactly. No deck sets ``rfmode``.
     - ``make equivalence`` (``doc/array_equivalence.md``) and ``stab`` and ``dac_step`` at every
       corner. Closed.
   * - F2
     - A merged bank with m = 512 and the sum of its 512 junction areas counts each area 512
       times: about 31 pF on DREF where the layout has about 67 fF.
     - Hides DREF's dip, moves GREF's loop pole
     - ``layout/merge.py`` gives each merged device the mean junction area and perimeter of
       its members, and refuses a netlist whose per-net sums differ from Magic's.
     - The script's printed sums per net on every ``make merged``, and
       ``tests/test_merge.py`` on a known four-unit netlist. Closed.
   * - F3
     - Once the whole IP names the merged netlist, ``mismatch`` would read it too, so bit 7's
       128 units would share one 2.7% width draw: 10.4 LSB at 3 sigma at the 384 step.
     - Blocks mismatch_error
     - ``benches/mismatch.py`` swaps the schematic array (one instance a segment) into every
       deck and prints the number of array devices it simulated.
     - ``mismatch`` printed ``array_devices = 2048`` in every sample of the CI run of de784d2;
       ``tests/test_mismatch.py``. Closed.
   * - F4
     - One device a unit in place of two segments averages one width draw, not two: unit sigma
       2.13% becomes 2.86%.
     - Moves mismatch_error
     - Two 0.15/11 um segments a unit are kept in the schematic and the layout.
     - ``mismatch`` at tt, 30 samples, on the schematic array. The row itself is open for other
       causes (``signoff/pending``).
   * - F5
     - 150 core-minutes of CI would take at least 75 minutes on a 2-core machine.
     - Blocks landing on a small machine
     - The whole-IP benches simulate the merged array, and each bench's CPU time is recorded.
     - The README's bench table, from the clean-clone CI run of de784d2: 91 CPU-minutes and
       16 minutes on 8 cores, faults included. Closed.
   * - F6
     - LVS compares sizes within 1% after merging, so one bit-7 unit on bit 8's rails (257
       against 256) passes it and puts a 1 LSB step at 384.
     - Blocks temp_error, monotonic
     - A row of the drawn array alone, ``array_bit_ratio``, reads each bit's current against
       2^k bank units at tt (limit 0.1%).
     - ``signoff/dac_array.toml``: the row, and the planted fault
       ``tests/faults/dac_array_bit7_on_bit8.patch``, which LVS passes and the row catches
       (-0.78% on bit 7). Closed.
   * - M1
     - A whole-converter deck on the 2600-device extracted array took 207 CPU-s idle and about
       550 CPU-s loaded. CI ran about 350 core-minutes, so the model's planted fault was left
       out.
     - Blocks landing
     - Revision 3 (one inner node a bit, merged extraction). A conversion deck now takes about
       35 CPU-s, and the model fault is a ``[[fault]]`` of ``model_agreement``.
     - The CI run of de784d2: 91 CPU-minutes in all, a conversion deck about 37 CPU-s, and the
       model fault caught (-118 LSB). Closed.
   * - M5
     - The README's results mixed a CI run that failed with single runs and a model figure put
       together from two runs, and its Use and Files sections repeated themselves.
     - Misleads a reader
     - Every figure in the results table comes from the CI run of the landed commit, with its
       corner and its source, and Use and Files say each thing once.
     - The README's results table, read against the report of the CI run of de784d2. Closed.

Fifth review: round 3 of the landed design
------------------------------------------

M2 to M4 and M6 to M8 were measured on the landed design of the merged array, from its
clean-clone CI run, from runs outside CI and from its netlists and decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - M2
     - ``wake`` stopped with "timestep too small" in the CTAT's npn13G2 (121.35 us at tt, and
       43.08 us at ss_cold in the CI run of de784d2), so four wake rows were void there.
     - Blocks wake_time, wake_from_sleep, ptat_startup, ctat_startup
     - The state of the bipolar at the stops was read, and single changes to the cell and the
       model card were run (design notes, CTAT section): the stops follow the kit's VBIC card,
       not a node or bias region of the cell, and came at clock edges or while the comparator
       decided. ``wake`` now steps at most 20 ns, as the conversion decks do.
     - ``wake`` at every corner in the CI run of 8a65fa9, no void run: 13.80 us to the first
       code and 13.30 us after each sleep at tt, ss_cold and ff_hot. Closed.
   * - M3
     - Zero-volt probes sat inside ``ptat``, ``ctat``, ``dac_ref`` and ``comparator``; at
       -20 C ``sleep`` stopped on the comparator's probe, and LVS of a drawn cell refuses an
       ideal source.
     - Blocks sleep at the cold crossings, and any layout of those cells
     - The cells join the nodes. ``stab`` and ``cmp_loop`` put each probe into their own copy
       of the netlist (``decks.with_probe``, which moves named device pins onto the probe and
       refuses a pin that is not where it expects).
     - ``tests/test_decks.py``, ``stab`` and ``cmp_loop`` at every corner in the CI run of
       8a65fa9, and ``sleep`` at all five crossings in ``doc/crossings.md``. Closed.
   * - M4
     - dac_settling read 0.312 LSB at ss_cold, because vb in ``dac_ref`` and VCP in the switch
       still drift 7 to 9 us after release.
     - Blocks dac_settling
     - An RC-timed wake-up boost of both nodes met the row at every corner (0.223, 0.147 and
       0.060 LSB), but it ended in the middle of the trials at ss and stalled the converter
       decks, so it was taken out. A boost ended by the sequencer's wait needs a port into
       ``dac_ref`` and was not tried.
     - ``dac_step`` at every corner: 0.271, 0.412 and 0.058 LSB (tt, ss_cold, ff_hot) in the CI
       run of 8a65fa9. Open, in ``signoff/pending`` with its three attempts.
   * - M6
     - The model's records moved the code 2 LSB between 1.2 V and either end of the supply;
       I_P rose 5.3% a volt and I_C fell 4.3% a volt.
     - Moves temp_error over the supply range
     - The CTAT's diode and resistor feed got self-biased cascodes, and its NMOS cascodes
       match, so I_C follows the supply 7 times less (-0.63%/V at tt, 27 C). A regulated M2
       cascode cut the PTAT's share 11 times but slowed the DAC trials and was taken out.
     - ``make crossings``: ``sweep`` at fast 1.08 V, slow 1.32 V and both passives' corners,
       and the code at 27 C on 1.08, 1.2 and 1.32 V against the model's
       (``doc/crossings.md``, on d9342d5): temp_error +1.37 C at slow 1.32 V and -1.00 C at
       fast 1.08 V, but +2.73 C at slow, best-case passives; the 27 C code reads 380, 378 and
       375, and the model's supply terms have the wrong sign. Open, in ``signoff/pending``.
   * - M7
     - GREF's loop keeps 49 to 55 deg against the 65 deg that revision 2 asked by design.
     - Margin only (the locked row holds 45 deg)
     - A wider level shift gained under 1 deg. 65 deg needs a crossing near 1.3 MHz, which
       doubles GREF's recovery, and tt settling has no room for it. The reason is in the design
       notes.
     - ``stab`` at every corner: 53.1, 53.6 and 51.9 deg in the CI run of 8a65fa9. Left at its
       margin, reason recorded.
   * - M8
     - The sequencer's ``sleep`` stayed low until the first clock edge, because its flops reset
       on an edge in simulation, so the blocks woke on a half-up supply.
     - Wakes the analog side during power-up
     - ``sleep`` follows ``~rst_n`` and the reset synchroniser as well as PD.
     - The ``seq`` bench checks ``sleep`` at power-up before any edge and just after every
       reset (the old logic gives 83 failures; 0 in the CI run of 8a65fa9), and ``wake`` ramps
       its supply from zero. Closed.
   * - M9
     - Back-to-back conversions at ss read 1 to 2 LSB off the first (+3.3 C).
     - temp_error, wake_time
     - Comparator input loop settles within the preset.
     - ``sweep`` repeated codes, ``wake`` at 1.32 V, ``dac_step`` 480 to 464; CI run of
       0daa464. Closed.
