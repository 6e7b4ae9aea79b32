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

The times below are from ``.ci/run`` on a clean clone at commit c3a4165,
with an empty HOME and the run held to two cores with ``taskset -c 0,1``,
on a machine that ran nothing else of ours at the time. It ended SIGNOFF
OPEN with exit 0.

=================  =====================================  ===========
Step               What it runs                           Time (s)
=================  =====================================  ===========
setup              Python environment from PyPI           40
tables             gm/ID tables at 15 corners and the     93
                   mismatch coefficients
test               pytest suite                           35
size               sizing from the tables, 15 corners,    95
                   and the mismatch stage
check              prediction check at 3 corners          29
primitives         drc, lvs and pex of 10 test cells      9
layout             detector layout from the netlist       1
signoff            drc, lvs and RC extraction of the      10
                   detector
                   amplitude bench at 15 corners and      198
                   40 mismatch samples
                   three planted faults                   155
sigma              predicted sigma against the samples    4
total                                                     659
=================  =====================================  ===========

The same run took 859 s at commit 4739b44, with the circuit split and the
former amplitude deck (spec 318 s, faults 283 s), while other work of ours
ran on the machine's other cores. The run at commit db3e747, before the
split, took 1081 s.

Costs a run
-----------

The plan below is built from these costs. Each was measured on this
machine, whose speed drifts by up to half between runs of the same deck.

==================================================  ===========  ==============================
Run                                                 Cost         Measured by
==================================================  ===========  ==============================
amplitude bench, RC-extracted AVC and bias,         7.8 s        studies/bench_time.py, ten
tt_room, one core, median (6.5 s to 10.7 s)                      runs at commit bfa7805
the former amplitude deck in the same runs,         12.1 s       the same runs
median (9.9 s to 13.1 s)
amplitude run within the sign-off's spec check,     7.2 s        spec check's 198 s on two
one core                                                         cores for 55 runs, c3a4165
planted fault on the layout: patch, layout,         69 s         faults check of the run at
extraction and its row at 15 corners, two cores                  c3a4165, two faults at once
planted fault on the prediction check at tt_room    16 s         the same check
prediction check deck at one corner, schematic,     13 s         studies/bench_time.py, three
two transients, one core (11.5 s to 13.7 s)                      runs each at tt_room and
                                                                 ss_cold, commit c3a4165
==================================================  ===========  ==============================

No characterisation run exists yet. The Verilog-A model's and the
datasheet's sweeps are counted at the cost of a prediction check deck,
which runs the detector through its tones on the schematic at one corner.

Plan for the finished readout
-----------------------------

The readout's CI adds the peak detector, the views, the Verilog-A model,
the datasheet, the mux and the readout. We count the amplitude bench at
10 s a run, its budget, since its cell becomes the whole detector. The
peak bench is counted at 15 s, the most that the peak detector's issue
allows it. Each planted fault on the layout costs its 15 runs and 15 s for
its patch, layout and extraction, as measured above.

==========================================  ============  ==============
Step                                        ngspice runs  2 cores (min)
==========================================  ============  ==============
setup and tests, with the tests of the                    1.8
views, the model and the datasheet
lookup tables and mismatch, 15 corners      23            1.6
sizing with the peak detector, prediction   24            3.0
check at 3 corners, sigma check
primitives, layout, views, symbol netlist   a few         0.5
detector drc, lvs and pex                                 0.4
detector spec: amplitude bench (10 s) and   110           11.5
peak bench (15 s) at 15 corners and 40
samples each
detector faults: 2 amplitude and 2 peak     61            7.5
rows at 15 corners after their own
extraction, and the prediction check
Verilog-A: characterisation at 15 corners,  21            2.1
compile, tracking at 3 corners
datasheet: characterisation sweeps at 3     6             0.8
corners
mux: drc, lvs, pex, channel bench at 15     31            3.0
corners (10 s), guard ring check and its
fault
readout: drc, lvs, pex, sweep at 3          3             2.3
corners at most 60 s a run
total                                                     34.5
reserve within 60 minutes                                 25.5
==========================================  ============  ==============

The detector's spec and faults hold more than half of the total. Each
bench runs 85 times, in the spec and in its two faults, so each second of
a bench's run costs about 0.7 minutes of CI on two cores. The plan keeps 25.5 minutes of
reserve, more than the architecture's 10, so a bench may miss its budget
by some seconds before the plan is in danger.
