CI
==

``.ci/run`` sets up the Python environment, builds the tables and the
mismatch coefficients, runs the tests with the README's command, sizes the
detector and checks the tool's predictions against ngspice, signs off the
device primitives' test cells (drc, lvs and pex), draws the detector's
layout from its netlist, runs ``signoff run signoff/detector.toml`` whole,
checks the predicted mismatch sigma against that run's samples, and
prints the pending list. It prints each step's time. It fails when any
step fails, and the sign-off step fails on SIGNOFF FAIL or ERROR.

Measured times
--------------

The times below are from ``.ci/run`` on a clean clone at commit 7116d17,
the detector with the fold's sources over the OTA's tail and the hold
wired apart, with an empty HOME and the run held to two cores with ``taskset -c 0,1``, on a machine
that ran nothing else of ours on those cores. It ended SIGNOFF PASS with
exit 0. The detector is signed off on its C-extracted netlist, since the
RC-extracted whole detector simulates three to four times slower (see the
pending row unbuilt:signoff/rc-extraction).

=================  =====================================  ===========
Step               What it runs                           Time (s)
=================  =====================================  ===========
setup              Python environment from PyPI           39
tables             gm/ID tables at 15 corners and the     63
                   mismatch coefficients
test               pytest suite                           35
size               sizing from the tables, 15 corners,    109
                   the mismatch stage and the peak
                   detector
check              prediction check at 3 corners          48
primitives         drc, lvs and pex of 13 test cells      6
layout             detector layout from the netlist       1
signoff            drc, lvs and C extraction of the       955
                   detector, the amplitude and peak
                   benches at 15 corners and 40
                   mismatch samples each, and five
                   planted faults
sigma              predicted sigma against the samples    3
total                                                     1259
=================  =====================================  ===========

Within the sign-off, its report gives 578 s to the spec check and 376 s
to the faults. The run at commit bb848cc, with six planted faults, took
1267 s, and the run at commit 00dd643, with five, took 1632 s, of which
the spec check took 786 s and the faults 438 s. The run at commit
c3a4165, with the AVC and the bias alone on their RC-extracted netlist,
took 659 s.

Costs a run
-----------

The plan below is built from these costs. Each was measured on this
machine, whose speed drifts by up to half between runs of the same deck.

==================================================  ===========  ==============================
Run                                                 Cost         Measured by
==================================================  ===========  ==============================
amplitude bench, C-extracted whole detector,        15.6 s       studies/bench_time.py, three
tt_room, one core, median (15.1 s to 18.0 s)                     runs at commit 1e2b07c
peak bench in the same runs, median (12.3 s to      12.3 s       the same runs
14.0 s)
amplitude and peak benches, RC-extracted whole      52 s, 50 s   signoff sim, two at once on an
detector, tt_room                                                idle machine, commit 1e2b07c
amplitude or peak run within the sign-off's spec    10.5 s       spec check's 578 s on two
check, one core                                                  cores for 110 runs, 7116d17
five planted faults: patch, layout, extraction and  376 s        faults check of the run at
their rows at 15 corners, two cores                              7116d17
prediction check deck at one corner, schematic,     13 s         studies/bench_time.py, three
two transients, one core (11.5 s to 13.7 s)                      runs each at tt_room and
                                                                 ss_cold, commit c3a4165
==================================================  ===========  ==============================

No characterisation run exists yet. The Verilog-A model's and the
datasheet's sweeps are counted at the cost of a prediction check deck,
which runs the detector through its tones on the schematic at one corner.

Plan for the finished readout
-----------------------------

The detector's steps are now measured, 21.0 minutes on two cores in the
run above. The rest of the readout adds the views, the Verilog-A model,
the datasheet, the mux and the readout, counted as in the plan before the
peak detector landed.

==========================================  ============  ==============
Step                                        ngspice runs  2 cores (min)
==========================================  ============  ==============
the detector as measured at commit 7116d17  about 175     21.0
views and the symbol netlist                a few         0.5
Verilog-A: characterisation at 15 corners,  21            2.1
compile, tracking at 3 corners
datasheet: characterisation sweeps at 3     6             0.8
corners
mux: drc, lvs, pex, channel bench at 15     31            3.0
corners (10 s), guard ring check and its
fault
readout: drc, lvs, pex, sweep at 3          3             2.3
corners at most 60 s a run
total                                                     29.7
reserve within 60 minutes                                 30.3
==========================================  ============  ==============

The detector's spec and faults take 15.9 minutes of it. The amplitude
and peak benches run 85 times each, in the spec and in two faults each,
so each second of a bench's run costs about 0.7 minutes of CI on two
cores. The RC-extracted whole
detector would take about 50 s a run, some 60 minutes for these runs
alone, which is why it is not signed off in CI.
