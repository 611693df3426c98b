Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corner. Each
finding is listed with the case that failed, its severity, the fix that was taken and the run that covers
it. Findings R1 to R9 come from the first review of the plan. S1 and S2 come from a second review, which
read the plan and the specification and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 28 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold the Rz gate stack (VGS6 plus a stacked diode with body effect) needs about 1.7 V with
       its PMOS source, so the source falls into triode, Rz grows several times and the phase margin
       drops near 40 deg.
     - phase margin at slow_cold
     - Mz and the stacked diode are nfet_01v8_lvt, the diode runs at a quarter of M6's density, and M6
       runs near gm/Id = 15, which lowers VGS6. The ac bench prints the PMOS source's headroom.
     - ac at slow_cold (pm_deg, vrz_headroom_mv)
   * - R2
     - In calibration o1 has a time constant near 1 us, so it carries a third of the previous saturated
       decision into the next one and a part needing code 20 or 21 ends several codes off.
     - offset and function
     - o1 is clamped to the replica's VGS6 (vg6r) in the first half of every calibration cycle, which
       clears the previous decision. See S1 for why the clamp opens before the decision.
     - offset rows; make calsweep (not built yet)
   * - R3
     - The smaller side of the trim span is 3% short of 15 mV at slow_cold with a 30 nA unit.
     - trim span margin
     - The unit is sized from the step (0.54 mV a code is 2 Iu/gm1) and the trim bench prints both sides.
     - trim at slow_cold (span_mv)
   * - R4
     - A unit mirrored from the bias alone gives a code of 0.50 mV at slow_cold and 0.61 mV at fast_hot,
       so one code of disagreement breaks the 0.6 mV model row at fast_hot.
     - model agreement
     - The trim reference sums a beta-multiplier current and a VGS/R current of opposite temperature slope.
     - trim (lsb_mv at every corner); model_agreement (not built yet)
   * - R5
     - With cal = 1 as the reset state the amplifier is a comparator while rst_n is held, so the raw
       offset cannot be read.
     - raw offset figure
     - The reset state is cal = 0 with code 32, and the search starts on the second edge after rst_n.
     - offset (offset_raw_mv); logic bench
   * - R6
     - Regular-Vt gates passing 0.9 V at 1.62 V are 24 to 150 kOhm, a pole of 10 to 50 MHz inside the
       follower loop and a noise source.
     - phase margin and noise at slow_cold
     - The input and vcm gates are lvt, and the ac and noise benches close the loop through them.
     - ac and noise at slow_cold
   * - R7
     - After power-down the 63 unit gates on vbn_trim recharge slowly, so a trimmed part carries its
       error past 2 us while a bench at code 32 hides it.
     - wake on trimmed parts
     - Small units with a reference at unit density. The wake bench runs at codes 16 and 48 and prints
       both.
     - wake at every corner
   * - R8
     - A last-bit residue near balance leaves out near the NAND threshold, and a bridge with a band
       between two thresholds hands the logic an unknown that it stores.
     - intermittent offset and function failures
     - cmp_n enters the logic through a bridge with one threshold at vccd/2. An unknown cmp_n keeps the
       bit under test, so the code is always defined.
     - logic bench (an unknown on cmp_n); offset
   * - R9
     - The pfet_01v8_lvt flicker coefficient gives about 120 nV/rtHz from a pair of 20 um2 devices.
     - stretch row only
     - Each pair side is 300 um2. The NMOS mirror now dominates, and its area is bounded by its pole.
     - noise (figure recorded as measured)
   * - S1
     - A continuous calibration load on o1 toward vg6r turns any difference between vg6r and M6's real
       VGS into input offset through the loaded first-stage gain (about 0.4 mV at slow_cold), and the
       kept-while-high rule leaves the residual between 0 and one step, costing another 0.29 mV.
     - offset budget
     - The o1 clamp is closed only while clk is high and opens at the falling edge, so o1 is free for the
       half cycle before each decision and the replica's error does not reach the trip point. One extra
       unit sink pulls o1 in calibration only, half a code, so the search ends on the nearest code.
     - offset rows; make calsweep (not built yet)
   * - S2
     - pd rising mid-search with clk stopped could leave cal high through sleep, with out mid-rail on the
       NAND and crowbar current from vccd. A 0.6 us pd pulse between two edges let an unsettled amplifier
       decide a bit. pd already high at rst_n release ran the search with the amplifier off.
     - function, sleep current
     - pd high forces cal low at once and holds an unfinished search in its start state, also at reset
       release. Only the release of pd is synchronised, and the search restarts from 100000 two edges
       after pd falls.
     - logic bench (all three sequences, clk stopped in the first)

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, tried on a fresh clone and run against cases that its
benches did not hold, all on the schematic. Findings R10 to R16 and their fixes follow. The runs named
are those of the current revision.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 28 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At fast_hot the o1 clamp held o1 at vg6r, 8.5 mV above the o1 that balances the amplifier, and
       released it half a cycle before each decision. o1 recovers with a time constant near 0.5 us, so
       the bit-1 decision was taken with cmp_n at 1.56 V and the search ended on code 29 with a 1 us
       clock and on code 30 with a 4 us clock. At slow_cold the search ended one code above the nearest.
     - offset margin, model agreement, a mid-level cmp_n at a sampling edge
     - The clamp is a preset of about 0.15 us after each rising edge (a delay line discharged by a
       sink from vbn in calibration only), so o1 has about 0.85 us before each decision. The replica runs at M6's current
       density (24 um of the 48 um vbp unit). The sampling gate trips with out at 0.69 to 0.91 V where
       the offset counts at 0.9 V, which puts the trip up to 0.17 of a code high at slow_cold, so the
       centring sink is 0.83 of a unit. The trip now lies within -0.08 to +0.14 of a code of the ideal
       half code at the three corners.
     - clocking (clock_independence, comparator_margin), make calsweep
   * - R11
     - The wake bench powered down for 10 us only, before vddsw and the Cc node had settled, so its
       figure at slow_cold was 25% optimistic.
     - wake figure
     - The wake bench starts from the operating point with pd high, which is the settled power-down
       state, and prints pd_drift_mv, the largest drift of the leakage-set nodes before release.
     - wake at every corner (1.105 us at slow_cold)
   * - R12
     - The follower at 0.4 V after calibration was 1.7 to 21 mV low at ff and fs at 70 C, because the
       pair's drains (a near VGS3, o1 near VGS6) left the pair too little source-drain voltage where the
       PMOS threshold is lowest. The ports table claimed 0 V to 0.9 V.
     - function at the foot of the step, input range
     - The mirror and M6 (and the replica) are nfet_01v8_lvt, which lowers o1 by about 80 mV, and the
       mirror is 5.3/2 um a side, so a sits about 25 mV below o1. The pair went to 33/2 um to win back
       the gain that the lvt devices lose. The README states the measured range.
     - range at every corner (input_range), make crossings (range and macro at sf and fs)
   * - R13
     - make corners failed on every run, because signoff sim judged the tt-only row idd_active at
       fast_hot, and it left offset, interrupt, logic and flow out.
     - main design target unusable
     - make corners judges every row at its own corners and runs the other bench and corner pairs
       through a copy of the configuration without rows. The tool behaviour is a 'tool:' row of
       signoff/pending.
     - make corners
   * - R14
     - make mc SEEDS=0 printed three nominal offsets that read like a mismatch result.
     - misleading result
     - make mc refuses any SEEDS that is not a whole number of 2 or more, before anything is built.
     - tests/test_targets.py
   * - R15
     - A non-UTF-8 input file ended measure.loop and measure.settle in a UnicodeDecodeError.
     - unclear error
     - read_table reports an undecodable file as a MeasureError with its name.
     - tests/test_wrdata.py
   * - R16
     - The README did not name JOBS, where each target leaves its results, that make typ rewrites
       doc/macro_tt.png, or where the verdict of make test stands. The tool check omitted Yosys,
       OpenROAD and FLOW_HOME. The macro plot showed neither rst_n, the code found nor the settled error.
     - usability
     - The README and make tools are mended, and the plot marks rst_n release, done with the code
       found, and zooms on the settled error.
     - reading the README on a fresh clone; make typ

Findings of the model
---------------------

The model (doc/model.rst) was fitted at 5 mismatch samples at each corner and compared with a
transistor calibration of the same seed. Its findings are listed here with their resolution.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 28 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At tt sample 4 the model ends one code above the transistors (0.48 mV apart). The decision where
       they part lies within 0.035 mV of the trip, against about 0.013 mV rms of comparator noise, and
       the model takes the preset's recovery with the comparator resting at its trip, while the
       transistors start each cycle from the rail of the previous decision. An earlier draw of the
       samples showed the same at two samples (0.47 and 0.51 mV).
     - up to 0.51 of the 0.6 mV agreement row
     - None. The row holds at every sample. Carrying the previous decision into the recovery is the
       next refinement of the model.
     - model bench (model_agreement)
   * - M2
     - The model's phase margin reads 2 to 5 deg below the transistors', because its two-node fit leaves
       out the poles of the input gates and of the pair's common source.
     - model figure only
     - None. The table of doc/model.rst shows both figures.
     - make model
   * - M3
     - The model took the trim unit's size from the bit-0 group, which the planted trim DAC fault leaves
       empty, so the model bench stopped on the faulted netlist.
     - model bench on a faulted DAC
     - The unit is read from the bit-5 group.
     - make model (planted fault section)
