Detector
========

The detector turns the amplitude of the sensor tone into a DC level and
holds the highest level of a sweep. It has three parts. The
amplitude-to-voltage converter (AVC) rectifies the tone in a square-law
nfet. The peak detector holds the AVC output. The bias block is a
beta-multiplier reference that feeds both. All three are built and sized by
quill-sizer (``quill-sizer size detector``). The tool's decision record
for every device is in "Detector sizing", and its method in "The sizing
tool".

The design follows "A 20 GHz Power Detector with 176 mV/dB Conversion
Gain", section III.A (AVC) and section III.B (peak detector), moved to
sky130 at 1.2 V. Two changes from the paper's AVC were needed at 1.2 V.
The load is a res_xhigh_po resistor in place of a triode pfet, and the
output filter has two RC sections behind the drain capacitor. Both are
explained below.

Ports
-----

============  =========  ==============================================================
Port          Direction  Function
============  =========  ==============================================================
vdd, vss      supply     1.2 V and ground
in            input      sensor tone, AC-coupled inside the AVC
rst           input      reset, active high. It stays high until the channel is selected
                         and the starting tone has settled at the input
avc_out       output     AVC output, for test and for the benches
hold          output     held level
peak          output     high while the hold capacitor is being charged
============  =========  ==============================================================

The tone at ``in`` may sit at any DC level, since the AVC couples it
through a capacitor. Behind the mux it sits at half the supply.

Amplitude-to-voltage converter
------------------------------

M1 (nfet_01v8_lvt, four fingers of 1/2.4 um) has its gate coupled to ``in``
through Cc and biased at Vb through Rb. Vb is the gate voltage of a
diode-connected replica, two fingers of the same size, fed by the bias
block. M1's idle current is therefore about twice the replica current and
tracks it over process and temperature. M1 idles in weak inversion, at a
gm/ID of 24 /V at tt_room, so it conducts for about half of each period
at 200 mV and rectifies the tone. Its mean current flows through the load
RL and lowers the drain voltage as the amplitude grows.

Every device is drawn as fingers of the tables' width, 1 um, since the
tables hold one finger and a finger of another width does not scale (see
"Lookup tables"). The first cut, sized by hand, used 0.5 um fingers
that the tables cannot predict.

==========  ==============  ======================  ==================================
Instance    Device          Size                    Role
==========  ==============  ======================  ==================================
xm1         nfet_01v8_lvt   1/2.4 um, m=4           square-law rectifier M1
xreplica    nfet_01v8_lvt   1/2.4 um, m=2           sets Vb, half of M1
xcbias      cap_mim_m3_1    15.2 x 15.2 um          Cb, 0.47 pF, holds Vb against the tone
xrbias      res_xhigh_po    0.35 x 370 um           Rb, 2.73 Mohm
xcouple     cap_mim_m3_1    25.5 x 25.5 um, m=2     Cc, 2.63 pF
xload       res_xhigh_po    0.35 x 54.8 um          RL, 404 kohm
xcdrain     cap_mim_m3_1    22.3 x 22.3 um, m=2     drain capacitor, 2.02 pF
xrfilter    res_xhigh_po    0.35 x 412.5 um         first RC section, 3.04 Mohm
xcfilter    cap_mim_m3_1    18.6 x 18.6 um          first RC section, 0.70 pF
xrout       res_xhigh_po    0.35 x 412.5 um         second RC section, 3.04 Mohm
xcout       cap_mim_m3_1    18.6 x 18.6 um          second RC section, 0.70 pF
==========  ==============  ======================  ==================================

The values are at tt_room, from the tool's passives run. The tool chose
M1's length, idle gm/ID and width together, as the candidate with the
largest smallest margin of conversion_gain and avc_headroom over the
fifteen corners (6.9 percent in its screen), and then re-centred RL on the
full prediction so that the worst gain (ff_hot) and the worst headroom
(ss_cold) have nearly equal margins. The replica then doubled for
mismatch (see `Mismatch`_), and RL was re-centred once more with the
mismatch rows counted. Cc keeps the tone loss at M1's gate within
3 percent with 40 fF of wiring. Rb keeps the high-pass corner at 30 kHz
at most, and Cb keeps the tone that leaks to the replica within 20 mV at
1 MHz and 200 mV.

Cb keeps the tone off the replica. Without it a large part of the tone
reaches Vb through Rb, the replica rectifies it and Vb falls. In a
schematic run of the first cut (RL of 57.4 um) at tt_room, removing Cb cut
the conversion gain from 19.3 mV/dB to 9.3 mV/dB. The tone that still
leaks is rectified by the replica at the low end of the band, which is
why the output at 200 mV is 6 mV to 24 mV higher at 1 MHz than at
10 MHz (flatness_200m in `Results`_).

Why the load is a resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper loads M1 with a triode pfet whose gate is grounded. At 1.2 V its
overdrive is the supply less the pfet threshold, and the kit's
pfet_01v8_lvt threshold runs from 0.21 V (fs) to 0.55 V (sf) at 27 C, in
ngspice operating points at 1/1 um. In a DC sweep the large-signal
resistance of a 0.42/4 um pfet at a 0.5 V drop spans 254 kohm (fs, -40 C)
to 551 kohm (sf, -40 C), and at sf and -40 C the pfet leaves the triode
region near 0.6 V of output. The kit's sf corner pairs this slow pfet with
a fast nfet, so M1's current rises where the load is weakest.

At 200 mV M1 is above threshold for most of its conduction angle, and
its mean current depends on its beta more than on its bias. So the drop
across a pfet load follows the pfet's spread, which no bias scheme on a
res_xhigh_po reference can track. The study in studies/avc_load.py shows
this. It models the AVC and the reference quasi-statically in ngspice at
all fifteen corners (M1's current averaged over sixteen phases of the tone
and solved against the load) and scores a size by its smallest margin
against conversion_gain, avc_headroom and the ff_hot current budgets. We
ran it with seed 1 and 150 search steps, and made three attempts with the
pfet's gate grounded and two with it biased.

=======  ===========================================  ======================
Attempt  What was varied                              Worst corner
=======  ===========================================  ======================
1        the architecture's first estimate, M1 at     2.35 mV/dB, 0.015 V
         four fingers of 0.5/2 um and the load at     at 200 mV
         0.42/10 um
2        60 random sizes of M1's length, the load's   6.36 mV/dB, 0.476 V
         length, the reference resistor and the       at 200 mV
         replica current
3        150 steps of a local search from the best    6.51 mV/dB, 0.272 V
         of attempt 2                                 at 200 mV
4        the gate from a diode-connected pfet, fed    8.18 mV/dB at ss_hot,
         by an nfet mirror from a resistor: 60        0.350 V at 200 mV at
         random sizes, then 150 steps of a local      sf_cold
         search from each of the best three
5        the gate from a replica servo, searched as   7.81 mV/dB at ss_hot,
         attempt 4                                    0.315 V at 200 mV at
                                                      sf_cold
=======  ===========================================  ======================

Attempts 4 and 5 bias the load's gate instead of grounding it. In attempt
4 a res_xhigh_po resistor feeds an nfet mirror, whose output draws its
current through a long diode-connected pfet in strong inversion, and the
load shares that pfet's gate, so that the gate follows the pfet's
threshold. All its devices are real. In attempt 5 an amplifier holds a
one-finger replica of the load, which carries a copy of the reference
current, at the drop that the same copy makes across a res_xhigh_po
resistor, and drives the gates of the replica and of the load, which is
fingers of the replica in parallel. The amplifier is ideal (a gain of
1000, an output from ground to vdd and no supply current), and the rest is
real. Attempts 1 to 3 count the ff_hot currents only in the score, and
attempt 3 draws 1.58 uA at ff_hot, over the AVC's 1.5 uA. Attempts 4 and 5
are sized within the block's ff_hot budgets, which are 1.5 uA for M1's
branch, 0.4 uA for the replica, 0.8 uA for the reference, and 0.4 uA,
half the reserve, for the load's bias.

In the best size of attempt 4, M1 has four fingers of 0.5/3.24 um,
the load is 0.42/1.41 um, the diode 0.42/18.19 um, the feed resistor
0.35 x 752 um and the mirror 0.42/4 um into 0.42/7.48 um, with 1.14 uA in
M1's branch and 0.23 uA of bias at ff_hot. In that of attempt 5, M1 has
four fingers of 0.5/1.09 um, the load is six fingers of 0.42/12.99 um, the set resistor
0.35 x 125.7 um and both copies of the reference current from nfets of
1/2.87 um, with 1.38 uA and 0.34 uA.

Both fail at the other end of the corners from the grounded load. Sized so
that the gain at 85 C reaches 7.8 to 8.9 mV/dB, they leave the load
saturated at ss_cold and sf_cold, where pfet_01v8_lvt's threshold is
highest. At sf_cold the load's gate sits at 0.18 V in attempt 4 and 0.02 V
in attempt 5, the output at 200 mV falls to 0.35 V and 0.32 V, and the
gain there reads 41 and 43 mV/dB. The servo's gate already reaches ground
at sf_hot, and it matches the load to the resistor only at the replica's
drop, and away from that drop the pfet's own curve returns.

Attempts 4 and 5 come from ``.venv/bin/python studies/avc_load.py
--workers 3`` in the working tree after commit 1fb586b, which took 55
minutes with three ngspice runs at once on a shared machine, 38 of them
for attempts 4 and 5. The same run gave again the figures of attempts 1 to
3 and of the resistor loads below. ``--schemes diode servo`` runs attempts
4 and 5 alone.

No pfet size, with its gate grounded or biased, met conversion_gain or
avc_headroom at the worst corner. From one start the same local search met
both with a res_xhigh_po load on the
first cut, with a smallest margin of 7.6 percent (16.34 mV/dB and 0.646 V
at the worst corners), because the load and the reference resistor are the same
material. The reference current goes as Ut/R and the drop as the
current times RL, so the sheet resistance and its temperature coefficient
cancel. What remains is the temperature dependence of M1's rectification.
The conversion gain falls from 24 mV/dB at -40 C to 16 mV/dB at 85 C, and
the output at 200 mV rises from 0.65 V to 0.79 V. A res_high_po load,
whose temperature coefficient has the opposite sign, reached 9.5 percent
with a resistor seven times as long. We kept res_xhigh_po for the smaller
area and a single resistor type in the detector.

With a resistor load the drain node stays resistive at any output level,
and by hand M1 stays saturated down to about 0.3 V. The avc_headroom row's 0.6 V
floor therefore no longer marks a physical limit of this circuit, but it
still catches an M1 that is too wide, which the planted fault tests.

The AVC's current at 200 mV is largest at ff_cold, where M1's mobility is
highest, not at ff_hot (see `Supply budget`_).

Output filter
~~~~~~~~~~~~~

The drain capacitor and two RC sections form a three-pole ladder. Its
time constants at tt_room are 0.64 us, 0.94 us and 6.21 us (the tool's
ladder model), and 0.83 us, 1.21 us and 8.04 us at ss_cold. The slowest
sets the settling, which the tool predicts at 30.3 us to 1 percent at
tt_room and 39.2 us at ss_room and ss_cold, against the budget of 40 us.
The tool chose the filter with the least area that keeps the ripple
within 2.5 mV at tt_room and within 4 mV (80 percent of the ripple row)
at ff_cold, the worst corner, and the settling within 40 us at tt_room
and at the corner of the slowest passives. Resistors cost far less area
than MIM capacitors per unit of time constant, so the sections use long
resistors and small capacitors: 3.4 pF of filter capacitance against
7.7 pF in the first cut.

The ripple at avc_out goes as 1/(Rf^2 * Cd * Cf^2), since RL cancels once
the poles lie well below 1 MHz. It is highest at ff_cold, where the
capacitors are low and M1's fundamental is largest.

Bias
----

The reference is a beta multiplier. Two nfet_01v8_lvt branches, one unit
(1/1 um) and eight units with the reference resistor Rref in their source,
are forced to equal current by a pfet mirror. The wide side's body is at
vss, and the tool solves the current from the tables with the body effect
of the wide side's source. In weak inversion the current would be

    Iref = Ut * ln(8) / Rref

which is 45 nA with Rref = 1183 kohm (res_xhigh_po, 0.35 x 160.4 um). The
unit device runs at a gm/ID of 24 /V, in weak inversion near its edge,
which raises the current, and the tool predicts 59.6 nA at tt_room. The
current is roughly proportional to absolute temperature and inversely
proportional to the sheet resistance. A third pfet, as wide as the
mirror's diode, sources Iref into the replica.

================  ==============  ==================  ==============================
Instance          Device          Size                Role
================  ==============  ==================  ==============================
xdiode            nfet_01v8_lvt   1/1 um              beta multiplier, unit side
xwide             nfet_01v8_lvt   1/1 um, m=8         beta multiplier, wide side
xreference        res_xhigh_po    0.35 x 160.4 um     Rref
xmirror, xreturn  pfet_01v8_lvt   1/8 um, m=2         mirror
xoutput           pfet_01v8_lvt   1/8 um, m=2         replica current
xleak1 to xleak4  pfet_01v8_lvt   1/20 um each        start-up pull-up, in series
xsense            nfet_01v8_lvt   1/1 um, m=12        start-up sense
xkick             nfet_01v8_lvt   1/1 um              start-up device
================  ==============  ==================  ==============================

The tool chose the unit length of 1 um for the best screened margin of
the AVC rows, and set Iref so that the reference and the start-up take
half of their budget at ff_hot. The mirror has at most five fingers on its
diode, since each finger is a device that the benches evaluate on the
extracted netlist. Its length of 8 um is the shortest whose output differs
from its diode by at most 5 percent at every corner, since the output
pfet's drain sits about 0.4 V lower than the diode's. The mismatch stage
kept the unit length and the mirror's length, since doubling the replica
with the mirror's output promised more margin per um2 of gate (see
`Mismatch`_).

The reference has a second stable state with no current. The four long
pfets in series pull the node ``start`` up with 103 nA (sf_cold) to
235 nA (fs_hot), as the tool predicts from the tables. While the reference
is off, ``start`` turns on xkick, which pulls the pfet gates down and
starts the current. Once the reference runs, xsense mirrors twelve units
of the reference and sinks at least 2.14 times the pull-up at every
corner, so ``start`` sits near ground and xkick is off. The pull-up is the
weakest that the tables hold (20 um, their longest length), and the sense
device has the fewest fingers that sink twice the pull-up. A shorter
sense device would need more fingers, since the kit's nfet_01v8_lvt
carries less current per finger at 0.51 um and 0.71 um at this bias.

The amplitude bench ramps the supply from 0 V with uic, so the reference
must start in every run. In a schematic run of the first cut without
xkick it stayed off at seven of the fifteen corners, and the planted fault
startup_removed is caught on the sized design too.

Supply budget
~~~~~~~~~~~~~

The branch currents are stated at ff_hot, where the reference current is
highest. The table gives the tool's prediction and the current measured in
the prediction check on the schematic at ff_hot (``quill-sizer check
detector`` at commit 1fb586b).

=========================  ==============  ==========  ==========
Branch                     Budget, ff_hot  Predicted   Measured
=========================  ==============  ==========  ==========
reference and start-up     0.8 uA          0.395 uA    0.395 uA
replica for Vb             0.4 uA          0.086 uA    0.086 uA
AVC at 200 mV              1.5 uA          1.178 uA    1.179 uA
=========================  ==============  ==========  ==========

The AVC branch is larger at ff_cold, where M1's mobility is highest: the
tool predicts 1.49 uA there, and the sign-off run's supply current at
200 mV is largest at ff_cold too.

Mismatch
--------

The kit draws a threshold shift for each transistor finger, so each
matched device spreads the output at 200 mV and the conversion gain. The
two mismatch rows hold them over 40 samples at tt_room. The tool predicts
each device's part from the kit's coefficients (see "The sizing tool",
section Mismatch) and sizes for a 10 percent margin with the worst sample
taken as the nominal less 2.5 sigma. On the nominal sizing, the netlist
of commit 9687156, it predicted 33.9 mV and 1.27 mV/dB at tt_room,
margins of 9.3 and 9.7 percent. The unit device of the reference and the
replica carried the largest parts of the output's sigma (16 mV and
22 mV, the tool's prediction of that netlist). Re-centring RL alone only
evened the two margins at 9.5 percent, and doubling the replica with the
mirror's output promised the most margin per um2 of gate, so the tool
took it. That gave 29.1 mV and 1.09 mV/dB, margins of 11.7 and 11.8
percent, for 10 um2 more gate (``quill-sizer size detector`` at commit
1fb586b, whose steps are in "Detector sizing").

The sign-off run at commit 1fb586b measured the 40 samples on the
extracted netlist. Both rows keep more than their target margin.

========================  ============  ============  ===========  ===========
Row                       Predicted     Measured      Worst of 40  Limit
                          sigma         sigma
========================  ============  ============  ===========  ===========
conversion_gain_mismatch  1.095 mV/dB   0.948 mV/dB   17.97 mV/dB  15 mV/dB
avc_headroom_mismatch     29.1 mV       25.1 mV       0.692 V      0.6 V
========================  ============  ============  ===========  ===========

The prediction is 16 percent high on both figures, inside the check's
40 percent (``quill-sizer check detector --samples`` on that run's values,
which CI repeats after every sign-off run). The 200 samples below show
that these 40 are a low draw and not a bias of the method. The worst samples are 19.8 and
15.3 percent above their limits.

The tool also reports each binding row at its worst corner less three
sigma predicted there, our goal beyond the specification. These are
13.58 mV/dB at ff_hot and 0.520 V at ss_cold, so neither reaches its
limit at three sigma. A study of 40 samples at fs_cold and ff_hot on the extracted netlist
(``signoff sim signoff/detector.toml amplitude --corner fs_cold --samples
40``, and the same at ff_hot, at commit 1fb586b, outside CI) shows what
the mismatch rows would see at those corners.

=======  ===================  ===========  ===========  =============
Corner   Figure               Predicted    Measured     Worst of 40
                              sigma        sigma
=======  ===================  ===========  ===========  =============
fs_cold  conversion gain      1.53 mV/dB   1.33 mV/dB   22.06 mV/dB
fs_cold  output at 200 mV     37.9 mV      32.8 mV      0.589 V
ff_hot   conversion gain      0.79 mV/dB   0.68 mV/dB   14.94 mV/dB
ff_hot   output at 200 mV     22.8 mV      19.5 mV      0.760 V
=======  ===================  ===========  ===========  =============

One sample of 40 misses at each of these corners, the output at 200 mV at
fs_cold by 11 mV and the gain at ff_hot by 0.06 mV/dB. The specification
holds mismatch at tt_room only, so neither is a failed row, but a part
made at these corners would show it. The prediction is 14 to 17 percent
high at both corners too.

Sigma over 200 samples
~~~~~~~~~~~~~~~~~~~~~~

At 40 samples the measured sigma came out 14 to 17 percent below the
prediction at all three corners. The sigma of 40 samples scatters by about
11 percent, so we ran 200 samples at tt_room once, outside CI, on the
extracted netlist (``signoff sim signoff/detector.toml amplitude --corner
tt_room --samples 200`` at commit dc7789d, whose netlist, layout and bench
are those of commit 1fb586b). The run took 13 min 49 s with four ngspice
runs at once. ``.venv/bin/python studies/sigma_samples.py
build/signoff/detector.sim.amplitude/spec/values.csv`` reads that run's
values and prints the sample sigma, its 90 percent interval by the
chi-square law, and the tool's prediction. ``--first 40`` gives the same
for samples 1 to 40.

================  ========  ===========  ===========  ====================  ===========
Figure            Samples   Mean         Sigma        90 percent interval   Predicted
                                                      of the sigma          sigma
================  ========  ===========  ===========  ====================  ===========
conversion gain   1 to 200  19.50 mV/dB  1.120 mV/dB  1.035 to 1.221 mV/dB  1.095 mV/dB
conversion gain   1 to 40   19.55 mV/dB  0.948 mV/dB  0.802 to 1.168 mV/dB  1.095 mV/dB
output at 200 mV  1 to 200  0.745 V      29.6 mV      27.3 to 32.3 mV       29.1 mV
output at 200 mV  1 to 40   0.744 V      25.1 mV      21.2 to 30.9 mV       29.1 mV
================  ========  ===========  ===========  ====================  ===========

Over 200 samples the prediction lies inside both intervals, 2.3 percent
below the measured sigma of the gain and 1.6 percent below that of the
output. The run shows no bias of the method. At 90 percent confidence it
rules out a prediction more than about 6 percent high or 10 percent low.

The first 40 samples repeat the sign-off run's 40 exactly, with the same
sigma and the same worst samples (17.97 mV/dB at sample 13 and 0.692 V at
sample 10), because signoff draws sample N with seed N. In five blocks of
40, the 200 samples give a sigma of 0.948, 1.281, 1.184, 1.190 and
0.995 mV/dB on the gain and 25.1, 33.7, 31.3, 31.5 and 26.3 mV on the
output, so samples 1 to 40 are the lowest block. The studies at fs_cold and
ff_hot took the same seeds. At fs_cold the kit draws the same threshold
shift for every finger as at tt_room, less the corner's own shift (read
from the decks of samples 1 and 2 of a ``signoff sim`` run at fs_cold,
within 1e-11 V), so the low sigma at the three corners is one draw of
40 samples seen three times.

Over 200 samples the lowest gain is 15.71 mV/dB (sample 45) and the lowest
output 0.660 V (sample 70). These are 4.7 and 10.1 percent above the
specification's limits, and 3.4 and 2.9 sigma below the mean. The
mismatch rows hold 40 samples, and this run is not a sign-off.

Prediction check
----------------

``quill-sizer check detector`` runs one ngspice deck on the committed
netlist at tt_room, ss_cold and ff_hot, and prints the tool's prediction
beside the measured figure. The tolerances are in the block file. Every
figure is within its tolerance. The largest errors are 4.1 mV on
avc_min_v at ss_cold, 11.1 percent on flatness_200m at ff_hot, and
4.8 percent on the ripple (``quill-sizer check detector`` at commit
1fb586b).

=================  ==========  ==========  ==========  ==========  ==========  ==========  =========
Figure             tt_room                 ss_cold                 ff_hot                  Tolerance
-----------------  ----------------------  ----------------------  ----------------------  ---------
\                  Predicted   Measured    Predicted   Measured    Predicted   Measured
=================  ==========  ==========  ==========  ==========  ==========  ==========  =========
cg_mv_per_db       20.19       20.06       25.90       25.68       16.56       16.47       5 %
avc_min_v          0.7293      0.7315      0.6277      0.6318      0.7899      0.7909      20 mV
out_idle_v         1.141       1.141       1.153       1.153       1.129       1.129       20 mV
drop_20m_mv        3.021       2.940       3.304       3.180       2.700       2.640       25 %
drop_50m_mv        18.88       19.01       20.65       20.94       16.88       16.88       25 %
flatness_mv        1.919       2.070       1.735       1.800       2.162       2.380       25 %
flatness_200m_mv   15.24       16.85       15.80       17.37       15.60       17.55       25 %
ripple_mv          1.582       1.515       0.926       0.883       3.089       2.969       20 %
settling_us        30.40       31.34       39.35       40.35       22.75       23.79       15 %
i_avc_ua           1.153       1.152       1.222       1.218       1.178       1.179       10 %
=================  ==========  ==========  ==========  ==========  ==========  ==========  =========

The check also prints the outputs at 20 mV, 50 mV and 200 mV and the
reference, start-up and replica currents, all within 1 percent or 5 mV.
The small-amplitude drops are predicted as (1/2) * I'' * rL * Va^2 *
<cos^2>, with <cos^2> = 1/2 from the sympy derivation, and agree within
4 percent. The planted fault drop_half_average sets <cos^2> to 1, and the
check then reads about +105 percent on drop_20m_mv at tt_room.

The check runs its 10 MHz tones in a second transient at 5 ns. The
prediction of the wider-M1 fault's netlist collapses the output at
200 mV and raises the gain, which tests/test_prediction.py holds. On that
netlist the check fails, since with M1 in triode the drain ripple
modulates its current and the quasi-static mean no longer holds
(``quill-sizer check`` on a patched copy at commit 9687156, 12 of 32
figures outside at tt_room and ff_hot).

Hand check
~~~~~~~~~~

tests/test_avc.py runs the tool's averaging and load solve on a synthetic
table of an ideal square-law device (k = 200 uA/V^2, four fingers of
1/2 um, Vov = 0.3 V, rL = 25 kohm, so beta * rL = 10 /V) and compares the
conversion gain with the derivation's equation 4,

    CG = (1/2) * beta * rL * (Va_max^2 - Va_min^2) / 2 / 20 dB
       = 0.5 * 10 * (0.04 - 0.0004) / 2 / 20 = 4.95 mV/dB,

within 2 percent, and the small-amplitude drop with
(1/2) * beta * rL * Va^2 * (1/2) within 2 percent at 20 mV and 50 mV. A
factor of 2 in either breaks the test.

The first cut was sized by hand from the same derivation (commit 46010a6
and earlier), with the square law fitted to two ngspice DC sweeps at
tt_room and the reference current from Ut * ln 8 / Rref. The bench
figures are those of its sign-off run at tt_room at commit faa13f9, on the
extracted layout.

=====================  ============  ============  ======
Figure                 Hand          Bench         Error
=====================  ============  ============  ======
cg_mv_per_db           17.4 mV/dB    19.24 mV/dB   -10 %
avc_min_v              0.808 V       0.741 V       +9 %
idd_ua, idle           0.32 uA       0.430 uA      -26 %
idd_ua, 200 mV         1.11 uA       1.310 uA      -15 %
=====================  ============  ============  ======

The idle current is the largest miss. The weak-inversion formula put the
reference at 62 nA against 83 nA in the operating point, and the hand
calculation took M1's idle current as four times the replica's. In an
ngspice operating point of the first cut at tt_room, on the schematic, M1
carries 4.83 times the replica current, because its drain sits at 1.13 V
while the replica's drain, on its gate, sits at 0.43 V, and the short
0.5/1.48 um devices conduct more at the higher drain voltage. The tool
replaces both steps with table currents at each device's own drain
voltage.

Results
-------

The figures below are from ``signoff run signoff/detector.toml`` in the
CI run at commit c3a4165, on the netlist that Magic extracted with its
wiring resistance and capacitance (``parasitics = "rc"``) from the
generated layout (10529 um2). The run ended SIGNOFF OPEN, with the three peak detector rows
open and all three planted faults caught. avc_min is the lowest output at
200 mV over 1 MHz, 2 MHz and 10 MHz, which the locked avc_headroom row
reads.

==========  ========  ========  ========  ========  ========  ========  ========
Corner      cg        avc_min   flatness  ripple    idd idle  idd       flatness
                                                              200 mV    200 mV
            (mV/dB)   (V)       (mV)      (mV)      (uA)      (uA)      (mV)
==========  ========  ========  ========  ========  ========  ========  ========
tt_room     19.60     0.743     1.88      1.45      0.501     1.478     10.98
tt_cold     24.29     0.658     2.31      1.65      0.428     1.638     15.21
tt_hot      16.84     0.789     1.61      1.34      0.570     1.410     8.72
ss_room     20.21     0.733     1.57      0.87      0.412     1.288     8.77
ss_cold     24.99     0.647     1.88      0.98      0.342     1.424     12.06
ss_hot      17.32     0.782     1.35      0.81      0.476     1.227     6.99
ff_room     18.69     0.758     2.40      2.86      0.611     1.708     14.53
ff_cold     23.20     0.677     3.03      3.29      0.532     1.893     20.40
ff_hot      16.11     0.801     2.02      2.62      0.688     1.633     11.45
sf_room     19.52     0.745     1.87      1.45      0.441     1.415     11.04
sf_cold     24.12     0.663     2.30      1.64      0.360     1.562     15.28
sf_hot      16.79     0.791     1.61      1.34      0.515     1.353     8.77
fs_room     19.67     0.741     1.89      1.45      0.562     1.543     10.91
fs_cold     24.42     0.655     2.32      1.65      0.498     1.715     15.12
fs_hot      16.92     0.787     1.62      1.35      0.627     1.471     8.66
limit       >= 15     >= 0.6    <= 10     <= 5      <= 5      <= 5      none
==========  ========  ========  ========  ========  ========  ========  ========

The same run held the two mismatch rows over 40 samples at tt_room. The
lowest conversion gain was 17.98 mV/dB (sample 13) and the lowest avc_min
0.692 V (sample 10), against 15 mV/dB and 0.6 V (see `Mismatch`_).

The tool's sizing run predicted the worst corners with 40 fF of wiring at
M1's gate, 15.95 mV/dB at ff_hot and 0.644 V at ss_cold, against
16.11 mV/dB and 0.647 V after RC extraction. Before this issue the
detector was extracted with capacitance only. At commit 9687156 that
extraction gave 16.21 mV/dB at ff_hot, 0.641 V at ss_cold, and 16.30 mV/dB
and 0.660 V over the 40 samples. The resized replica and mirror output
kept the corner rows and widened both mismatch margins, from 8.7 and
10.0 percent to 19.8 and 15.3 percent.

Amplitude bench
~~~~~~~~~~~~~~~

The bench ramps the supply from 0 V with uic, waits 90 us for the
reference, the bias network and the filter to settle, and then steps
through the seven tones, each held until the output has settled to within
about 0.3 mV at ss_cold, the slowest corner. Each figure is the mean over
the last 5 us of its tone. The transient steps at 19.1 ns, 5.24 points of
the 10 MHz period. A step that divides the period samples the same
phases in every cycle and biases the rectified mean. The former 20 ns
step read the output at 200 mV and 10 MHz 4.7 mV high at tt_room, and
21.65 ns read it 2.1 mV high at ss_cold. At 19.1 ns the output at 200 mV
and 10 MHz is within 0.1 mV of a 2.5 ns step at tt_room, ss_cold, ff_hot
and fs_cold, the gain within 0.005 mV/dB and the ripple within 1 percent
(schematic runs of the bench at commit 1fb586b). Against the former
schedule of 380 us at a 5 ns step, the bench read both flatness figures
up to 0.31 mV higher, the output at 200 mV within 0.26 mV and the gain
within 0.02 mV/dB at tt_room, ss_cold and ff_hot (schematic runs at the
same commit).

The bench steps finely only where it must. Up to 155 us the step is left
to the truncation error, with ``nostepsizelimit`` set, and a 0 V pulse
source puts a breakpoint every 250 ns from the idle window on, since the
error control alone does not see the tone. From 155 us, 20 us before the
first 10 MHz tone, the run resumes with the 19.1 ns step. ngspice reads
``nostepsizelimit`` again when a stopped run resumes. Its manual does not
say so, so tests/test_amplitude_bench.py runs the bench on the schematic
and holds each part to its step. The supply's waveform has corners at
each tone change, which are breakpoints too, so each tone starts at the
same phase of the step whatever comes before it. The run takes 10,410
time points in place of 17,240 at tt_room on the extracted netlist, in
runs of the sign-off's decks of commit bfa7805 and, for the former deck,
of commit 4739b44.

The schedule and the order of the tones are kept. At ss_cold the last
tones are still settling by 0.3 mV to 0.9 mV at the end of their holds,
so a new order or two separate transients would move the figures by more
than the plan allowed. The 200 mV tones need the fine step, since a
38.2 ns step read them up to 1 mV low.

The table below compares the two decks on the RC-extracted netlist, at
the four corners that set the rows. The figures are from the same runs
of the sign-off's decks, one core each. Every figure but one moved by less than
0.3 mV or 1 percent. flatness_200m_mv moved by up to 0.28 mV here, by
0.30 mV at ss_cold on the schematic and by 0.38 mV at ff_cold over the
sign-off's 55 runs. The former deck's own flatness_200m_mv spreads by
0.25 mV to 0.54 mV when its tones are shifted by 0 to 15 ns against the
step (runs of commit 4739b44's deck), so these moves lie within what the former deck could resolve.

=========  ===================  ===================  ===================
Corner     cg (mV/dB)           avc_min (V)          flatness 200 mV (mV)
           former, new          former, new          former, new
=========  ===================  ===================  ===================
tt_room    19.598, 19.604       0.74277, 0.74279     10.78, 10.98
ss_cold    24.987, 24.988       0.64711, 0.64720     11.78, 12.06
ff_hot     16.103, 16.111       0.80111, 0.80111     11.35, 11.45
fs_cold    24.411, 24.416       0.65495, 0.65498     14.86, 15.12
=========  ===================  ===================  ===================

The sign-off solves the extracted netlist with KLU (``options = "klu"``
in signoff/detector.toml), which halved the matrix factor time of the
extracted netlist's 441 equations in our runs. The figures did not change.
The bench's time at tt_room on the RC-extracted netlist is given in "CI".

Crossings
~~~~~~~~~

studies/crossings.py runs the bench at four crossings of process,
passives and temperature that the locked corners do not pair, at both
ends of the supply, and reads the reference current at idle so that a
reference that stays off is named. With ``--ramp 1m`` the supply ramps
over 1 ms and the locked ss_cold and sf_cold, where the start-up is
weakest, are added. These runs are on the schematic
(``python studies/crossings.py --workers 2``, with and without
``--ramp 1m``, at commit 1fb586b).

============  ======  ========  ========  ========  ========  ========  =========
Case          Supply  idd       cg        avc_min   flatness  ripple    Reference
                      200 mV
\             (V)     (uA)      (mV/dB)   (V)       (mV)      (mV)      (nA)
============  ======  ========  ========  ========  ========  ========  =========
ss_low_-40C   1.14    1.640     21.35     0.654     3.88      3.57      53.96
ss_low_-40C   1.26    1.753     21.99     0.758     3.98      3.69      55.85
ff_high_+85C  1.14    1.354     18.99     0.684     1.64      0.71      62.25
ff_high_+85C  1.26    1.452     19.41     0.792     1.69      0.73      63.45
ff_high_-40C  1.14    1.595     27.52     0.531     2.39      0.98      41.52
ff_high_-40C  1.26    1.727     28.32     0.631     2.48      1.02      42.75
ss_low_+85C   1.14    1.442     15.04     0.766     2.47      2.71      81.42
ss_low_+85C   1.26    1.528     15.37     0.876     2.52      2.78      83.18
============  ======  ========  ========  ========  ========  ========  =========

The 1 ms ramp gave the same figures at every crossing to within 0.002 uA
and 0.01 in the others, and the reference started in every run. At the
locked ss_cold and sf_cold with the 1 ms ramp it started at 39.95 nA and
46.22 nA, and every row was met (0.631 V and 0.647 V at 200 mV).

One crossing misses. At ff, high passives, -40 C and 1.14 V the output at
200 mV falls to 0.531 V against the 0.6 V floor. At 200 mV M1 conducts
above threshold for most of each period, so its mean current goes with
its beta and not with the reference, and the drop goes with RL times
beta. The fast nfet at -40 C and the high sheet resistance raise both,
and the low supply takes 60 mV more. Raising this output by 70 mV would
take about 12 percent off RL, which would take the conversion gain at
ff_hot from 16.10 mV/dB to about 14.2 mV/dB, below its row. The crossing
lies outside the specification's corners, so it is not mended, and the
pending list holds it.

Peak detector
-------------

The peak detector follows the paper's Fig. 7, with the changes that 1.2 V
and the leakage of pfet_01v8_lvt force. An OTA compares avc_out with the
hold node, a two-pfet stack charges the hold capacitor Cs while avc_out is
higher, and a comparator on the OTA's first stage drives ``peak``. A clamp
across the second stage keeps the first stage's output near the level at
which the loop turns round. The tool
sizes every device from the tables, and its records are in "Detector
sizing".

.. code-block:: text

   avc_out -> OTA first stage (folded, out1) -> second stage (vopa)
   out1 -> xclamp (nfet diode) -> vopa
   vdd -> xlimit -> xch1 -> mid -> xch2 -> charge -> Rz -> hold (Cs)
   mid <- follower of hold          out1 -> comparator -> inverter -> peak

Normal operation
~~~~~~~~~~~~~~~~

* The first stage is a folded cascode. An nfet_01v8_lvt pair compares
  avc_out with the node ``charge``. Its drains see pfet current sources at
  L 20 um and pfet cascodes, and an nfet mirror folds the difference into
  out1. The pair's drains therefore sit only a saturation voltage below
  vdd, which puts the input ceiling at 1.25 V to 1.46 V in the tables,
  above the AVC's highest output at every corner.
* The sources have four fingers over a bias diode of three, so that each
  carries about a third more than the tail. When avc_out falls, the pair
  steers its whole tail into the side of the charging node, and that side
  still keeps its cascode on. With sources of the tail's current the
  pair's drain falls onto the tail, the tail follows it down, and the
  input device's gate charge is drawn out of Cs through Rz.
* A second stage, a pfet with a sink, drives vopa from out1. When the hold
  is above avc_out, out1 falls to ground and the pfet holds vopa within a
  few millivolts of vdd, so that the stack is off. When avc_out is higher,
  out1 rises, the sink pulls vopa down and the stack conducts. A Miller
  capacitor of 5 um across the second stage keeps the tracking continuous.
* While the loop charges at its limit, the pair steers its whole tail into
  out1. The clamp (xclamp), an nfet diode from out1 to vopa, carries that
  current into vopa's sink, so that out1 stops a diode drop above vopa,
  just above the level at which the second stage lifts vopa and turns the
  stack off (63 mV above it at ss_cold, in the record of xclamp). It would
  otherwise rise to the first stage's top, near vdd. When the charging
  node passes avc_out, out1 has only that step to fall before the stack
  turns off. The clamp lifts vopa to between 0.08 V and 0.50 V while the
  loop charges, which leaves the stack's lower pfet at least 335 mV of
  overdrive. While the loop tracks, out1 and vopa sit within a few tens
  of millivolts of each other, and while it holds out1 is at ground and
  vopa at vdd, so the clamp is off in both.
* The stack is two pfets in series below a current limit (xlimit, four
  fingers of the current-source pfet). While the loop holds, a follower
  drives their midpoint to the hold voltage, so that the lower pfet sees
  almost no drain voltage and leaks picoamperes. The follower is a
  five-transistor OTA in unity gain. Its tail sinks the upper pfet's
  leakage into the midpoint. The comparator's node switches the tail off
  while the loop charges, so that near vdd the follower does not take the
  current that the stack can still pass.
* Rz in series with Cs adds a zero to the loop. At the limit current it
  drops the input at which the pair steers 90 % of its tail, so the OTA
  turns the stack off before the hold reaches avc_out.
* Cs is the most of its range, 4 pF, and the limit lets the hold rise at
  7.5 mV/us at the slowest corner. After reset the stack charges at that
  limit until the loop turns round, and the turn-round must end before
  the hold reaches avc_out. The charging node leads the hold by Rz Cs,
  7.6 us to 13.0 us, at any charging current, and the tool holds its
  estimate of the turn-round within half of that (see `Budgets`_).
* ``peak`` comes from out1, which sets the stack's current through the
  second stage. While the loop charges, the clamp holds out1 just above
  the level at which the second stage's pfet carries its sink's current,
  and the comparator, a weaker pfet at
  that gate against a sink, lets its node fall, so the inverter drives
  ``peak`` high. Once the hold passes avc_out, out1 falls to ground, the
  comparator's pfet pulls its node up and ``peak`` falls. A copy of the
  charging pfet cannot serve, since at fs_hot it leaks about as much as
  the 0.6 nA that the slowest sweep slope needs.
* Every sink copies one finger of the replica. Their gates sit behind an
  RC filter (xrquiet, xcquiet) from the replica's node, which carries the
  tone that leaks through Rb. Without it the tone moves the OTA's tail,
  which couples back into avc_out.
* The hold is wired apart from the other signals. Its met2 tracks keep the
  next track free on either side, and its met3 lane runs between the vdd
  and vss lanes, with the lanes of ``in`` and ``peak`` beyond them and
  avc_out's on the other side. A step on a wire beside the hold would move
  the held level.

Reset
~~~~~

While ``rst`` is high, xravc discharges avc_out, xrhold discharges the
hold, and xrout1 pulls out1 to ground, so that the second stage holds
vopa at vdd and the stack stays off. ``rst`` stays high until the channel
is selected and the starting tone has settled at the input, about 50 us,
since the idle level of avc_out lies above every level that a tone gives.
When ``rst`` falls, avc_out rises to the tone's level through the AVC's
filter and the hold follows it up. It rises most slowly near vdd at
ss_cold, where the drop across Rz leaves the stack little room and the
follower's tail takes part of the limit's current. The peak bench gives
it 260 us before the tone moves, and reads there how far the hold lies
from the settled avc_out.

Budgets
~~~~~~~

The tool checks these at all fifteen corners from the tables, with the
OTA's input at the AVC's highest output there, the output at 20 mV raised
by 2.5 sigma of its spread over mismatch. The table of each corner is in
"Detector sizing", section Peak detector budgets.

==============================  ===============================  =============================
Budget                          Limit                            Checked at
==============================  ===============================  =============================
input ceiling                   highest AVC output + 50 mV       every corner
stack overdrive at lowest vopa  0.15 V                           every corner
offset sigma                    3.5 mV, pair, sources, mirror    tt_room
steered fold                    15 % of the tail                 every corner
turn-round after reset          half of Rz Cs, 150 fF on out1    every corner
hold node leakage               20 pA                            fs_hot and sf_hot
OTA, follower and output        1.5 uA                           ff_hot
Cs                              2 pF to 4 pF                     tt_room
==============================  ===============================  =============================

The steered fold is the share of the tail that the source on the
charging node's side has to spare when the pair steers the whole tail into
it. It is least at sf_cold, 18 % in the tables, where the tail carries
most against the sources. ``quill-sizer check detector`` compares it with
an operating point of the netlist at its three corners, with the hold
above avc_out, within 5 points. The larger fold current adds to the sources'
and the mirror's parts of the offset, which is why that budget is 3.5 mV.
It leaves three sigma and about 4 mV of systematic tracking error, the
lead of Rz at the slowest slope and the mirror's, within the
specification's 15 mV.

The leakage counts the lower pfet with the midpoint three sigma of the
follower's mismatch off the hold, in the worse sense, plus the follower's
shortfall near the top of its range, where its output pfet runs with a
VSD of a few thermal voltages, and the hold's reset nfet.

The turn-round is the charge that the first stage moves once the
charging node passes avc_out, over the current that the pair delivers.
The charge takes out1 down from its clamped level to where the second
stage's pfet lifts vopa to the lower pfet's threshold below the input,
and vopa up to that level through the Miller capacitor and the clamp's
gate. out1's load counts the gates on it, the Miller capacitor and the
budget's 150 fF of wiring. The extracted layout has 141 fF there, the
sum of out1's capacitors in the C-extracted netlist of the sign-off at
commit 3cdeb6f. The pair's current grows with the charging node's lead at
the hold's slope, gm times the slope times the time, until it steers the
whole tail. The estimate is 4.38 us at sf_cold and 5.92 us at ss_cold,
and 0.46 of Rz Cs at worst, at ss_cold (the budget table in "Detector
sizing").

The estimate is about half of what the extracted netlist shows, which is
why the budget takes half of Rz Cs. In runs of the peak bench's deck on
the C-extracted netlist of commit 545bead, with the hold, avc_out, the
charging node and vopa written out, the current through Rz falls to a
tenth 9.1 us after the charging node passes avc_out at sf_cold and
11.1 us after it at ss_cold. The hold then lies 21 mV and 25 mV below
avc_out, and the next bursts of charge close the rest. The estimate
leaves out the pair's falling gm/ID as it steers and the stack's slowing
near vdd.


Peak bench
~~~~~~~~~~

benches/peak.sp ramps the supply from 0 V, holds ``rst`` high while a
1 MHz tone of 79.8 mV settles, and releases it at 40 us. The hold then
has 260 us to reach the tone's level, and the bench compares the two over
the ten periods before 300 us. The amplitude then falls so that
avc_out rises by about 30 mV at 1 mV/us and for 50 us at the slowest
sweep slope, 0.3 mV/us, to its maximum at the 20 mV level, and falls
again. As avc_out falls the loop stops charging, and the bench reads the
hold over the 200 us from there, while the tone rises to 200 mV. A 40 Gohm
load on ``hold`` stands for the stage after it.

The specification's tracking error is shown only for avc_out rising no
faster than in the bench's first segment and reaching its maximum in the
slow one. A sweep that lifts avc_out faster through the resonance leaves
the hold further below the peak, since the hold lags while avc_out rises
faster than the loop can follow.

========================  ==================================================
Figure                    Meaning
========================  ==================================================
tracking_mv               held level at the end of the maximum's segment
                          less the highest avc_out, as a magnitude
tracking_reset_mv         held level after the reset charge less the
                          settled avc_out, each averaged over the ten
                          periods before 300 us, as a magnitude
droop_mv                  change of the hold over the 200 us from the held
                          level of tracking_mv, as a magnitude
peak_follows              1 only if ``peak`` is high while avc_out rises at
                          the slowest slope and falls within 20 us after
                          its maximum
peak_lag_us               last fall of ``peak`` after the maximum
slope_mv_per_ms           avc_out's slope in the slow segment
========================  ==================================================

Sign-off
~~~~~~~~

The detector was signed off whole, on its C-extracted netlist, by
``signoff run signoff/detector.toml`` on the netlist, layout and benches
of commit 3cdeb6f, which ended SIGNOFF PASS. The RC-extracted netlist
simulates about four times slower, and the pending list holds the RC
sign-off with the measured times. The table gives each row's worst corner
and the worst of the 40 samples at tt_room.

========================  ==========  ========================  ======================
Row                       Limit       Worst corner              Worst of 40 samples
========================  ==========  ========================  ======================
tracking_error            15 mV       4.95 mV, fs_hot           7.86 mV
tracking_after_reset      15 mV       3.21 mV, fs_hot           6.73 mV
hold_droop                20 mV       7.81 mV, sf_cold
peak_follows              1           1 at every corner
supply_current            5 uA        2.20 uA, ff_cold
conversion_gain           15 mV/dB    16.08 mV/dB, ff_hot       17.98 mV/dB
avc_headroom              0.6 V       0.647 V, ss_cold          0.678 V
frequency_flatness        10 mV       2.88 mV, ss_cold
ripple                    5 mV        3.90 mV, ff_cold
========================  ==========  ========================  ======================

The five planted faults were caught in the same run. Among them the
opened hold capacitor fails hold_droop and the shorted OTA inputs fail
tracking_error. The layout's bounding box is 45,978 um2.

Every sample holds both tracking rows. The signed error at the top of the
slow segment, which the row tracking_signed_mismatch holds, has a mean of
-3.40 mV and a sigma of 2.72 mV over the 40. From the samples' run logs,
the signed error after reset has a mean of -2.17 mV and a sigma of
2.74 mV. ``peak`` falls 16.2 us to 18.1 us after the maximum over the
corners and the samples, close to the 20 us that peak_follows allows.

The clamp on out1 has no planted fault, since no row fails without it.
With the clamp removed from commit 3cdeb6f, the after-reset reading is
12.51 mV at worst over the corners in ``signoff run`` and 14.65 mV over
the 40 samples in ``signoff sim`` of the peak bench.

The droop is largest at sf_cold. Most of it comes in the first 20 us of
the hold, as the stack turns off and the follower's tail switches on. At
sf_cold the follower's input pair, whose gates are the hold, then sits in
triode near the top of its range, and its channel's charge is drawn from
Cs. In runs of the peak bench's deck on the C-extracted netlist of commit
3cdeb6f at sf_cold, with that pair's gates driven from an ideal copy of
the hold, the droop is 1.68 mV in place of 7.81 mV. With the OTA's input
device driven the same way it is 7.54 mV, and with the hold's wiring to
every other signal moved to ground 7.19 mV.

Hand checks
~~~~~~~~~~~

Offset. The kit's pair coefficients from the tool's mismatch run are
7.98 mV um for nfet_01v8_lvt and 15.33 mV um for pfet_01v8_lvt. The
input pair, eight fingers of 1/4 um, gives 7.98 / sqrt(32) = 1.41 mV. The
sources, four fingers of 1/20 um, give 15.33 / sqrt(80) = 1.71 mV,
referred to the input by their gm over the pair's, (13.4 x 42.9 nA) /
(22.3 x 16.4 nA) = 1.57, which is 2.69 mV. The fold mirror, two fingers
of 1/20 um at 26.5 nA, gives 7.98 / sqrt(40) = 1.26 mV times
(21.6 x 26.5 nA) / (22.3 x 16.4 nA) = 1.57, 1.98 mV. Together they make
3.62 mV. The tool counts the sources' current factor too, which the kit
draws in step with the threshold and which takes them down to 2.43 mV,
and predicts 3.45 mV at the check's hold level. The sigma of the 40
signed tracking errors in the sign-off run is 2.72 mV, and 2.12 mV as
magnitudes, as tracking_mv prints them, since the spread folds about zero.
``quill-sizer check detector --samples`` holds the prediction against the
signed errors within its 40 %.

Droop at fs_hot. The bench's load takes 1.12 V / 40 Gohm = 28.0 pA from
the hold. An operating point of the netlist of commit 1e2b07c at fs_hot, with the
hold forced to 1.12 V and avc_out below it, gives 1.78 pA into the hold. The
net 26.2 pA moves Cs, 4.01 pF, by 1.31 mV in 200 us. The sign-off run
reads 3.34 mV at fs_hot on the extracted netlist, from the held level,
where the settling after avc_out falls adds the rest.

Studies
~~~~~~~

Three studies run the schematic outside CI, each at commit 00dd643, whose
netlist had no clamp on out1 and sources of the tail's current. None has
been run again since.

* ``studies/peak_ramp.py`` runs the full slowest ramp, avc_out rising at
  298.6 mV/ms for 1 ms at tt_room. ``peak`` stays high through the ramp and
  falls 8.1 us after the highest output, and the tracking error is
  1.80 mV.
* ``studies/hold_drift.py`` holds the top level and a level near 0.7 V for
  4.5 ms at fs_hot and sf_hot. The largest drift is -5.91 mV, at sf_hot at
  the top, against the 45 mV of the smallest resonance step.
* ``studies/peak_loop.py --jobs 3`` runs a stand-in for the AVC's output at
  six corners with the sized netlist and with the Miller capacitor and Rz
  changed. The sized netlist tracks within -5.8 mV and the hold stays below
  the tone's level after reset at all six. On the extracted layout of
  commit 545bead, without the clamp, the hold settled up to 28.6 mV above
  the tone's level after reset, since the schematic carries none of out1's
  wiring. Without the Miller capacitor
  ``peak`` rises two to five times where it should rise once. With a 10 um
  Miller capacitor, half of Rz or no Rz the hold overshoots after reset by
  up to 24 mV, 29 mV and 85 mV.
