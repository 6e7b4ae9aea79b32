The sizing tool
===============

``quill-sizer size detector`` sizes the detector's AVC and bias from the
gm/ID tables, writes the sized netlist and a decision record for every
device, and ``quill-sizer check detector`` checks every figure that it
predicts against ngspice on the same netlist. This note gives the method.
The records themselves are in "Detector sizing", and the design in
"Detector".

Code
----

The tool keeps what every block shares apart from what one circuit knows.
A block is sized by its block layer, which walks its circuits and the
shared steps.

=============================  ==============================================
Module                         Holds
=============================  ==============================================
quill_sizer/devices.py         corner contexts, a matched device's shifted
                               lookup, the diode solve
quill_sizer/sizing.py          corner tables and passives, parallel work,
                               MIM squares, row margins, re-centring on a
                               size factor, decision records
quill_sizer/mismatch_stage.py  the spread of a block's figures over its
                               matched devices, and the stage that enlarges
                               them
quill_sizer/sized_netlist.py   instance lines, and reading a netlist back
                               with the check that it is as written
quill_sizer/check.py           the prediction check's runs and comparison,
                               and the mismatch samples
quill_sizer/circuits/bias.py   the bias's sizes, model, sizing steps, records
                               and subcircuit
quill_sizer/circuits/avc.py    the AVC's sizes, model, sizing steps, records
                               and subcircuit
blocks/detector.py             the detector's block layer
=============================  ==============================================

The block layer beside blocks/detector.toml names the circuits in their
order, the bias first. It states the figures that one takes from the
other: the AVC's replica is the bias's load, and the M1 search takes the
bias's reference curve and mirror ratio. It holds the joint steps, that
is the mirror chosen with the replica as its load, the completion from
Rref to the filter, RL re-centred on the whole prediction and the
mismatch moves over M1, the replica, the reference pair and the mirror.
It also holds the block's budgets, the names of its rows, conditions and
figures, and the deck of its prediction check. A circuit module imports
no other circuit, and no shared module imports a circuit. A test holds
both, and holds every module to 800 lines.

Inputs
------

The tool reads the rows and corners from the specification's limits file,
signoff/detector.limits.toml, and everything else from the block file,
blocks/detector.toml.

===============  ==============================================================
Table            Holds
===============  ==============================================================
``conditions``   amplitudes and frequencies of each row, the settling fraction,
                 the corners of the prediction check and of the current budget
``budgets``      the architecture's budgets: output levels and filter at
                 tt_room, branch currents at ff_hot, gate loss, replica tone,
                 start-up sense ratio, wiring at M1's gate
``tolerances``   one tolerance for each checked figure, absolute or relative
===============  ==============================================================

A missing, mistyped or unknown key, a tolerance for a figure that the tool
does not predict, or a figure without a tolerance stops the tool with one
line naming the key, before anything is written.

Besides the tables, the tool measures the passives at each corner in one
short ngspice run: res_xhigh_po of 0.35 um width at 10 um and 100 um of
length (a fixed part and a part per um), and cap_mim_m3_1 at 10 um and
30 um squares (a capacitance per um2 of the side grown by a fixed amount).
So the corners' sheet resistance, its temperature coefficient and the
kit's width and length corrections all come from the models.

Model of the AVC and bias
-------------------------

Every figure comes from the tables and the passives. No square law is
used.

#. Reference. For a trial current the unit device's VGS and the mirror
   diode's VSG come from the tables, the wide side's VGS follows at its
   own current, with its source raised by the drop, and the drop over the
   current gives the resistance. The current at the corner's resistance
   is found by root finding.
#. Replica. The mirror's output current includes the different drain
   voltages of the output pfet and its diode. Vb is the replica's VGS at
   that current with its drain on its gate.
#. Tones. A two-node network of Cc, M1's gate capacitance with overlaps,
   the wiring, Rb, Cb and the replica's conductance gives the tone at M1's
   gate and at the replica. The replica rectifies its tone, so Vb is
   solved again for the same mean current.
#. Output. M1's table current is averaged over 64 phases of the tone at
   its gate, and the drain voltage is solved against RL by bisection, so
   that an M1 in triode is solved too.
#. Filter. The drain capacitor and the two RC sections form a three-node
   ladder. The ripple is the sum of M1's first four harmonic currents
   through the ladder, and the settling time comes from the ladder's
   modes after a current step at the drain.
#. Small amplitudes. The drop (1/2) * I'' * rL * Va^2 * <cos^2> takes I''
   from the table's gm and <cos^2> from the sympy derivation.
#. Currents. The reference branch is the two sides of the beta
   multiplier, the start-up branch is the four pfets in series solved
   node by node, and the AVC branch is M1's mean current at 200 mV.

The model is quasi-static, and it holds only while M1 is saturated. With
M1 in triode the drain ripple modulates its current, and the check fails
on such a netlist (see "Detector", Prediction check).

Sizing procedure
----------------

The procedure walks from the start-up to the filter. Each step keeps its
rejected alternatives for the decision record.

#. The start-up pull-up is four pfets of 1/20 um in series, the weakest
   that the tables hold. Its current at the current corner fixes the
   reference current at which the reference and start-up take half of
   their budget.
#. M1 is screened over 7 lengths from 1 um to 4 um, 10 idle gm/ID values
   from 18 /V to 30 /V and 4 or 8 fingers, 140 candidates. For each, the
   replica current follows from M1's current density, the mirror ratio
   from the reference target, and each corner's replica current from the
   reference at that corner's resistance. RL is scanned for the largest
   smallest margin of conversion_gain and avc_headroom over the fifteen
   corners, with the drain held at a typical voltage for speed. Candidates
   outside the budgets of the output at 20 mV and 200 mV at tt_room or of
   the AVC current at ff_hot are rejected.
#. The best candidate is screened again with unit lengths of 1 um, 2 um
   and 4 um in the reference, and the search is repeated with the best.
#. The mirror's length is the shortest whose output differs from its
   diode by at most 5 percent at every corner, with gm/ID at most 17 /V.
   Rref is solved from the tables at tt_room, and the sense device gets
   the fewest unit fingers that sink twice the pull-up at every corner.
#. Cc keeps the tone loss at M1's gate within its budget. Rb and Cb are
   the pair of least area that keeps the high-pass corner within its
   budget at every corner and the replica's tone within its budget.
#. The filter is the least area that keeps the ripple within its budget
   at tt_room and within 80 percent of the ripple row at its worst corner,
   and the settling within its budget at tt_room and at the corner of the
   slowest passives.
#. The whole design is predicted at the fifteen corners, RL is re-centred
   so that the worst gain and the worst headroom margins are equal, and
   the design is predicted again for the records.
#. The mismatch stage predicts the sigma of the two mismatch rows at
   tt_room (see `Mismatch`_) and enlarges the matched devices until both
   rows reach their target margin. It first re-centres RL with the
   mismatch rows counted, which costs no area. Then each step takes the
   move that promises the most margin per um2 of gate. The moves are the
   next unit length of the reference pair, the next mirror length, and
   twice the replica's fingers with twice the mirror's output, so that the replica
   keeps M1's current density. After each move the design is completed
   again from Rref to the filter, and RL is re-centred on the corners and
   the mismatch rows together. A move that misses a corner row or a
   supply budget is refused, and the stage stops after six steps.

Sizes are rounded to 0.01 um for transistor lengths and to 0.1 um for
resistor lengths and MIM sides. The sized netlist goes to
build/sizing/detector.spice with the records, and ``--update`` copies it to
netlists/detector.spice and the records to doc/detector_sizing.rst. Both
are committed, and signoff's ``[[rebuilt]]`` compares them with the ones
that CI builds.

Mismatch
--------

The kit draws a threshold shift for each finger, and its current factor
moves with the threshold (see "Lookup tables", section Mismatch
coefficients). The tool gives each of the seven matched devices (M1, the
replica, the unit and wide reference devices, and the mirror's diode,
return and output pfets) its one-sigma shift, with the area of all its
fingers, since each finger is a device of its own after extraction. It
predicts the conversion gain and the lowest output at 200 mV with the
shift up and down, and takes half the difference as that device's part.
The parts are independent and add in quadrature. A shift is applied in
the tables by moving the device's gate voltage and scaling its current,
so the model stays the one that predicts the corners.

A row's margin takes its worst sample as the nominal at tt_room less
2.5 sigma, which 40 samples pass below with a chance of about one in five,
and the target is 10 percent. The tool also reports each binding row at
its worst corner less three sigma predicted there, which is our goal and
not a requirement.

``quill-sizer check detector --samples build/signoff/detector/spec/values.csv``
compares the predicted sigma with the sigma of the sign-off's 40 samples
at tt_room on the extracted netlist. The tolerance is 40 percent. The
sigma of 40 samples scatters by about 11 percent, and a factor of 2 in
either direction breaks the tolerance. A missing or short sample set, a
repeated or garbled sample and samples of the schematic all fail the
check.

Prediction check
----------------

``quill-sizer check detector`` reads the design back from the committed
netlist, so it predicts the netlist as it stands. It runs one ngspice deck
at each of tt_room, ss_cold and ff_hot. The deck starts from the operating
point and steps through the tones, each held until the output has
settled. Tones above 5 MHz run in a second transient at a 5 ns step,
since at 20 ns a 10 MHz period has only five points. The deck prints each
figure as ``name = value``, and the check fails when a figure is outside
its tolerance, missing, printed twice or not a number, or when ngspice
fails.

==================================  ==========================
Figure                              Tolerance
==================================  ==========================
outputs at idle, 20, 50 and 200 mV  20 mV
avc_min_v                           20 mV
cg_mv_per_db                        5 percent
drop_20m_mv, drop_50m_mv            25 percent
flatness_mv, flatness_200m_mv       25 percent
ripple_mv                           20 percent
settling_us                         15 percent
branch currents                     10 percent
==================================  ==========================

A factor of 2 in any figure breaks its tolerance. For the output levels
the drop from vdd is what a factor of 2 would change, and at 200 mV it is
about 0.4 V.

The planted fault drop_half_average is a patch to the tool that sets
<cos^2> to 1. Its ``[[fault]]`` entry runs the check at tt_room and
expects the line ``check: drop_20m_mv at tt_room is outside its
tolerance``.
