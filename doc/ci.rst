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

The times below are from ``.ci/run`` on a clean clone at commit db3e747,
with an empty HOME and the run held to two cores with ``taskset -c 0,1``,
on a machine that ran nothing else of ours at the time. It ended SIGNOFF
OPEN with exit 0.

=================  =====================================  ===========
Step               What it runs                           Time (s)
=================  =====================================  ===========
setup              Python environment from PyPI           44
tables             gm/ID tables at 15 corners and the     91
                   mismatch coefficients
test               pytest suite                           30
size               sizing from the tables, 15 corners,    94
                   and the mismatch stage
check              prediction check at 3 corners          37
primitives         drc, lvs and pex of 10 test cells      9
layout             detector layout from the netlist       2
signoff            drc, lvs and RC extraction of the      13
                   detector
                   amplitude bench at 15 corners and      399
                   40 mismatch samples
                   three planted faults                   367
sigma              predicted sigma against the samples    6
total                                                     1081
=================  =====================================  ===========

The size step predicts the mismatch spread with 14 shifted solves of the
AVC for each prediction, and completes the design again for each move of
the mismatch stage. The amplitude bench runs on the RC-extracted netlist
with its 441 equations. The bench's time at tt_room is in the pending
list (unbuilt:bench/amplitude-time). Two of the three faults extract their
own layout and run their row at all fifteen corners, and the dropped-half
fault runs the prediction check at tt_room.

Earlier runs took 1815 s at commit c31aafd, on a machine shared with other
ngspice runs, and 1067 s at commit b180739, with capacitance-only
extraction and the unsized mismatch.

Plan for the finished readout
-----------------------------

The table below scales the run at commit c31aafd. The peak bench is counted
at the amplitude bench's cost, and each fault at the cost of one of that
run's faults.

==========================================  ============  ==============
Step                                        ngspice runs  2 cores (min)
==========================================  ============  ==============
setup and tests                                           1.7
lookup tables and mismatch, 15 corners      23            2.3
sizing and prediction check at 3 corners    21            4.8
with the peak detector
layout, views and primitives                a few         1
detector drc, lvs and pex                                 0.3
detector spec, 2 benches at 15 corners      110           22
and 40 mismatch samples each
detector faults, 4 rows at 15 corners       61            18
and the prediction check
mux drc, lvs, pex and channel bench         20            6
readout drc, lvs, pex and sweep at          3             6
3 corners
reserve                                                   10
total                                                     72
==========================================  ============  ==============

The plan is 12 minutes over the hour. It fits only if each bench
simulates in about 10 s on the extracted netlist, the architecture's
budget, which would bring the detector's spec and faults to about
16 minutes together and the total to about 48. The amplitude bench
simulates in 14.8 s to 19.5 s at tt_room today, and the pending list
holds it.
