Detector
========

The detector turns the amplitude of the sensor tone into a DC level and
holds the highest level of a sweep. It has three parts. The
amplitude-to-voltage converter (AVC) rectifies the tone in a square-law
nfet. The peak detector holds the AVC output. The bias block is a
beta-multiplier reference that feeds both. The AVC and the bias are built,
and the peak detector is planned (see `Planned peak detector`_).

The design follows "A 20 GHz Power Detector with 176 mV/dB Conversion
Gain", section III.A (AVC) and section III.B (peak detector), moved to
sky130 at 1.2 V. Two changes from the paper's AVC were needed at 1.2 V.
The load is a res_xhigh_po resistor in place of a triode pfet, and the
output filter has two RC sections behind the drain capacitor. Both are
explained below.

Ports
-----

============  =========  ==========================================  ======
Port          Direction  Function                                    Built
============  =========  ==========================================  ======
vdd, vss      supply     1.2 V and ground                            yes
in            input      sensor tone, AC-coupled inside the AVC      yes
avc_out       output     AVC output, for test and for the benches    yes
rst           input      reset, active high                          no
hold          output     held level                                  no
peak          output     high while the hold capacitor is charged    no
============  =========  ==========================================  ======

The tone at ``in`` may sit at any DC level, since the AVC couples it
through a capacitor. Behind the mux it sits at half the supply.

Amplitude-to-voltage converter
------------------------------

M1 (nfet_01v8_lvt, four fingers of 0.5/1.48 um) has its gate coupled to
``in`` through Cc and biased at Vb through Rb. Vb is the gate voltage of a
diode-connected replica, one finger of the same size, fed by the bias
block. M1's idle current is therefore four times the replica current and
tracks it over process and temperature. M1 idles just below threshold, so
it conducts for about half of each period at 200 mV and rectifies the
tone. Its mean current flows through the load RL and lowers the drain
voltage as the amplitude grows.

==========  ==============  ==================  ==================================
Instance    Device          Size                Role
==========  ==============  ==================  ==================================
xm1         nfet_01v8_lvt   0.5/1.48 um, m=4    square-law rectifier M1
xreplica    nfet_01v8_lvt   0.5/1.48 um         sets Vb, a quarter of M1
xcbias      cap_mim_m3_1    22 x 22 um          holds Vb against the tone
xrbias      res_xhigh_po    0.35 x 270 um       Rb, 2.0 Mohm
xcouple     cap_mim_m3_1    22 x 22 um, m=2     Cc, 2.0 pF
xload       res_xhigh_po    0.35 x 59.8 um      RL, 441 kohm
xcdrain     cap_mim_m3_1    27 x 27 um, m=3     drain capacitor, 4.4 pF
xrfilter    res_xhigh_po    0.35 x 135.6 um     first RC section, 1.0 Mohm
xcfilter    cap_mim_m3_1    28.3 x 28.3 um      first RC section, 1.6 pF
xrout       res_xhigh_po    0.35 x 135.6 um     second RC section, 1.0 Mohm
xcout       cap_mim_m3_1    28.3 x 28.3 um      second RC section, 1.6 pF
==========  ==============  ==================  ==================================

Rb and Cc put the high-pass corner at 40 kHz. Cb keeps the tone off the
replica. Without it a large part of the tone reaches Vb through Rb, the
replica rectifies it and Vb falls. In a schematic run of the first cut
(RL of 57.4 um) at tt_room, removing Cb cut the conversion gain from
19.3 mV/dB to 9.3 mV/dB.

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
pfet load.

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
=======  ===========================================  ======================

No pfet size met conversion_gain or avc_headroom at the worst corner. From
one start the same local search met both with a res_xhigh_po load, with a
smallest margin of 7.6 percent (16.34 mV/dB and 0.646 V at the worst
corners), because the load and the reference resistor are the same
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
highest, not at ff_hot. The supply current at 200 mV in the sign-off run
is 1.74 uA at ff_cold and 1.47 uA at ff_hot for the whole of the AVC and
bias, of which the AVC branch is about 1.45 uA and 1.1 uA. Both are within
the supply row's 5 uA with room for the peak detector's 1.5 uA.

Output filter
~~~~~~~~~~~~~

The drain capacitor and two RC sections form a three-pole ladder. The
sections alone would have time constants of 1.87 us (RL and the drain
capacitor) and 1.62 us (each RC section), but they load each other, and
the ladder's time constants at tt_room are 0.58 us, 1.37 us and 6.11 us.
Their sum, the Elmore constant, is 8.1 us. The slowest one sets the
settling, to 1 percent in about 30 us at tt_room and 46 us at ss_cold (by
hand). One RC section with the same ripple would need two poles near
5.5 us, settling in about 36 us at tt_room and 54 us at ss_cold, with
about 17 pF of filter capacitance against 7.7 pF here.

The ripple at avc_out goes as 1/(Rf^2 * Cd * Cf^2), since RL cancels once
the poles lie well below 1 MHz. It is highest at ff_cold, where the
capacitors are low and M1's fundamental is largest. The sign-off run gives
1.16 mV at tt_room, 2.15 mV at ff_hot and 2.79 mV at ff_cold, against the
row's 5 mV.

Bias
----

The reference is a beta multiplier. Two nfet_01v8_lvt branches, one unit
(1/2 um) and eight units with the reference resistor Rref in their source,
are forced to equal current by a pfet mirror. The wide side's body is at
vss. In weak inversion the current would be

    Iref = Ut * ln(8) / Rref

which is 62 nA with Rref = 867 kohm (res_xhigh_po, 0.35 x 117.6 um). The
unit device runs in moderate inversion, which raises the current, and the
operating point at tt_room gives 83 nA. The current is roughly
proportional to absolute temperature and inversely proportional to the
sheet resistance. A third pfet, two units against five in the mirror,
sources 0.4 * Iref into the replica.

================  ==============  ==================  ==============================
Instance          Device          Size                Role
================  ==============  ==================  ==============================
xdiode            nfet_01v8_lvt   1/2 um              beta multiplier, unit side
xwide             nfet_01v8_lvt   1/2 um, m=8         beta multiplier, wide side
xreference        res_xhigh_po    0.35 x 117.6 um     Rref
xmirror, xreturn  pfet_01v8_lvt   0.42/8 um, m=5      mirror
xoutput           pfet_01v8_lvt   0.42/8 um, m=2      replica current, 0.4 * Iref
xleak1 to xleak4  pfet_01v8_lvt   0.42/20 um each     start-up pull-up, in series
xsense            nfet_01v8_lvt   1/2 um, m=4         start-up sense
xkick             nfet_01v8_lvt   0.42/1 um           start-up device
================  ==============  ==================  ==============================

The reference has a second stable state with no current. The four long
pfets in series pull the node ``start`` up with 41 nA (sf_cold) to 97 nA
(ff_hot) in the operating points at the fifteen corners. While the
reference is off, ``start`` turns on xkick, which pulls the pfet gates
down and starts the current. Once the reference runs, xsense mirrors four
times Iref and can sink more than the pull-up at every corner, so
``start`` sits within 12 mV of ground and xkick is off. Our first version
with a 1/1 um sense device and two pull-up pfets could not sink the pull-
up at -40 C. There ``start`` sat at 0.3 V to 0.4 V, xkick added current to
the reference, and the AVC output at 200 mV fell to 0.56 V at fs_cold.

The amplitude bench ramps the supply from 0 V with uic, so the reference
must start in every run. In a schematic run of the first cut without
xkick it stayed off at seven of the fifteen corners.

Supply budget
~~~~~~~~~~~~~

The branch currents are stated at ff_hot, where the reference current is
highest. The reference and replica currents are from the operating point
at ff_hot, and the AVC's is the sign-off run's supply current at 200 mV
less those two.

=========================  ==============  ==============
Branch                     Budget, ff_hot  ff_hot
=========================  ==============  ==============
reference and start-up     0.8 uA          0.33 uA
replica for Vb             0.4 uA          0.05 uA
AVC at 200 mV              1.5 uA          1.09 uA
=========================  ==============  ==============

The AVC branch is larger at ff_cold, about 1.45 uA, as explained above.

Hand calculation
----------------

The first cut was sized by hand from the derivation in quill_sizer's
symbolic module, with device parameters read off two ngspice DC sweeps at
tt_room. The nfet_01v8_lvt at 0.5/1.48 um follows
I = (k/2) * (W/L) * (Vgs - Vt)^2 above threshold, with k = 203 uA/V^2 and
Vt = 0.446 V (the square-root fit between 0.65 V and 0.75 V). The
pfet_01v8_lvt at 0.42/20 um gives k = 58 uA/V^2 and a threshold magnitude of 0.509 V in the
same way.

#. Reference. Iref = Ut * ln 8 / Rref = 25.85 mV * 2.079 / 867 kohm =
   62 nA, and the replica current is 0.4 * Iref = 24.8 nA.
#. Bias of M1. The replica carries 24.8 nA at Vgs = 0.407 V in the sweep,
   so M1 idles at Vov = -0.039 V and carries 4 * 24.8 nA = 99 nA.
#. Rectified current. The derivation's mean of the square law, taken over
   the part of the period where Vov + Va*cos(theta) is positive, gives
   <(Vov + Va*cos(theta))^2> = 5.77e-3 V^2 at Va = 200 mV and nothing at
   20 mV. M1 then carries (k/2) * 1.351 * 5.77e-3 = 0.79 uA above
   threshold, plus its idle current below threshold.
#. Output. RL = 441 kohm, so the output is 1.2 V - 441 kohm * 99 nA =
   1.156 V at 20 mV and 1.2 V - 441 kohm * (0.79 uA + 0.10 uA) = 0.808 V
   at 200 mV. The conversion gain by equation 4 is
   (1.156 V - 0.808 V) / 20 dB = 17.4 mV/dB.
#. Supply current. The reference draws 2 * 62 nA, the start-up pull-up
   (k/2) * (0.42/80) * (1.2 V - 0.509 V)^2 = 73 nA, the replica 25 nA and
   M1 99 nA idle, which is 0.32 uA. At 200 mV M1 draws 0.89 uA in place of
   99 nA, which gives 1.11 uA.

The bench figures beside it are the sign-off run's at tt_room, on the
extracted layout (see `Results`_). The tolerance is 30 percent, which a
factor of 2 in any step would break.

=====================  ============  ============  ======  =========
Figure                 Hand          Bench         Error   Tolerance
=====================  ============  ============  ======  =========
cg_mv_per_db           17.4 mV/dB    19.24 mV/dB   -10 %   30 %
avc_min_v              0.808 V       0.734 V       +10 %   30 %
idd_ua, idle           0.32 uA       0.430 uA      -25 %   30 %
idd_ua, 200 mV         1.11 uA       1.310 uA      -15 %   30 %
=====================  ============  ============  ======  =========

Most of the gap is the reference current, which the operating point puts
at 83 nA against 62 nA by the weak-inversion formula. The clipped square
law is the other weak step, since M1 spends much of each period near
threshold. The sizing tool replaces both with table currents.

Results
-------

The figures below are from ``signoff run signoff/detector.toml`` at commit
c55f3c4, on the netlist that Magic extracted from the generated layout
(12311 um2). The run ended SIGNOFF OPEN, with the three peak detector rows
open and both planted faults caught. From this commit avc_min is the
lowest output at 200 mV over 1 MHz, 2 MHz and 10 MHz, which the locked
avc_headroom row reads. It is lowest at 10 MHz at all fifteen corners,
5 mV to 12 mV below the output at 2 MHz that the earlier runs read.

After the first extraction, at commit faa13f9, the conversion gain at
ff_hot was 15.6 mV/dB against 16.35 mV/dB on the schematic. We put this
down to about 40 fF of extracted wiring capacitance at M1's gate, which
divides the tone down. We then lengthened RL from 57.4 um to 59.8 um.

==========  ========  ========  ========  ========  ========  ========  ========
Corner      cg        avc_min   flatness  ripple    idd idle  idd       flatness
                                                              200 mV    200 mV
            (mV/dB)   (V)       (mV)      (mV)      (uA)      (uA)      (mV)
==========  ========  ========  ========  ========  ========  ========  ========
tt_room     19.24     0.734     1.57      1.16      0.430     1.310     14.32
tt_cold     24.21     0.643     2.02      1.36      0.373     1.480     17.74
tt_hot      16.55     0.780     1.33      1.06      0.488     1.245     10.83
ss_room     19.23     0.738     1.25      0.67      0.353     1.117     12.04
ss_cold     24.16     0.648     1.59      0.78      0.300     1.261     13.89
ss_hot      16.55     0.784     1.10      0.61      0.405     1.063     8.96
ff_room     18.84     0.739     2.25      2.36      0.530     1.544     18.17
ff_cold     23.72     0.646     3.01      2.79      0.467     1.743     25.47
ff_hot      16.23     0.784     1.94      2.15      0.596     1.470     13.97
sf_room     19.19     0.737     1.57      1.16      0.401     1.279     13.01
sf_cold     24.09     0.644     2.01      1.35      0.341     1.442     19.46
sf_hot      16.51     0.783     1.38      1.06      0.461     1.216     9.95
fs_room     19.29     0.732     1.53      1.16      0.460     1.342     13.92
fs_cold     24.29     0.641     2.02      1.36      0.405     1.516     16.93
fs_hot      16.67     0.775     1.32      1.07      0.519     1.282     11.71
limit       >= 15     >= 0.6    <= 10     <= 5      <= 5      <= 5      none
==========  ========  ========  ========  ========  ========  ========  ========

The same run held the two mismatch rows over 40 samples at tt_room. The
lowest conversion gain was 15.75 mV/dB (sample 30) and the lowest avc_min
0.637 V (sample 39), against 15 mV/dB and 0.6 V. On the schematic the same
40 samples reach 0.551 V (``signoff sim signoff/detector.toml amplitude
--schematic --corner tt_room`` on the tree of commit c55f3c4), so the margin after extraction is thin and rests on the
sample draw.

The amplitude bench ran in 9.9 s at tt_room on the extracted netlist with
one ngspice thread, of which 0.2 s was the model load.

Planned peak detector
---------------------

The peak detector follows the paper's Fig. 7 with an nfet_01v8_lvt OTA
pair, a charging pfet, a hold capacitor of 2 pF to 4 pF, a reset pair and
a skewed inverter. Four rules from the design reviews are part of its
plan.

* The output ``peak`` is driven by a wider copy of the charging pfet
  working against a small bias-current sink, so that ``peak`` rises while
  the hold capacitor charges even when the charging current is a fraction
  of a nanoampere. The peak bench fails unless ``peak`` rises and then
  falls at the maximum of avc_out at the slowest sweep slope, 300 mV in
  1 ms.
* The hold node's drift is budgeted in both directions over the longest
  sweep, 4.5 ms, below the smallest step of avc_out at resonance. The
  sweep bench runs with one resonance near 1 MHz and one near 10 MHz.
* ``rst`` stays high until the channel is selected and the starting tone
  has settled at the input. The port table, the sweep bench and the
  datasheet use this sequence, since the idle level of avc_out lies above
  every level that a tone gives.
* The OTA's input common-mode range reaches within 50 mV of vdd at
  ss_cold. avc_out at 20 mV sits only 62 mV below vdd at ss_cold in the
  sign-off run, since the AVC's idle drop is proportional to absolute
  temperature. An nfet pair with a diode-connected pfet load cannot take
  such an input, so the OTA gets a level shift ahead of its pair or another
  input stage that the tool's OTA budget check confirms at ss_cold and
  fs_hot.
