CI
==

``.ci/run`` sets up the Python environment, builds the tables, runs the
tests with the README's command, sizes the detector and checks the tool's
predictions against ngspice, signs off the device primitives' test cells
(drc, lvs and pex), draws the detector's layout from its netlist, runs
``signoff run signoff/detector.toml`` whole, and prints the pending list.
It prints each step's time. It fails when any step fails, and the
sign-off step fails on SIGNOFF FAIL or ERROR.

Measured times
--------------

The times below are from ``.ci/run`` on a clean clone at commit 9a6721b,
with an empty HOME and the run held to two cores with ``taskset -c 0,1``.
It ended SIGNOFF OPEN with exit 0.

=================  =====================================  ===========
Step               What it runs                           Time (s)
=================  =====================================  ===========
setup              Python environment from PyPI           63
tables             gm/ID tables at 15 corners             130
test               pytest suite                           12
primitives         drc, lvs and pex of 10 test cells      11
layout             detector layout from the netlist       1
signoff            drc, lvs and pex of the detector       16
                   amplitude bench at 15 corners and      319
                   40 mismatch samples
                   two planted faults                     276
total                                                     814
=================  =====================================  ===========

The tables step runs fifteen ngspice processes, two at once, of about 14 s
of simulation each. The amplitude bench simulates for 9.9 s at tt_room on
the extracted netlist with one ngspice thread, after a model load of
0.2 s. Each planted fault costs about 140 s on two cores, since it
extracts its own layout and runs its row at all fifteen corners.

Plan for the finished readout
-----------------------------

The plan's table counted three detector faults that signoff simulates,
where four need simulation (avc_headroom, hold_droop, tracking_error and
conversion_gain). The table below counts all four, and takes the
measured cost of a fault and a 10 s bench for the peak bench too.

==========================================  ============  ==============
Step                                        ngspice runs  2 cores (min)
==========================================  ============  ==============
setup and tests                                           2
lookup tables, 15 corners                   15            2
sizing and prediction check at 3 corners    6             2
layout, views and primitives                a few         2
detector drc, lvs and pex                                 1
detector spec, 2 benches at 15 corners      110           11
and 40 mismatch samples each
detector faults, 4 rows at 15 corners       60            10
mux drc, lvs, pex and channel bench         20            6
readout drc, lvs, pex and sweep at          3             6
3 corners
reserve                                                   10
total                                                     52
==========================================  ============  ==============

The sizing, layout, mux and readout rows are estimates. The other rows
scale the measured run above, where the amplitude bench's 40 samples and
the tables are already part of the run.
