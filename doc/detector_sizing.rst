Detector sizing
===============

Written by ``quill-sizer size detector`` from blocks/detector.toml and the tables. Do not edit: size again.
Each record gives the devices, their sizes, the choice, what set it, the alternatives that
were rejected and the predicted figures. The predictions include the budget's wiring
capacitance at M1's gate.

xm1, xreplica
-------------

4 x 1/2 um and 1 x 1/2 um.

* Chosen: gm/ID 25 /V at idle (tt_room, table), L 2 um, W 4 um.
* Set by: gm/ID, L and W together give the largest smallest margin of conversion_gain and avc_headroom over the 15 corners, screened from the tables (140 candidates), within the budgets of the output at 20 mV (0.05 V below vdd), at 200 mV (0.7 V) and the AVC current at ff_hot (1.5 uA). The replica is one quarter of M1..
* Rejected: gm/ID 24 /V at L 2 um: screened margin 6.8 %.
* Rejected: gm/ID 24 /V at L 2.4 um: screened margin 6.9 %.
* Rejected: gm/ID 24 /V at L 2.8 um: screened margin 6.1 %.
* Rejected: 56 candidates: the output at 20 mV at tt_room is too close to vdd.
* Rejected: 31 candidates: the reference current that it needs is outside the range searched.
* Rejected: 24 candidates: the AVC current at ff_hot exceeds its budget.
* Rejected: 19 candidates: the output at 200 mV at tt_room is below its budget.
* Rejected: 2 candidates: gm/ID 30 /V is above the largest, 29.6 /V, of nfet_01v8_lvt at tt_room, L 1 um, VDS 1.15 V, VSB 0 V.
* Rejected: 8 fingers of M1: the AVC current at ff_hot exceeds its budget.
* Predicted idle gm/ID (table, with Vb): 25.0 /V.
* Predicted Vb at tt_room: 0.389 V.
* Predicted worst gain: conversion_gain 16.05 at ff_hot (+7.0 %).
* Predicted worst headroom: avc_headroom 0.6433 at ss_cold (+7.2 %).

xload
-----

res_xhigh_po 0.35 x 59.6 um.

* Chosen: RL 439 kohm at tt_room.
* Set by: RL equalises the worst gain and the worst headroom margin: first from the screen, then re-centred on the full prediction at every corner (59.4 um before).
* Rejected: a longer RL raises the gain and lowers the headroom, which is then the worse margin.
* Predicted AVC current at 200 mV, ff_hot: 1.026 uA (budget 1.5 uA).

xcouple
-------

2 x cap_mim_m3_1 24.2 x 24.2 um.

* Chosen: Cc 2.37 pF.
* Set by: the tone loss at M1's gate is at most 3 % with M1's gate (33 fF, table, with overlaps) and 40 fF of wiring.
* Rejected: a single square would exceed 30 um.

xrbias, xcbias
--------------

res_xhigh_po 0.35 x 330 um, cap_mim_m3_1 17.4 um square.

* Chosen: Rb 2.43 Mohm, Cb 0.62 pF.
* Set by: Rb of at least 121 um keeps the high-pass corner within 100 kHz at every corner, and Cb keeps the tone at the replica within 20 mV (200 mV at 1 MHz, tt_room). Of the pairs that do both, the least area wins..
* Rejected: Rb 350 um with Cb 16.9 um: 661 um2 against 660 um2.
* Rejected: Rb 310 um with Cb 18 um: 662 um2 against 660 um2.
* Predicted high-pass corner, highest: 37 kHz.

xcdrain, xrfilter, xcfilter, xrout, xcout
-----------------------------------------

Cd 2 x 22.3 um, two sections of res_xhigh_po 0.35 x 396.3 um and cap_mim_m3_1 18.6 um.

* Chosen: Cd 2.02 pF, Rf 2.92 Mohm, Cf 0.70 pF.
* Set by: the least area whose ripple is within 2.5 mV at tt_room and within 80 % of the ripple row at ff_cold, the worst corner, and whose settling to 1 % is within 40 us at tt_room and at ss_room, the corner of the slowest passives.
* Rejected: 0 pairs of Cd and Cf could not reach the ripple with Rf up to 2000 um.
* Rejected: 91 pairs settled too slowly at the Rf that met the ripple.
* Predicted ripple, ff_cold: 4.00 mV.
* Predicted settling, ss_room: 38.5 us.

xdiode, xwide, xreference
-------------------------

1/1 um and 8 x 1/1 um, res_xhigh_po 0.35 x 165.4 um.

* Chosen: Iref 58.7 nA at tt_room, unit gm/ID 24.2 /V, Rref 1220 kohm.
* Set by: the unit length gives the best screened margin with the chosen M1; Iref puts the reference and start-up at half their ff_hot budget (0.8 uA); Rref solved from the tables with the wide side's body effect.
* Rejected: unit length 2 um: screened margin 4.9 %.
* Rejected: unit length 4 um: screened margin 4.7 %.
* Rejected: K = 8 is kept from the first cut: a smaller K raises the share of the pair's threshold mismatch in Iref.
* Predicted reference and start-up, ff_hot: 0.393 uA.

xmirror, xreturn, xoutput
-------------------------

8 x 1/8 um (diode and return), 3 x 1/8 um (output).

* Chosen: ratio 3:8, L 8 um, gm/ID 17.0 /V.
* Set by: the ratio comes closest to the replica current over the reference target with at most 8 fingers; L is the shortest whose output differs from its diode by at most 5 % at every corner with gm/ID at most 17 /V.
* Rejected: L 2 um: output error 31.9 %, gm/ID 19.0 /V.
* Rejected: L 4 um: output error 12.3 %, gm/ID 18.1 /V.
* Rejected: L 12 um: output error 2.2 %, gm/ID 16.1 /V.
* Predicted replica current, ff_hot: 0.0320 uA (budget 0.4 uA).

xleak1 to xleak4, xsense, xkick
-------------------------------

4 x pfet 1/20 um in series, 10 x 1/1 um, 1/1 um.

* Chosen: pull-up 103 nA to 235 nA.
* Set by: the pull-up is the weakest that the tables hold (L 20 um, their longest); the sense device is the fewest unit fingers that sink 2 times the pull-up at every corner; the kick device is off while the reference runs and is not sized by a figure.
* Rejected: 9 sense fingers: below 2 times the pull-up at one corner at least.
* Predicted worst sense ratio: 2.09.

Predicted figures
-----------------

=========  ==========  ===========  =============  =============  ===========  =============  ========
Corner     cg (mV/dB)  avc_min (V)  out 20 mV (V)  flatness (mV)  ripple (mV)  settling (us)  AVC (uA)
=========  ==========  ===========  =============  =============  ===========  =============  ========
tt_room    19.81       0.747        1.147          1.95           1.53         29.7           1.021
tt_cold    24.73       0.656        1.156          2.50           1.85         29.7           1.225
tt_hot     16.80       0.800        1.140          1.59           1.33         29.7           0.902
ss_room    20.46       0.737        1.149          1.23           0.74         38.5           0.910
ss_cold    25.53       0.643        1.158          1.57           0.91         38.5           1.094
ss_hot     17.29       0.793        1.141          0.99           0.65         38.5           0.801
ff_room    18.85       0.762        1.146          3.18           3.31         22.2           1.154
ff_cold    23.50       0.675        1.155          4.08           4.00         22.2           1.380
ff_hot     16.05       0.811        1.138          2.59           2.91         22.2           1.026
sf_room    19.75       0.749        1.148          1.95           1.52         29.7           1.017
sf_cold    24.59       0.659        1.157          2.49           1.84         29.7           1.217
sf_hot     16.75       0.802        1.140          1.58           1.33         29.7           0.899
fs_room    19.88       0.745        1.147          1.96           1.53         29.7           1.025
fs_cold    24.83       0.653        1.156          2.51           1.86         29.7           1.231
fs_hot     16.90       0.797        1.139          1.59           1.34         29.7           0.909
=========  ==========  ===========  =============  =============  ===========  =============  ========

Output against amplitude
------------------------

The predicted AVC output (V) at the gain's frequency, with the wiring budget at M1's gate.

=========  =======  =======  =======
Amplitude  tt_room  ss_cold  ff_hot 
=========  =======  =======  =======
0 mV       1.150    1.161    1.140
10 mV      1.149    1.160    1.140
20 mV      1.147    1.158    1.138
50 mV      1.133    1.142    1.125
100 mV     1.073    1.072    1.074
150 mV     0.952    0.917    0.975
200 mV     0.751    0.647    0.817
=========  =======  =======  =======
