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

The times below are from ``.ci/run`` on a clean clone at commit b180739,
with an empty HOME and the run held to two cores with ``taskset -c 0,1``.
It ended SIGNOFF OPEN with exit 0.

=================  =====================================  ===========
Step               What it runs                           Time (s)
=================  =====================================  ===========
setup              Python environment from PyPI           68
tables             gm/ID tables at 15 corners             126
test               pytest suite                           20
size               sizing from the tables, 15 corners     81
check              prediction check at 3 corners          51
primitives         drc, lvs and pex of 10 test cells      15
layout             detector layout from the netlist       3
signoff            drc, lvs and pex of the detector       19
                   amplitude bench at 15 corners and      404
                   40 mismatch samples
                   three planted faults                   297
total                                                     1067
=================  =====================================  ===========

The tables step runs fifteen ngspice processes, two at once. The size
step loads the fifteen tables, measures the passives in fifteen short
ngspice runs, and screens 140 candidates for M1 twice in two processes.
The check step runs three decks of about 20 s each. The amplitude bench
simulates for 12.5 s at tt_room on the extracted netlist with one ngspice
thread (at commit 9687156, whose netlist is the same), over the
architecture's 10 s, which the pending list holds. The three planted
faults took 297 s together. Two of them extract their own layout and run
their row at all fifteen corners, and the dropped-half fault runs the
prediction check at tt_room.

An earlier run at commit 0c58458 took 1298 s, with 50 transistor fingers
in the extracted netlist (the amplitude bench took 502 s of it), before
the tool held the mirror to five diode fingers and chose the sense
device's length.

Plan for the finished readout
-----------------------------

The table below scales the measured run above. The peak bench is counted
at the amplitude bench's cost, and the two peak detector faults at the
cost of one of the faults above.

==========================================  ============  ==============
Step                                        ngspice runs  2 cores (min)
==========================================  ============  ==============
setup and tests                                           1.5
lookup tables, 15 corners                   15            2
sizing and prediction check at 3 corners    21            2.2
layout, views and primitives                a few         1
detector drc, lvs and pex                                 0.3
detector spec, 2 benches at 15 corners      110           13.5
and 40 mismatch samples each
detector faults, 4 rows at 15 corners       61            9
and the prediction check
mux drc, lvs, pex and channel bench         20            6
readout drc, lvs, pex and sweep at          3             6
3 corners
reserve                                                   10
total                                                     51.5
==========================================  ============  ==============

The views, mux and readout rows are estimates. The plan leaves 8.5 min
beside its reserve, so the amplitude bench's time and the peak bench's
must not grow.
