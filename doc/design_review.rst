Design review
=============

Two readings of the plan and the specification found the cases below
before any block was built, without simulation. The detector's AVC and
bias then changed from the plan, and a third reading covered the changed
design. Two later readings covered the landed AVC and the plan of the
views, the circuit split and the CI budget. Each finding has a failing case, a severity, the fix, and the test
or run that covers it. A row whose test is not built yet says so and has an
``unbuilt:review`` row in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A native OTA input pair holds the charging pfet off near resonance,
       a tracking error of hundreds of millivolts.
     - blocks sign-off
     - nfet_01v8_lvt input pair, with the OTA budget checked at ss_cold and
       fs_hot
     - The tool checks the OTA's ceiling and the stack's overdrive at all
       fifteen corners (tests/test_peak.py holds a case just past each),
       and tracking_error holds at fifteen corners on the extracted
       netlist, 4.54 mV at worst (ss_cold), in the sign-off run at commit
       1e2b07c.
   * - R2
     - M1 four times wider raises equation 4, so conversion_gain passes
       while the output collapses.
     - blocks sign-off
     - The avc_headroom row holds the output at 200 mV above 0.6 V.
     - The fault m1_four_times_wider in signoff/detector.toml must fail
       spec:avc_headroom. In a schematic run of the first cut (RL of 57.4 um)
       its conversion gain rose to
       36 to 45 mV/dB and avc_min_v fell below 0.15 V at all fifteen
       corners. tests/test_prediction.py predicts the faulty copy from its
       netlist: avc_min_v below 0.6 V and the gain more than 1.5 times the
       sized design's at tt_room (0.066 V and 44.7 mV/dB).
   * - R3
     - The 1/2 that the planted patch drops is not on the prediction path.
     - degrades a check
     - The tool predicts the small-amplitude drop with <cos^2> from the
       sympy derivation.
     - The fault drop_half_average in signoff/detector.toml runs
       ``quill-sizer check detector --corner tt_room`` on a copy whose
       <cos^2> is 1, and the check must print that drop_20m_mv is outside
       its 25 percent. tests/test_avc.py compares the small-amplitude drop
       with a hand calculation for an ideal square law.
   * - R4
     - A bench that starts from an operating point cannot see a reference
       that fails to start.
     - blocks sign-off
     - The amplitude bench ramps the supply from 0 V with uic.
     - The fault startup_removed must fail spec:conversion_gain. In a
       schematic run of the first cut the reference stayed off at seven
       of the fifteen corners. studies/crossings.py with the supply
       ramped over 1 ms (``--ramp 1m``, schematic, commit 1fb586b) reads
       the reference current at idle. It started at all eight crossings
       and at ss_cold and sf_cold (39.95 nA and 46.22 nA).
   * - R5
     - The kit's ss and ff sections carry nominal passives, and a hash of
       the library file misses model changes.
     - blocks sign-off
     - The tool writes each corner's header from the locked corner and
       hashes every included file.
     - tests/test_corners.py checks 2300 ohm per square at ss_cold and
       1700 at ff_hot, and measures the ss to tt resistor ratio in
       ngspice. tests/test_tables.py rebuilds a table after one of its
       included model files changes, and hashes files that a model file
       includes in turn.
   * - R6
     - An AVC floor of 0.35 V makes ripple and settling impossible
       together with a triode load.
     - blocks sign-off
     - The output at 200 mV is budgeted at 0.7 V at tt. With the resistor
       load of the changed design the drain node stays resistive at any
       output level.
     - ripple_mv and avc_min_v of the amplitude bench at all corners. The
       tool predicts the settling time and the prediction check holds it
       within 15 percent of ngspice at tt_room, ss_cold and ff_hot.
   * - R7
     - CI does not fit in 60 minutes as first planned.
     - blocks sign-off
     - Fewer corners for the prediction check, a short amplitude bench,
       and a CI table with every step.
     - .ci/run prints each step's time. The CI table is kept in
       doc/ci.rst.
   * - R8
     - The supply budget was stated at tt and left out the replica.
     - degrades a margin
     - Every current budget is stated at ff_hot, with the replica a quarter
       of M1.
     - supply_current at all corners. The tool predicts the reference,
       start-up, replica and AVC branch currents, and the prediction check
       holds each within 10 percent of ngspice at tt_room, ss_cold and
       ff_hot.

Second review of the plan
-------------------------

These cases were found by reading the plan. S1 to S4 concern parts that
are not built yet, so each rule is written into the part's plan in
doc/detector.rst or doc/mux.rst and the case waits in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In a slow sweep the charging pfet runs below threshold, vopa settles
       near 1.0 V and ``peak`` never falls at resonance, while the peak
       bench reads only the hold node.
     - blocks the readout
     - Drive ``peak`` from a wider copy of the charging pfet against a
       small current sink, and make the peak bench fail unless ``peak``
       rises and then falls at the slowest sweep slope.
     - ``peak`` is taken from the OTA's first stage, which sets the
       stack's current, and the peak bench's peak_follows holds at fifteen
       corners in the sign-off run at commit 1e2b07c.
   * - S2
     - Hold drift of 50 mV/ms meets hold_droop but, over a 4.5 ms sweep,
       hides a resonance near 9 MHz or gives a false late edge.
     - blocks the readout
     - Budget the drift in both directions over the longest sweep, below
       the smallest resonance step in avc_out, and sweep with resonances
       near 1 MHz and 10 MHz.
     - The tool budgets the drift over 4.5 ms at 20 pA of leakage on Cs,
       and studies/hold_drift.py prints it at fs_hot and sf_hot. The sweep
       bench with two resonances comes with the readout
       (unbuilt:review/S2).
   * - S3
     - Releasing reset before the tone stores the idle level, which lies
       above every later level, so no edge marks the resonance.
     - blocks the readout
     - rst stays high until the channel is selected and the starting tone
       has settled, in the port table, the sweep bench and the datasheet.
     - The port table states the sequence, and the peak bench releases
       ``rst`` once the tone has settled. The sweep bench and the datasheet
       come later (unbuilt:review/S3).
   * - S4
     - A deselected native switch conducts when its pin swings below
       ground, which a DC-coupled sensor centred on 0 V does.
     - blocks the readout
     - Every pin is biased at half the supply by its source, and isolation
       is measured with 200 mV tones on the deselected pins.
     - Not built yet (unbuilt:review/S4).
   * - S5
     - The CI table already sums to 60 minutes before its reserve, and it
       counts three detector fault rows where four need simulation.
     - blocks CI
     - The CI table counts four detector faults, and the amplitude bench
       simulates in under 10 s after the model load.
     - doc/ci.rst, with the amplitude bench's measured time.

Review of the AVC change
------------------------

The AVC's resistor load, its second RC section and the bias's start-up
differ from the plan. A helper that saw only the specification, the plan,
doc/detector.rst and the netlist read the changed design.
The reviewer worked every case by hand and ran no simulation. We then ran
the case where a simulation could decide it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - C1
     - M1's mobility is not tracked by the reference, so by hand estimate
       the output at 200 mV falls to about 0.53 V at -40 C and the
       conversion gain to about 14 mV/dB at 85 C.
     - blocks sign-off
     - Wrong. The sign-off run at commit c55f3c4 on the extracted layout
       gives 0.641 V at worst (fs_cold, the lowest of 1, 2 and 10 MHz) and
       16.23 mV/dB at worst (ff_hot), margins of 7 and 8 percent.
     - The amplitude bench at all fifteen corners, on the schematic and
       after extraction.
   * - C2
     - The output follows vdd one to one, and the plan's crossings are the
       benign ones for a resistor load. The worst are high passives with
       a fast nfet at -40 C and low passives with a slow nfet at 85 C.
     - degrades a margin
     - Held. studies/crossings.py on the resized AVC (schematic, commit
       1fb586b) passes the plan's crossings at 1.14 V and 1.26 V, and ss,
       low passives, 85 C now holds at 15.04 mV/dB. One miss remains:
       0.531 V at ff, high passives, -40 C and 1.14 V. Mending it would
       take RL down by about 12 percent and the gain at ff_hot below its
       row, so it lies outside the specification's corners and is not
       mended.
     - Listed as unbuilt:study/crossings.
   * - C3
     - avc_out at 20 mV sits 44 mV to 55 mV below vdd at -40 C by hand,
       so the planned OTA cannot contain it with 50 mV to spare.
     - blocks the planned OTA budget
     - Held in substance. The sign-off run gives 62 mV below vdd at
       ss_cold. The rule is written into the planned peak detector.
     - The folded first stage's ceiling is 1.29 V at worst (ff_hot)
       against a highest AVC output of 1.144 V there in the tool's
       budgets, and tracking_error holds at ss_cold, 4.54 mV, in the
       sign-off run at commit 1e2b07c.
   * - C4
     - The text put the filter's three poles near 1.7 us. The ladder's
       time constants are 0.58 us, 1.37 us and 6.11 us, which settle to
       1 percent in about 30 us at tt_room and 46 us at ss_cold.
     - degrades a margin
     - Held. The text is corrected. The typical budget of 40 us holds, and
       the dwell at ss_cold is tight.
     - The tool's settling prediction and the readout's sweep bench, not
       built yet (unbuilt:review/R6).
   * - C5
     - With ``in`` at 0 V the gate bias needs about 87 us to power up at
       ss_cold.
     - degrades a margin
     - Wrong for the bench, whose tone rides on half the supply. Its idle
       segment lasts 90 us, and the output moves by less than 0.1 mV over
       the last 10 us of the next segment at ss_cold.
     - The amplitude bench.
   * - C6
     - The ripple scaling in the text ignored the resistors' temperature
       coefficient.
     - cosmetic
     - Held. The text now quotes the sign-off run: 1.16 mV at tt_room,
       2.15 mV at ff_hot and 2.79 mV at ff_cold.
     - ripple_mv at all corners.
   * - C7
     - The reference formula assumed the wide device's body at its source.
     - cosmetic
     - Held. The text and the hand calculation use Ut * ln 8 / Rref and
       state the operating point's 83 nA.
     - The hand check in doc/detector.rst.
   * - C8
     - The AVC's current at 200 mV peaks at ff_cold, not ff_hot.
     - cosmetic
     - Held. The text states both corners.
     - supply_current at all corners.
   * - C9
     - With a resistor load the 0.6 V floor no longer marks a physical
       limit.
     - cosmetic
     - Held. The text says the row guards against an oversized M1.
     - The fault m1_four_times_wider.
   * - C10
     - The lowest pfet resistance was said to be at fs and -40 C, where the
       reviewer's 0.42/20 um case puts it at fs and 85 C.
     - cosmetic
     - Wrong for the case in the text. Our DC sweep of a 0.42/4 um pfet
       at a 0.5 V drop gives 254 kohm at fs, -40 C and 272 kohm at fs,
       85 C. The text now names the device size.
     - The load study.

Second review of the landed AVC
-------------------------------

One reviewer read the requirements, the plan and the built AVC, and ran
operating points and schematic runs of a stand-in peak detector. The
locked specification and the plan changed with these findings, and the
project took over the changed lock at commit c55f3c4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The AVC's output at 200 mV spreads by 64 mV (one sigma) over
       mismatch, and no row saw it.
     - blocks sign-off
     - The locked rows conversion_gain_mismatch and avc_headroom_mismatch
       hold 40 samples at tt_room. The tool predicts sigma and sizes for
       it.
     - Both rows in ``signoff run``, with 17.97 mV/dB and 0.692 V at worst
       on the RC-extracted netlist at commit 1fb586b. ``quill-sizer check
       detector --samples`` compares the predicted sigma (1.095 mV/dB,
       29.1 mV) with the samples' (0.948 mV/dB, 25.1 mV) within 40
       percent, after every sign-off run in CI, and tests/test_check.py
       holds its cases. The study of 40 samples at fs_cold and ff_hot is
       in the design note's Mismatch section.
   * - M2
     - The output at 200 mV is lowest at 10 MHz, and avc_headroom read it
       at 2 MHz.
     - blocks sign-off
     - The amplitude bench adds the 200 mV tone at 10 MHz, avc_min_v is
       the lowest of 1, 2 and 10 MHz, and the 1 MHz to 10 MHz difference
       at 200 mV is our stretch row flatness_200m.
     - avc_headroom at all fifteen corners. At commit 1fb586b the output
       was lowest at 10 MHz at every corner, 0.647 V at worst (ss_cold).
       The bench's 19.1 ns step reads the 10 MHz output within 0.1 mV of
       a 2.5 ns step at four corners.
   * - F1
     - A single charging pfet leaks 252 pA into the hold at fs_hot.
     - blocks sign-off
     - Two charging pfets in series with their midpoint driven to the hold
       voltage, and ``peak`` taken from the stack's charging current.
     - The stack is built with its follower, and the tool holds the hold
       node's leakage at 20 pA at fs_hot and sf_hot. ``peak`` is taken from
       the OTA's first stage, not from the stack's current
       (unbuilt:review/F1). hold_droop, read from the held level, holds at
       fifteen corners, 7.81 mV at worst, and the opened capacitor fails
       it, in the sign-off run at commit 3cdeb6f.
   * - F2
     - The OTA's headroom is worst at sf_cold, not ss_cold.
     - blocks sign-off
     - The tool checks both OTA budgets at all fifteen corners from the
       tables, and simulates sf_cold and ss_cold.
     - The tool checks both budgets at all fifteen corners, and
       tracking_error holds at sf_cold (1.81 mV) and ss_cold (4.54 mV) in
       the sign-off run at commit 1e2b07c.
   * - F3
     - Growing M1 and its replica alone cuts the spread only to 30 mV and
       divides the tone on Cc.
     - degrades a margin
     - M1, the replica, the reference pair and the mirror are sized
       together, with Cc and RL.
     - The tool's mismatch stage weighs the reference pair, the mirror
       and the replica by the margin they promise per um2 of gate, after
       M1 is screened at the corners, and completes Cc, the filter and RL
       after each move. It doubled the replica and the mirror's output.
       conversion_gain, avc_headroom and their mismatch rows after RC
       extraction at commit 1fb586b, at worst 16.10 mV/dB, 0.647 V,
       17.97 mV/dB and 0.692 V.
   * - F4
     - The offset budget counted only the input pair, where the pfet
       mirror dominates.
     - blocks sign-off
     - The budget sums the pair, the mirror and any level shift, and the
       stability check includes the mirror's pole.
     - The tool's offset sums the pair, the sources and the fold mirror,
       3.45 mV against 2.72 mV for the signed errors of the sign-off's 40
       samples at commit 3cdeb6f. The loop's
       stability check is not built (unbuilt:review/F4, finding P3).
   * - F5
     - A literal 1 ms ramp at the slowest slope pushes CI past 60 minutes.
     - blocks CI
     - The peak bench holds about 350 us of tone with a short segment at
       the slowest slope, and the full ramp runs as a study.
     - benches/peak.sp holds 610 us with a 50 us segment at the slowest
       slope, and studies/peak_ramp.py runs the full 1 ms ramp outside
       CI.

Third review of the plan
------------------------

One reviewer read the requirements and the revised plan of the peak
detector, the views, the Verilog-A model, the datasheet and the CI budget,
and worked each case by hand without simulation. The plan was changed for
each finding. None of the parts is built yet, so each finding names the
issue that builds it and keeps an ``unbuilt:review`` row until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A common-source second stage leaves the OTA's nfet pair in triode
       near 1.18 V in, so the input range ends near 0.84 V at sf_cold and
       0.95 V at ss_cold.
     - blocks sign-off
     - The pair's drains sit one pfet saturation voltage below vdd, as in
       a folded cascode with pfet current sources, and the tool checks the
       ceiling at all fifteen corners against the AVC's highest output
       plus 50 mV.
     - The first stage is a folded cascode with pfet sources, the tool
       checks its ceiling at fifteen corners with a case just past it in
       tests/test_peak.py, and tracking_error holds at sf_cold and ss_cold
       in the sign-off run at commit 1e2b07c.
   * - T2
     - With the peak detector, the views, the mux and the readout sweep,
       CI comes to about 51 minutes even with the amplitude run at 20 s,
       and more once the bench's cell is the whole detector.
     - blocks CI
     - The CI table is rebuilt from measured costs, each detector bench
       reaches 10 s on the extracted whole detector before the mux is
       added, and the readout sweep steps finely only near the resonance.
     - Partly built (unbuilt:review/T2). doc/ci.rst's plan is built from
       costs measured at commit c3a4165 and keeps 25.5 minutes of reserve.
       The amplitude bench takes a median 7.8 s on the extracted AVC and
       bias (studies/bench_time.py at commit bfa7805), one run in ten over
       10 s. The peak bench, the whole detector's extraction and the
       readout sweep come with their issues.
   * - T3
     - A Verilog-A model compared only at tt_room, ss_cold and ff_hot
       passes with sf and fs swapped, and its droop lies below what
       default tolerances resolve.
     - degrades a check
     - The model's parameters come from static characterisation, the
       dynamic benches compare it at tt_room, sf_cold and fs_hot, droop is
       compared at fs_hot and sf_hot with a tight reltol, and the RMS is
       taken over settled segments.
     - Not built yet (unbuilt:review/T3). The Verilog-A issue adds the
       tracking test and the planted patch that turns the rectification
       the wrong way.
   * - T4
     - Steps that span circuits (the mismatch stage, the OTA budget, the
       supply budget) have no place in one module a circuit, and moving
       the AVC's steps would stop the half-average patch from applying.
     - blocks a check
     - A block layer states the order of the circuits, the figures that
       pass between them, the joint steps and the block's budgets, and the
       planted patches are rebased with the move.
     - blocks/detector.py is the block layer ("The sizing tool", section
       Code). After the move ``quill-sizer size detector`` wrote the
       committed netlist, the design note and the printed records byte for
       byte, and the prediction check wrote the same decks and passed the
       same 48 figures. The half-average patch edits symbolic.py, which did
       not move, and the three faults were caught in the CI runs at commits
       4739b44 and c3a4165. tests/test_modules.py holds the split.
   * - T5
     - A datasheet compared byte for byte fails on equal content, since
       SVG and PDF plots carry their creation date.
     - blocks CI
     - Plots are PNG with fixed metadata, and the comparison takes the
       text exactly and the plotted values within stated tolerances.
     - Not built yet (unbuilt:review/T5). The datasheet issue adds the
       comparison with its own tests, a case just past each tolerance and
       a garbled input.

Review of the peak detector
---------------------------

One reviewer read the specification, the plan of the peak detector in
the architecture, its Peak detector section in "Detector" and the
netlist, and nothing else, and tried to break it. Each case was worked on
the schematic with ngspice at the corners it names, with the tool's corner
headers, in runs of the reviewer's own. The netlist then had Cs at 2 pF
with three fingers of limit. The findings and what became of each are
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - After reset the stack charges at its limit until the loop turns
       round, and the hold overshoots the tone's level by 8 mV to 19 mV at
       14 of 15 corners with a 20 mV tone, 28 mV at worst over 40 samples.
       On the extracted netlist at tt_room it overshot by 37 mV and the
       peak bench's later maximum never charged the hold (``signoff sim``
       of the peak bench, C-extracted, on the tree after commit 4731df9).
     - blocks sign-off
     - Cs is the most of its range, 4 pF, and the limit gives the hold
       7.5 mV/us at the slowest corner. The reviewer's run with Cs at
       4 pF overshot by at most 0.8 mV at the fifteen corners.
     - tracking_after_reset on the extracted netlist, 3.21 mV at worst
       over fifteen corners and 6.73 mV over 40 samples, with the clamp on
       out1 (sign-off at commit 3cdeb6f), and 12.51 mV without it.
       studies/peak_loop.py ran on the schematic only.
   * - P2
     - A 3 mV/us ramp that stops at 1.15 V overshoots by 9.7 mV to 15 mV
       at nine corners.
     - degrades a margin
     - As P1. The reviewer's run with Cs at 4 pF gave at most 0.5 mV, and
       5.5 mV at sf_cold.
     - Not run again on the sized netlist (unbuilt:review/P2); the peak
       bench's rise runs at 1 mV/us.
   * - P3
     - The linearised loop has a phase margin of -44 to +14 degrees over
       most of its tracking range, and at the slowest slope near 0.7 V it
       cycles with a period of about 10 us, 4 mV to 7 mV of tracking
       wobble.
     - degrades a margin
     - Cs at 4 pF. The reviewer's run with Cs at 4 pF and a 10 um Miller
       capacitor removed the cycle at five corners; the 10 um Miller
       capacitor is not taken, since it lets the hold overshoot after
       reset in studies/peak_loop.py.
     - Open. No loop-gain check of our own is built; the peak bench and
       the loop study show continuous tracking near 1.1 V.
   * - P4
     - Near vdd the follower's tail takes what the limit and the upper
       pfet can still pass, and at sf_cold the hold stops at 1.164 V, 15 mV
       above the highest nominal AVC output there.
     - degrades a margin
     - Count the stack and the follower in the ceiling budget, or keep the
       follower from sinking the charging current.
     - Open (unbuilt:review/P4). The tool's ceiling budget counts the OTA
       alone.
   * - P5
     - At fs_hot the hold leaks 9.6 pA at 1.15 V and 19.6 pA with the
       follower 6 mV off, up to 73 pA at 1.18 V, since the follower's
       output falls short of the hold near vdd.
     - degrades a margin
     - The tool counts the follower's shortfall near the top and its
       mismatch in the leakage budget, at the highest AVC output.
     - The tool's leakage budget (19.4 pA at fs_hot) and leak_pa in the
       prediction check at ff_hot.
   * - P6
     - At each edge of ``peak`` the inverter's input sits mid-rail for
       1.5 us to 2.6 us and the supply rises to 5.03 uA at ff_hot with a
       200 mV tone.
     - note
     - supply_current averages over settled windows, where ``peak`` does
       not switch.
     - The amplitude bench's idd_ua at fifteen corners.
   * - P7
     - Over 40 samples of the schematic at tt_room the OTA's offset sigma
       is 4.4 mV.
     - degrades a margin
     - The schematic draws one mismatch for all fingers of an instance;
       the extracted netlist draws each finger apart, as the tool's
       prediction does.
     - The sigma check of the tracking error against the sign-off's 40
       samples on the extracted netlist.
   * - P8
     - At 0.3 mV/us ``peak`` rises 23 us to 38 us after avc_out passes the
       hold and falls 17 us to 41 us after the top.
     - note
     - The lag is stated with the peak bench's results.
     - peak_lag_us in the peak bench at fifteen corners.
   * - P9
     - The hold rises after reset at the limit current less the follower's
       tail, about 210 us to reach 1.15 V at ss_cold.
     - note
     - The Reset section says that the hold takes the limit's slope only
       at the start; the bench gives it 260 us.
     - The peak bench at ss_cold.
   * - D1
     - Found later: read from the held level, the hold fell 21.80 mV over
       200 us at sf_cold.
     - blocks sign-off
     - Sources a third over the tail, and the hold wired apart.
     - hold_droop from the held level, 7.81 mV at worst (commit 3cdeb6f).
