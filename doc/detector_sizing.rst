Detector sizing
===============

Written by ``quill-sizer size detector`` from blocks/detector.toml and the tables. Do not edit: size again.
Each record gives the devices, their sizes, the choice, what set it, the alternatives that
were rejected and the predicted figures. The predictions include the budget's wiring
capacitance at M1's gate.

xm1, xreplica
-------------

4 x 1/2.4 um and 2 x 1/2.4 um.

* Chosen: gm/ID 24 /V at idle (tt_room, table), L 2.4 um, W 4 um.
* Set by: gm/ID, L and W together give the largest smallest margin of conversion_gain and avc_headroom over the 15 corners, screened from the tables (140 candidates), within the budgets of the output at 20 mV (0.05 V below vdd), at 200 mV (0.7 V) and the AVC current at ff_hot (1.5 uA). The replica carries M1's current density, with 2 times fewer fingers. Mismatch then enlarged it from 1 finger with the mirror's output, the move that promised the most margin per um2 of gate.
* Rejected: gm/ID 25 /V at L 2 um: screened margin 6.8 %, below the chosen 6.9 %.
* Rejected: gm/ID 24 /V at L 2 um: screened margin 6.8 %, below the chosen 6.9 %.
* Rejected: 48 candidates: the output at 20 mV at tt_room is too close to vdd.
* Rejected: 39 candidates: the reference current that it needs is outside the range searched.
* Rejected: 24 candidates: the AVC current at ff_hot exceeds its budget.
* Rejected: 19 candidates: the output at 200 mV at tt_room is below its budget.
* Rejected: 2 candidates: gm/ID 30 /V is above the largest, 29.6 /V, of nfet_01v8_lvt at tt_room, L 1 um, VDS 1.15 V, VSB 0 V.
* Rejected: 8 fingers of M1: the AVC current at ff_hot exceeds its budget.
* Predicted idle gm/ID (table, with Vb): 24.0 /V.
* Predicted Vb at tt_room: 0.404 V.
* Predicted worst gain: conversion_gain 15.95 at ff_hot (+6.3 %).
* Predicted worst headroom: avc_headroom 0.6444 at ss_cold (+7.4 %).
* Predicted mismatch, M1 and replica: 18.8 mV of 29.1 mV on the output at 200 mV and 0.71 of 1.09 mV/dB on the gain (tt_room).

xload
-----

res_xhigh_po 0.35 x 54.8 um.

* Chosen: RL 404 kohm at tt_room.
* Set by: RL equalises the worst gain and the worst headroom margin: first from the screen, then re-centred on the full prediction at every corner (55 um before).
* Rejected: a longer RL raises the gain and lowers the headroom, which is then the worse margin.
* Predicted AVC current at 200 mV, ff_hot: 1.142 uA (budget 1.5 uA).

xcouple
-------

2 x cap_mim_m3_1 25.5 x 25.5 um.

* Chosen: Cc 2.63 pF.
* Set by: the tone loss at M1's gate is at most 3 % with M1's gate (41 fF, table, with overlaps) and 40 fF of wiring.
* Rejected: a single square would exceed 30 um.

xrbias, xcbias
--------------

res_xhigh_po 0.35 x 370 um, cap_mim_m3_1 15.2 um square.

* Chosen: Rb 2.73 Mohm, Cb 0.47 pF.
* Set by: Rb of at least 109 um keeps the high-pass corner within 100 kHz at every corner, and Cb keeps the tone at the replica within 20 mV (200 mV at 1 MHz, tt_room). Of the pairs that do both, the least area wins.
* Rejected: Rb 350 um with Cb 15.8 um: 622.2 um2, more than the chosen 622.1 um2.
* Rejected: Rb 330 um with Cb 16.4 um: 623.0 um2, more than the chosen 622.1 um2.
* Predicted high-pass corner, highest: 30 kHz.

xcdrain, xrfilter, xcfilter, xrout, xcout
-----------------------------------------

Cd 2 x 22.3 um, two sections of res_xhigh_po 0.35 x 412.5 um and cap_mim_m3_1 18.6 um.

* Chosen: Cd 2.02 pF, Rf 3.04 Mohm, Cf 0.70 pF.
* Set by: the least area whose ripple is within 2.5 mV at tt_room and within 80 % of the ripple row at ff_cold, the worst corner, and whose settling to 1 % is within 40 us at tt_room and at ss_room, the corner of the slowest passives.
* Rejected: 77 pairs settled too slowly at the Rf that met the ripple.
* Predicted time constants, tt_room: 0.64, 0.94, 6.22 us.
* Predicted ripple, ff_cold: 4.00 mV.
* Predicted settling, ss_room: 39.4 us.

xdiode, xwide, xreference
-------------------------

1/1 um and 8 x 1/1 um, res_xhigh_po 0.35 x 160.4 um.

* Chosen: Iref 59.6 nA at tt_room, unit gm/ID 24.2 /V, Rref 1183 kohm.
* Set by: the unit length gives the best screened margin with the chosen M1; Iref puts the reference and start-up at half their ff_hot budget (0.8 uA); Rref solved from the tables with the wide side's body effect.
* Rejected: unit length 2 um: screened margin 4.9 %, below the chosen 6.8 %.
* Rejected: unit length 4 um: screened margin 4.7 %, below the chosen 6.8 %.
* Rejected: K = 8 is kept from the first cut: a smaller K raises the share of the pair's threshold mismatch in Iref.
* Predicted reference and start-up, ff_hot: 0.395 uA.
* Predicted mismatch, unit and wide device: 17.1 mV of 29.1 mV on the output at 200 mV and 0.65 of 1.09 mV/dB on the gain (tt_room).

xmirror, xreturn, xoutput
-------------------------

2 x 1/8 um (diode and return), 2 x 1/8 um (output).

* Chosen: ratio 2:2, L 8 um, gm/ID 13.1 /V.
* Set by: the ratio comes closest to the replica current over the reference target with at most 5 fingers on the diode, since each finger is a device that the benches evaluate on the extracted netlist; L is the shortest whose output differs from its diode by at most 5 % at every corner with gm/ID at most 17 /V. The output grew from 1 to 2 fingers with the replica.
* Rejected: L 2 um: output error 13.8 %, gm/ID 16.8 /V, its error is above 5 %.
* Rejected: L 4 um: output error 5.7 %, gm/ID 15.2 /V, its error is above 5 %.
* Rejected: L 12 um: output error 1.0 %, gm/ID 11.8 /V, longer than L 8 um, which meets both.
* Predicted replica current, ff_hot: 0.0859 uA (budget 0.4 uA).
* Predicted mismatch, diode, return and output: 14.1 mV of 29.1 mV on the output at 200 mV and 0.53 of 1.09 mV/dB on the gain (tt_room).

xleak1 to xleak4, xsense, xkick
-------------------------------

4 x pfet 1/20 um in series, 12 x 1/1 um, 1/1 um.

* Chosen: pull-up 103 nA to 235 nA.
* Set by: the pull-up is the weakest that the tables hold (L 20 um, their longest); the sense device has the fewest fingers that sink 2 times the pull-up at every corner with its drain at 0.2 V; the kick device is off while the reference runs and is not sized by a figure.
* Rejected: sense L 0.51 um: 16 fingers, more than 12.
* Rejected: sense L 0.71 um: 13 fingers, more than 12.
* Rejected: 11 sense fingers: below 2 times the pull-up at one corner at least.
* Predicted worst sense ratio: 2.14.

Predicted figures
-----------------

=========  ==========  ===========  =============  =============  ===========  =============  ========
Corner     cg (mV/dB)  avc_min (V)  out 20 mV (V)  flatness (mV)  ripple (mV)  settling (us)  AVC (uA)
=========  ==========  ===========  =============  =============  ===========  =============  ========
tt_room    19.51       0.743        1.138          1.83           1.53         30.4           1.120
tt_cold    24.20       0.658        1.148          2.42           1.84         30.4           1.326
tt_hot     16.75       0.790        1.128          1.48           1.36         30.4           1.006
ss_room    20.21       0.733        1.140          1.27           0.75         39.4           1.000
ss_cold    25.08       0.644        1.150          1.66           0.90         39.4           1.187
ss_hot     17.29       0.782        1.130          1.02           0.66         39.4           0.895
ff_room    18.50       0.759        1.136          2.55           3.35         22.7           1.263
ff_cold    22.92       0.678        1.146          3.40           4.00         22.7           1.491
ff_hot     15.95       0.802        1.127          2.06           2.99         22.7           1.142
sf_room    19.44       0.745        1.139          1.84           1.53         30.4           1.114
sf_cold    24.05       0.662        1.149          2.43           1.83         30.4           1.316
sf_hot     16.71       0.792        1.129          1.48           1.36         30.4           1.003
fs_room    19.57       0.741        1.137          1.82           1.54         30.4           1.124
fs_cold    24.31       0.655        1.148          2.41           1.85         30.4           1.333
fs_hot     16.80       0.788        1.128          1.47           1.37         30.4           1.011
=========  ==========  ===========  =============  =============  ===========  =============  ========

Mismatch
--------

Sigma is predicted at tt_room from the kit's threshold coefficients, each finger drawn apart as
in the extracted netlist. A row's margin takes its worst sample as the nominal less 2.5 sigma,
and the matched devices are enlarged until both margins reach 10 percent.

==============  ========  ==============  ================  ===============================  ============================
Step            Gate um2  sigma cg mV/dB  sigma avc_min mV  conversion_gain_mismatch margin  avc_headroom_mismatch margin
==============  ========  ==============  ================  ===============================  ============================
nominal sizing  61.0      1.27            33.9              +9.7 %                           +9.3 %
load            61.0      1.27            33.8              +9.5 %                           +9.5 %
replica         71.4      1.09            29.1              +11.8 %                          +11.7 %
==============  ========  ==============  ================  ===============================  ============================

Each binding row at its worst corner, less three sigma predicted there:

===============  ============  ======  ===========  ============  ===========
Row              Worst corner  Figure  Sigma there  Less 3 sigma  Limit
===============  ============  ======  ===========  ============  ===========
conversion_gain  ff_hot        15.95   0.79         13.58         15.00 mV/dB
avc_headroom     ss_cold       0.644   0.041        0.520         0.600 V
===============  ============  ======  ===========  ============  ===========

Output against amplitude
------------------------

The predicted AVC output (V) at the gain's frequency, with the wiring budget at M1's gate.

=========  =======  =======  =======
Amplitude  tt_room  ss_cold  ff_hot
=========  =======  =======  =======
0 mV       1.141    1.153    1.129
10 mV      1.140    1.153    1.129
20 mV      1.138    1.150    1.127
50 mV      1.122    1.133    1.113
100 mV     1.060    1.058    1.060
150 mV     0.938    0.904    0.960
200 mV     0.748    0.649    0.808
=========  =======  =======  =======
