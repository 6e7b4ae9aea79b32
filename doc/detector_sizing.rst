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
* Predicted worst gain: conversion_gain 15.97 at ff_hot (+6.4 %).
* Predicted worst headroom: avc_headroom 0.6444 at ss_cold (+7.4 %).
* Predicted mismatch, M1 and replica: 18.8 mV of 29.1 mV on the output at 200 mV and 0.71 of 1.10 mV/dB on the gain (tt_room).

xload
-----

res_xhigh_po 0.35 x 54.8 um.

* Chosen: RL 404 kohm at tt_room.
* Set by: RL equalises the worst gain and the worst headroom margin: first from the screen, then re-centred on the full prediction at every corner (55 um before).
* Rejected: a longer RL raises the gain and lowers the headroom, which is then the worse margin.
* Predicted AVC current at 200 mV, ff_hot: 1.144 uA (budget 1.5 uA).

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
* Predicted ripple, ff_cold: 3.42 mV.
* Predicted settling, ss_room: 42.8 us.

xdiode, xwide, xreference
-------------------------

1/1 um and 8 x 1/1 um, res_xhigh_po 0.35 x 160.4 um.

* Chosen: Iref 59.6 nA at tt_room, unit gm/ID 24.2 /V, Rref 1183 kohm.
* Set by: the unit length gives the best screened margin with the chosen M1; Iref puts the reference and start-up at half their ff_hot budget (0.8 uA); Rref solved from the tables with the wide side's body effect.
* Rejected: unit length 2 um: screened margin 4.9 %, below the chosen 6.8 %.
* Rejected: unit length 4 um: screened margin 4.7 %, below the chosen 6.8 %.
* Rejected: K = 8 is kept from the first cut: a smaller K raises the share of the pair's threshold mismatch in Iref.
* Predicted reference and start-up, ff_hot: 0.395 uA.
* Predicted mismatch, unit and wide device: 17.1 mV of 29.1 mV on the output at 200 mV and 0.65 of 1.10 mV/dB on the gain (tt_room).

xmirror, xreturn, xoutput
-------------------------

2 x 1/8 um (diode and return), 2 x 1/8 um (output).

* Chosen: ratio 2:2, L 8 um, gm/ID 13.1 /V.
* Set by: the ratio comes closest to the replica current over the reference target with at most 5 fingers on the diode, since each finger is a device that the benches evaluate on the extracted netlist; L is the shortest whose output differs from its diode by at most 5 % at every corner with gm/ID at most 17 /V. The output grew from 1 to 2 fingers with the replica.
* Rejected: L 2 um: output error 13.8 %, gm/ID 16.8 /V, its error is above 5 %.
* Rejected: L 4 um: output error 5.7 %, gm/ID 15.2 /V, its error is above 5 %.
* Rejected: L 12 um: output error 1.0 %, gm/ID 11.8 /V, longer than L 8 um, which meets both.
* Predicted replica current, ff_hot: 0.0859 uA (budget 0.4 uA).
* Predicted mismatch, diode, return and output: 14.1 mV of 29.1 mV on the output at 200 mV and 0.53 of 1.10 mV/dB on the gain (tt_room).

xleak1 to xleak4, xsense, xkick
-------------------------------

4 x pfet 1/20 um in series, 12 x 1/1 um, 1/1 um.

* Chosen: pull-up 103 nA to 235 nA.
* Set by: the pull-up is the weakest that the tables hold (L 20 um, their longest); the sense device has the fewest fingers that sink 2 times the pull-up at every corner with its drain at 0.2 V; the kick device is off while the reference runs and is not sized by a figure.
* Rejected: sense L 0.51 um: 16 fingers, more than 12.
* Rejected: sense L 0.71 um: 13 fingers, more than 12.
* Rejected: 11 sense fingers: below 2 times the pull-up at one corner at least.
* Predicted worst sense ratio: 2.14.

xrquiet, xcquiet
----------------

res_xhigh_po 0.35 x 308.9 um, cap_mim_m3_1 20 um.

* Chosen: 2.28 Mohm at tt_room.
* Set by: the sinks' gates sit behind this filter from the replica's node, which carries the tone that leaks through Rb; the resistor attenuates the lowest tone (1 MHz) 10 times with the capacitor and the gates at ff_hot, the corner with the least capacitance. Without it the tone moves the OTA's tail, which couples back into the AVC's output.

xina, xinb
----------

8 x 1/4 um each.

* Chosen: gm/ID 22.3 /V at tt_room, offset sigma 3.45 mV (pair 1.42 mV, sources 2.43 mV, fold mirror 1.99 mV).
* Set by: the fewest fingers of pair, sources, their diode and fold mirror, then the least gate area, whose offset sigma meets the budget of 3.5 mV, among 2880 candidates whose sources keep the fold on, since each finger is a device that the benches evaluate on the extracted netlist; the sigma sums the pair, the sources and the fold mirror, each referred to the input by its gm over the pair's, with every finger drawn apart as in the extracted netlist.
* Rejected: 1 x 1/2 um pair with 2 source fingers over a diode of 1 and 1 x 1/8 um fold fingers: sigma 10.75 mV, over the budget.
* Rejected: 1 x 1/4 um pair with 2 source fingers over a diode of 1 and 1 x 1/8 um fold fingers: sigma 11.25 mV, over the budget.
* Rejected: 1 x 1/2 um pair with 2 source fingers over a diode of 1 and 1 x 1/12 um fold fingers: sigma 9.29 mV, over the budget.
* Rejected: 8 x 1/2 um pair with 4 source fingers over a diode of 3 and 4 x 1/16 um fold fingers: sigma 3.44 mV, 35 devices and 380 um2 of gate, more.
* Rejected: 8 x 1/4 um pair with 4 source fingers over a diode of 3 and 4 x 1/12 um fold fingers: sigma 3.47 mV, 35 devices and 380 um2 of gate, more.
* Rejected: 8 x 1/4 um pair with 4 source fingers over a diode of 3 and 4 x 1/16 um fold fingers: sigma 3.30 mV, 35 devices and 412 um2 of gate, more.
* Predicted offset sigma, tt_room: 3.45 mV (budget 3.5 mV).
* Predicted input ceiling, least margin: 104 mV over the highest AVC output at ff_hot (budget 50 mV).

xbiasn, xbiasp, xsrca, xsrcb
----------------------------

xbiasn 1/2.4 um, xbiasp 3 x 1/20 um, sources 4 x 1/20 um.

* Chosen: sources 42.9 nA each at tt_room against a tail of 32.8 nA, gm/ID 13.4 /V.
* Set by: xbiasn copies one finger of the replica, as the tail does, into a diode of fewer fingers than the sources, so that the side into which the pair steers its whole tail when avc_out falls keeps 15 % of the tail to spare at every corner and the tail stays in place; L is the longest in the tables, which gives the least gm/ID at that current; the fingers come from the offset search among the sources that keep that share.
* Rejected: 8 sources over a diode of 8: the fold keeps -9 % of the tail at sf_cold.
* Rejected: 6 sources over a diode of 6: the fold keeps -9 % of the tail at sf_cold.
* Rejected: 4 sources over a diode of 4: the fold keeps -10 % of the tail at sf_cold.
* Predicted sources' part of the offset: 2.43 mV.
* Predicted steered fold, least share: 18 % of the tail at sf_cold (budget 15 %).

xmira, xmirb
------------

2 x 1/20 um each.

* Chosen: 26.5 nA at tt_room, gm/ID 21.6 /V.
* Set by: the offset search; a longer mirror has the lower gm/ID and the larger area.
* Predicted fold mirror's part of the offset: 1.99 mV.

xcascn, xcascp, xcasa, xcasb
----------------------------

xcascn 1/2.4 um, xcascp 1/20 um, cascodes 1/1 um.

* Chosen: the pair's drains sit at 0.983 V at tt_room.
* Set by: the cascode length with the largest least margin of the input ceiling over the highest AVC output plus its gap, and of the sources' VDS over their saturation, at all corners; the bias diode is the longest pfet, so that its VSG exceeds the cascode's by about a saturation voltage.
* Rejected: 1/0.5 um: least margin -43 mV.
* Rejected: 1/2 um: least margin 27 mV.
* Rejected: 1/4 um: {'tt_room': (0.24068211008405177, 0.007213860632232172), 'tt_cold': (-inf, -0.0009270802041910775), 'tt_hot': (0.1849871053198811, 0.0024655768559588565), 'ss_room': (0.26084662448307144, 0.0004372584187540829), 'ss_cold': (0.3156915464714248, 0.0043438663365237135), 'ss_hot': (0.21646049730642486, 0.003922543240164278), 'ff_room': (0.2187857125584614, 0.006420405950547381), 'ff_cold': (0.27717142645928866, 0.005954977537220629), 'ff_hot': (-inf, -0.006501985019598477), 'sf_room': (0.21790074762093542, 0.0026557408315189823), 'sf_cold': (0.2721851479225799, 0.006565151722643811), 'sf_hot': (0.1639313527040121, 0.006253011586801249), 'fs_room': (0.2613903804885694, 0.0038072109294770007), 'fs_cold': (0.31988521807404974, 0.003774045098267842), 'fs_hot': (-inf, -0.009360427149635309)}.
* Predicted sources' VDS, tt_room: 217 mV.

xtail
-----

1/2.4 um.

* Chosen: 32.8 nA at tt_room.
* Set by: one finger of the replica, whose gate it shares, so that the OTA's current follows the bias.
* Predicted tail current, ff_hot: 47.4 nA.

xdrive, xsink, xmiller
----------------------

xdrive 1/4 um, xsink 2 x 1/2.4 um, xmiller cap_mim_m3_1 5 um.

* Chosen: vopa 0.335 V at sf_hot while the loop charges.
* Set by: the shortest second-stage pfet that, with some clamp, gives the stack's lower pfet 150 mV of overdrive at every corner while the loop charges; a shorter pfet loads out1 less. The Miller capacitor is the least MIM square that the layout draws: without it the loop charges the hold in bursts, and a larger one turns the loop round later after reset.
* Rejected: 1/1 um: least overdrive -218 mV with its best clamp.
* Rejected: 1/2 um: least overdrive -128 mV with its best clamp.
* Predicted least overdrive: 335 mV at sf_hot.

xclamp
------

1/0.5 um.

* Chosen: out1 0.579 V and vopa 0.080 V at ss_cold while the loop charges, 63 mV above where the second stage turns vopa up.
* Set by: an nfet diode from out1 to vopa that takes the first stage's tail while the loop charges, so that out1 stops near where the second stage turns the stack off in place of rising to vdd; the clamp of this second stage that leaves the least charge to move at turn-round, with 150 fF of wiring on out1, among those that keep the overdrive.
* Rejected: 1/1 um: 46.8 fC at turn-round, least overdrive 351 mV.
* Rejected: 1/2 um: 49.2 fC at turn-round, least overdrive 358 mV.
* Rejected: 1/4 um: 56.0 fC at turn-round, least overdrive 383 mV.
* Rejected: 1/8 um: 68.7 fC at turn-round, least overdrive 401 mV.
* Predicted turn-round, longest against Rz Cs: 5.92 us at ss_cold, 0.46 of Rz Cs (budget 0.5).

xlimit
------

6 x 1/20 um.

* Chosen: 65.2 nA at tt_room.
* Set by: the fewest fingers that let the hold follow 7.5 mV/us at the corner with the least current (33.8 nA); the limit also bounds the charge that the stack delivers before the loop turns round.

xch1, xftail
------------

xch1 1/8 um, xftail 1/4 um.

* Chosen: xch1 leaks 0.55 pA into the midpoint at tt_room with the hold at the lowest AVC output, and the follower's tail carries 21.4 nA.
* Set by: the shortest upper pfet, which charges the midpoint soonest, with the longest tail that keeps the follower's own error from that leakage within 2 mV at every corner.
* Predicted largest own error: 1.92 mV at fs_hot.

xch2, xfa, xfb, xfma, xfmb
--------------------------

xch2 1/16 um, follower 8 x 1/4 um with mirror 8 x 1/8 um.

* Chosen: follower error 3 sigma 5.9 mV at tt_room.
* Set by: the shortest lower pfet, then the follower of fewest fingers and least gate area, among 192, whose leakage into the hold at 3 sigma of the follower's error, with the shortest reset device that closes the budget, stays within 20 pA at fs_hot and sf_hot; the follower's shortfall near the top of its range counts too.
* Predicted hold leakage, fs_hot: 19.41 pA.
* Predicted hold leakage, sf_hot: 2.87 pA.

xzero
-----

res_xhigh_po 0.35 x 340.1 um.

* Chosen: 2.51 Mohm at tt_room.
* Set by: drops at the limit current (46.6 nA at sf_cold) the input at which the pair steers 90 % of its tail (117 mV there), a zero that turns the stack off before the hold reaches its input; sf_cold needs the longest resistor.

xcs
---

cap_mim_m3_1 3 x 25.7 um.

* Chosen: 4.01 pF at tt_room.
* Set by: the most of its range (4 pF), since the hold's overshoot after reset and the kick that the OTA's pair gives it when avc_out falls both shrink as Cs grows; the worst leakage (19.41 pA) over a 4.5 ms sweep would drift 45 mV on 1.94 pF.
* Predicted droop over 200 us, fs_hot: 0.968 mV.
* Predicted droop over 200 us, sf_hot: 0.143 mV.

xcompare, xcompload, xinvp, xinvn
---------------------------------

xcompare 1/16 um, xcompload 2 x 1/2.4 um, inverter 1/1 um.

* Chosen: xcompare carries 22 % of its load at sf_hot while the loop charges.
* Set by: the shortest comparator pfet on out1 that carries at most 33 % of its load where the second stage's pfet carries the sink's current, the level of out1 while the loop charges; out1 falls to ground once the hold passes avc_out, so peak follows the charging.

xrhold, xravc, xrout1
---------------------

xrhold 1/16 um, xravc 1/1 um, xrout1 1/2 um.

* Chosen: xrhold leaks 2.84 pA at sf_hot.
* Set by: xrhold is the shortest that keeps the hold node within its leakage budget with the stack; xravc pulls the AVC's output far below its filter resistor; xrout1 pulls out1 low, so that the second stage holds vopa at vdd while rst is high.
* Predicted highest AVC output, fs_hot: 1.145 V.
* Predicted highest AVC output, sf_hot: 1.147 V.

Predicted figures
-----------------

=========  ==========  ===========  =============  =============  ===========  =============  ========
Corner     cg (mV/dB)  avc_min (V)  out 20 mV (V)  flatness (mV)  ripple (mV)  settling (us)  AVC (uA)
=========  ==========  ===========  =============  =============  ===========  =============  ========
tt_room    19.52       0.743        1.138          1.59           1.34         33.4           1.120
tt_cold    24.21       0.658        1.148          2.11           1.60         33.6           1.327
tt_hot     16.75       0.790        1.128          1.28           1.19         33.3           1.007
ss_room    20.22       0.733        1.140          1.16           0.66         42.8           1.000
ss_cold    25.08       0.644        1.150          1.51           0.79         43.0           1.187
ss_hot     17.29       0.782        1.130          0.93           0.58         42.7           0.895
ff_room    18.52       0.759        1.136          2.09           2.88         25.3           1.265
ff_cold    22.95       0.678        1.146          2.80           3.42         25.5           1.493
ff_hot     15.97       0.802        1.127          1.69           2.58         25.3           1.144
sf_room    19.45       0.745        1.139          1.60           1.34         33.3           1.115
sf_cold    24.06       0.662        1.149          2.12           1.59         33.5           1.317
sf_hot     16.71       0.792        1.129          1.29           1.19         33.3           1.003
fs_room    19.58       0.741        1.137          1.58           1.34         33.5           1.125
fs_cold    24.33       0.655        1.148          2.09           1.60         33.6           1.334
fs_hot     16.81       0.788        1.128          1.28           1.20         33.3           1.012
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
replica         71.4      1.10            29.1              +11.9 %                          +11.7 %
==============  ========  ==============  ================  ===============================  ============================

Each binding row at its worst corner, less three sigma predicted there:

===============  ============  ======  ===========  ============  ===========
Row              Worst corner  Figure  Sigma there  Less 3 sigma  Limit
===============  ============  ======  ===========  ============  ===========
conversion_gain  ff_hot        15.97   0.79         13.60         15.00 mV/dB
avc_headroom     ss_cold       0.644   0.041        0.520         0.600 V
===============  ============  ======  ===========  ============  ===========

Peak detector budgets
---------------------

The OTA's budgets at each corner from the tables, with its input at the highest AVC output there, raised by the AVC's spread over mismatch. The leakage is that into the hold node with the follower three sigma off, and the current is that of the OTA, the follower and the output stage.

=======  ==============  ===========  ================  =================  =================  ==============  ===============  ==========  ============  ===================  ============
corner   highest in (V)  ceiling (V)  steered fold (%)  charging out1 (V)  charging vopa (V)  overdrive (mV)  turn-round (us)  Rz Cs (us)  leakage (pA)  follower error (mV)  current (uA)
=======  ==============  ===========  ================  =================  =================  ==============  ===============  ==========  ============  ===================  ============
tt_room  1.156           1.357        31                0.761              0.305              415             3.74             10.06       0.09          5.9                  0.320
tt_cold  1.166           1.439        27                0.656              0.166              431             4.45             10.06       0.00          5.8                  0.256
tt_hot   1.146           1.282        33                0.847              0.419              407             3.34             10.06       2.06          6.0                  0.379
ss_room  1.157           1.386        28                0.686              0.221              408             4.89             12.99       0.04          5.9                  0.268
ss_cold  1.168           1.464        23                0.579              0.080              425             5.92             12.99       0.00          5.8                  0.212
ss_hot   1.148           1.323        31                0.773              0.336              399             4.31             12.99       0.85          6.1                  0.319
ff_room  1.154           1.327        33                0.832              0.386              425             2.82             7.55        0.33          5.8                  0.391
ff_cold  1.164           1.411        30                0.729              0.248              440             3.28             7.55        0.00          5.8                  0.317
ff_hot   1.144           1.249        35                0.917              0.499              418             2.55             7.55        7.30          6.0                  0.460
sf_room  1.156           1.343        24                0.623              0.222              343             3.64             10.06       0.18          6.0                  0.311
sf_cold  1.167           1.422        18                0.517              0.082              360             4.38             10.06       0.00          5.8                  0.247
sf_hot   1.147           1.270        28                0.709              0.335              335             3.22             10.06       2.87          6.1                  0.370
fs_room  1.155           1.369        38                0.902              0.392              489             3.85             10.06       1.07          5.8                  0.329
fs_cold  1.165           1.452        35                0.798              0.252              506             4.53             10.06       0.00          5.7                  0.266
fs_hot   1.145           1.301        40                0.940              0.509              478             2.96             10.06       19.41         5.9                  0.389
=======  ==============  ===========  ================  =================  =================  ==============  ===============  ==========  ============  ===================  ============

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
