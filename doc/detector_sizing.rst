Detector sizing
===============

Written by ``quill-sizer size detector`` from blocks/detector.toml and the tables. Do not edit: size again.
Each record gives the devices, their sizes, the choice, what set it, the alternatives that
were rejected and the predicted figures. The predictions include the budget's wiring
capacitance at M1's gate.

xm1, xreplica
-------------

4 x 1/2.4 um and 1 x 1/2.4 um.

* Chosen: gm/ID 24 /V at idle (tt_room, table), L 2.4 um, W 4 um.
* Set by: gm/ID, L and W together give the largest smallest margin of conversion_gain and avc_headroom over the 15 corners, screened from the tables (140 candidates), within the budgets of the output at 20 mV (0.05 V below vdd), at 200 mV (0.7 V) and the AVC current at ff_hot (1.5 uA). The replica is one quarter of M1.
* Rejected: gm/ID 25 /V at L 2 um: screened margin 6.8 %.
* Rejected: gm/ID 24 /V at L 2 um: screened margin 6.8 %.
* Rejected: 48 candidates: the output at 20 mV at tt_room is too close to vdd.
* Rejected: 39 candidates: the reference current that it needs is outside the range searched.
* Rejected: 24 candidates: the AVC current at ff_hot exceeds its budget.
* Rejected: 19 candidates: the output at 200 mV at tt_room is below its budget.
* Rejected: 2 candidates: gm/ID 30 /V is above the largest, 29.6 /V, of nfet_01v8_lvt at tt_room, L 1 um, VDS 1.15 V, VSB 0 V.
* Rejected: 8 fingers of M1: the AVC current at ff_hot exceeds its budget.
* Predicted idle gm/ID (table, with Vb): 24.0 /V.
* Predicted Vb at tt_room: 0.404 V.
* Predicted worst gain: conversion_gain 16.05 at ff_hot (+7.0 %).
* Predicted worst headroom: avc_headroom 0.6416 at ss_cold (+6.9 %).

xload
-----

res_xhigh_po 0.35 x 55.1 um.

* Chosen: RL 406 kohm at tt_room.
* Set by: RL equalises the worst gain and the worst headroom margin: first from the screen, then re-centred on the full prediction at every corner (54.8 um before).
* Rejected: a longer RL raises the gain and lowers the headroom, which is then the worse margin.
* Predicted AVC current at 200 mV, ff_hot: 1.143 uA (budget 1.5 uA).

xcouple
-------

2 x cap_mim_m3_1 25.5 x 25.5 um.

* Chosen: Cc 2.63 pF.
* Set by: the tone loss at M1's gate is at most 3 % with M1's gate (41 fF, table, with overlaps) and 40 fF of wiring.
* Rejected: a single square would exceed 30 um.

xrbias, xcbias
--------------

res_xhigh_po 0.35 x 350 um, cap_mim_m3_1 16.7 um square.

* Chosen: Rb 2.58 Mohm, Cb 0.57 pF.
* Set by: Rb of at least 109 um keeps the high-pass corner within 100 kHz at every corner, and Cb keeps the tone at the replica within 20 mV (200 mV at 1 MHz, tt_room). Of the pairs that do both, the least area wins.
* Rejected: Rb 330 um with Cb 17.3 um: 656 um2 against 654 um2.
* Rejected: Rb 310 um with Cb 17.9 um: 659 um2 against 654 um2.
* Predicted high-pass corner, highest: 31 kHz.

xcdrain, xrfilter, xcfilter, xrout, xcout
-----------------------------------------

Cd 2 x 22.3 um, two sections of res_xhigh_po 0.35 x 410.9 um and cap_mim_m3_1 18.6 um.

* Chosen: Cd 2.02 pF, Rf 3.03 Mohm, Cf 0.70 pF.
* Set by: the least area whose ripple is within 2.5 mV at tt_room and within 80 % of the ripple row at ff_cold, the worst corner, and whose settling to 1 % is within 40 us at tt_room and at ss_room, the corner of the slowest passives.
* Rejected: 0 pairs of Cd and Cf could not reach the ripple with Rf up to 2000 um.
* Rejected: 74 pairs settled too slowly at the Rf that met the ripple.
* Predicted time constants, tt_room: 0.64, 0.94, 6.21 us.
* Predicted ripple, ff_cold: 4.00 mV.
* Predicted settling, ss_room: 39.2 us.

xdiode, xwide, xreference
-------------------------

1/1 um and 8 x 1/1 um, res_xhigh_po 0.35 x 160.4 um.

* Chosen: Iref 59.6 nA at tt_room, unit gm/ID 24.2 /V, Rref 1183 kohm.
* Set by: the unit length gives the best screened margin with the chosen M1; Iref puts the reference and start-up at half their ff_hot budget (0.8 uA); Rref solved from the tables with the wide side's body effect.
* Rejected: unit length 2 um: screened margin 4.9 %.
* Rejected: unit length 4 um: screened margin 4.7 %.
* Rejected: K = 8 is kept from the first cut: a smaller K raises the share of the pair's threshold mismatch in Iref.
* Predicted reference and start-up, ff_hot: 0.395 uA.

xmirror, xreturn, xoutput
-------------------------

2 x 1/8 um (diode and return), 1 x 1/8 um (output).

* Chosen: ratio 1:2, L 8 um, gm/ID 13.1 /V.
* Set by: the ratio comes closest to the replica current over the reference target with at most 5 fingers on the diode, since each finger is a device that the benches evaluate on the extracted netlist; L is the shortest whose output differs from its diode by at most 5 % at every corner with gm/ID at most 17 /V.
* Rejected: L 2 um: output error 13.8 %, gm/ID 16.8 /V.
* Rejected: L 4 um: output error 5.7 %, gm/ID 15.2 /V.
* Rejected: L 12 um: output error 1.0 %, gm/ID 11.8 /V.
* Predicted replica current, ff_hot: 0.0430 uA (budget 0.4 uA).

xleak1 to xleak4, xsense, xkick
-------------------------------

4 x pfet 1/20 um in series, 12 x 1/1 um, 1/1 um.

* Chosen: pull-up 103 nA to 235 nA.
* Set by: the pull-up is the weakest that the tables hold (L 20 um, their longest); the sense device has the fewest fingers that sink 2 times the pull-up at every corner with its drain at 0.2 V; the kick device is off while the reference runs and is not sized by a figure.
* Rejected: sense L 0.51 um: 16 fingers.
* Rejected: sense L 0.71 um: 13 fingers.
* Rejected: 11 sense fingers: below 2 times the pull-up at one corner at least.
* Predicted worst sense ratio: 2.14.

Predicted figures
-----------------

=========  ==========  ===========  =============  =============  ===========  =============  ========
Corner     cg (mV/dB)  avc_min (V)  out 20 mV (V)  flatness (mV)  ripple (mV)  settling (us)  AVC (uA)
=========  ==========  ===========  =============  =============  ===========  =============  ========
tt_room    19.64       0.741        1.138          1.92           1.54         30.3           1.121
tt_cold    24.36       0.655        1.148          2.47           1.85         30.3           1.328
tt_hot     16.85       0.788        1.128          1.57           1.37         30.3           1.007
ss_room    20.34       0.730        1.139          1.23           0.75         39.2           1.000
ss_cold    25.24       0.642        1.150          1.57           0.91         39.2           1.188
ss_hot     17.40       0.780        1.130          1.00           0.66         39.2           0.895
ff_room    18.62       0.757        1.136          3.03           3.35         22.7           1.264
ff_cold    23.08       0.676        1.146          3.93           4.00         22.7           1.493
ff_hot     16.05       0.800        1.126          2.49           2.99         22.7           1.143
sf_room    19.57       0.743        1.138          1.92           1.54         30.3           1.115
sf_cold    24.21       0.659        1.149          2.46           1.84         30.3           1.318
sf_hot     16.81       0.789        1.129          1.56           1.36         30.3           1.003
fs_room    19.70       0.739        1.137          1.92           1.55         30.3           1.125
fs_cold    24.47       0.652        1.147          2.48           1.86         30.3           1.335
fs_hot     16.91       0.786        1.127          1.57           1.38         30.3           1.012
=========  ==========  ===========  =============  =============  ===========  =============  ========

Output against amplitude
------------------------

The predicted AVC output (V) at the gain's frequency, with the wiring budget at M1's gate.

=========  =======  =======  =======
Amplitude  tt_room  ss_cold  ff_hot
=========  =======  =======  =======
0 mV       1.141    1.153    1.129
10 mV      1.140    1.152    1.128
20 mV      1.138    1.150    1.126
50 mV      1.122    1.132    1.112
100 mV     1.059    1.057    1.059
150 mV     0.937    0.902    0.959
200 mV     0.745    0.645    0.805
=========  =======  =======  =======
