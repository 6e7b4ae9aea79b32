Lookup tables
=============

The sizing tool works from gm/ID lookup tables that it builds itself from
ngspice. There is one table for each corner of the specification, and each
holds the three devices of the readout over length, VGS, VDS and VSB.
``quill-sizer tables detector`` builds the tables at the fifteen corners
of ``signoff/detector.limits.toml`` into ``build/tables/``, several corners
at once with one ngspice thread each, and rebuilds only those whose record
no longer matches.

Sweep
-----

Each corner runs in one ngspice process, which loads the models once from
the corner's header. The header is written from the locked corner, with
its fet parameters, its resistor and capacitor parameters and then the
kit's model files, the same corners that signoff simulates. The netlist
holds one instance of every device at every length of the grid, all tied
to three swept sources. A nested DC sweep of VGS and VDS runs them all at
once, and the control script repeats it at each body bias. The pfets see
the negated gate and drain voltages and the reversed body bias through
controlled sources.

===============  ======  ============  =======  ==============================
Device           Finger  Lengths       Count    Used for
===============  ======  ============  =======  ==============================
nfet_01v8_lvt    1 um    0.15 to 20    42       square-law device, mirrors,
                                                switches
pfet_01v8_lvt    1 um    0.35 to 20    33       charging device, mirrors
nfet_03v3_nvt    2 um    0.5 to 0.9    10       mux switches
===============  ======  ============  =======  ==============================

The grid steps VGS from -0.6 V to 1.2 V by 25 mV, VDS from 0 V to 1.2 V by
50 mV, and VSB over 0, 0.2, 0.4, 0.6 and 0.8 V. VGS reaches -0.6 V for the
native device, which a deselected mux switch sees. The lengths are dense
below 4 um, where the current changes fastest with length.

Each point saves id, gm, gds, gmb, cgg, cgs, cgd and vth, and the overlap
capacitances cgso, cgdo and cgbo. The values are read from ngspice's
binary raw file with numpy and stored per micrometre of drawn width. A
pfet's id and vth are stored as magnitudes, as ngspice gives them, and its
VGS and VDS are the source-gate and source-drain voltages. A table file
holds single-precision arrays. In the CI run on a clean clone at commit
77d2701 each file took 34.1 MB, and the fifteen 512 MB of build/.

Record and rebuild
------------------

Each table file records the kit, a hash over every model file that the
header includes (and every file those include), the corner, the grid, the
devices with their finger width, and the ngspice version. A table whose
record differs from the one expected now is rebuilt, and a build that
fails leaves no table behind. tests/test_tables.py changes one included
model file of a copied kit and checks that the table is rebuilt.

Model caveats
-------------

* The model's cgg leaves out the overlap capacitance. The tables keep the
  overlap terms, and the lookup's ``cgg_total`` and ``ft`` add them.
* gm, gds and gmb are the model's values at its inner nodes, behind the
  source and drain resistance of the kit's subcircuit. The gm that a
  circuit sees at the terminals is lower. The architecture note gives up
  to 4.4 percent for a short pfet at ff_hot, which we have not measured.
* A table holds one finger, and a device is drawn as m such fingers, which
  the models scale exactly. A finger of another width does not scale, so
  the lookup accepts only the narrow window of finger widths that the
  section on finger width below gives.
* Fingers are never drawn with nf. The kit then picks the model bin by the
  total width, while BSIM4 scales by the finger width, and in the run of
  ``studies/finger_width.py`` at commit c482c66 a pfet of four 1 um fingers
  at L 0.71 um stopped ngspice with a negative vsat. With nf the kit's
  corner shift of the threshold also follows the total width. Three
  fingers drawn with nf carried 2.06 percent less current per um than one
  finger at ff_hot and 3.16 percent more at ss_cold, where three fingers
  drawn as m matched one finger exactly.
* Some model bins do not meet. ``studies/model_bins.py`` steps the length
  2 nm to either side of each bin edge at all fifteen corners and compares
  the step with the slope below it. The upper bin starts about 1 nm above
  the edge. The table below is from its run at commit c482c66.

===============  =========  ============  ======================  =======
Device           Edge (um)  Largest step  Where                   Jump
===============  =========  ============  ======================  =======
nfet_01v8_lvt    0.18       -11.9 %       ff_cold, VGS 0.45 V     yes
nfet_01v8_lvt    0.25       +16.3 %       ss_cold, VGS 0.45 V     yes
nfet_01v8_lvt    0.5        +1.6 %        ss_cold, VGS 0.6 V      yes
nfet_01v8_lvt    1          -0.6 %        ff_hot, VGS 0.45 V      no
nfet_01v8_lvt    2          -0.9 %        ff_hot, VGS 0.9 V       no
pfet_01v8_lvt    0.5        -2.3 %        ss_cold, VGS 0.45 V     yes
pfet_01v8_lvt    1          -0.7 %        ff_cold, VGS 0.45 V     no
pfet_01v8_lvt    1.5        -2.3 %        ss_cold, VGS 0.45 V     yes
pfet_01v8_lvt    2          +1.0 %        ss_cold, VGS 0.45 V     no
nfet_03v3_nvt    0.6        -86.3 %       fs_cold, VGS 0 V        yes
===============  =========  ============  ======================  =======

The edges at 4 um and 8 um step by under 0.4 percent. An edge whose step
exceeds 1 percent is a jump. The grid holds the edge and 10 nm above it,
and the lookup never interpolates across it, so a query between the two
is an error that names the jump.

Lookup
------

``Lookup(table, device)`` answers one device at one corner, per
micrometre of width, and ``for_width`` scales to a device of m fingers.
``look_up(output, length, vds, vsb, vgs=...)`` gives a stored quantity or
one of cgg_total, gm_id, gm_gds and ft at a VGS, and
``look_up(output, length, vds, vsb, gm_id=...)`` gives it at a gm/ID. The
VGS for a gm/ID is taken on the side of strong inversion from the peak of
gm/ID, so current density, gm/gds and transit frequency all follow from
one verb.

Along VGS, VDS and VSB the lookup fits a cubic through the four nearest
points, in the logarithm where all four are positive and in the value
where they are not (as for a current near VDS = 0). Along the length it
interpolates the logarithm between two lengths on a log scale. A query
outside the grid, outside the device's model bins, across a jump, or with
a finger outside the finger window is an error that names the limit.

Accuracy
--------

tests/test_tables.py compares each device at one point off the grid (W,
L, VGS, VDS and VSB all between grid values) with a direct ngspice
operating point, at tt_room and ff_hot, within 2 percent.
``studies/table_accuracy.py`` prints the same points and a fixed-seed draw
of 60 further points a device, each with one to four fingers. The figures
below are from its run at commit c482c66 with ``--random 60``. At the
three test points every error stayed within 0.2 percent at tt_room,
ff_hot and ss_cold.

=======  ===============  ====================  ====================
Corner   Device           Largest error (%)     95th percentile (%)
                          id / gm / gds         id / gm / gds
=======  ===============  ====================  ====================
tt_room  nfet_01v8_lvt    1.34 / 2.16 / 3.83    0.59 / 0.23 / 0.73
tt_room  pfet_01v8_lvt    2.10 / 1.99 / 3.89    0.41 / 0.39 / 0.40
tt_room  nfet_03v3_nvt    3.85 / 4.58 / 4.90    0.65 / 0.62 / 1.22
ff_hot   nfet_01v8_lvt    2.14 / 3.35 / 5.43    0.27 / 0.19 / 0.83
ff_hot   pfet_01v8_lvt    0.38 / 0.37 / 1.46    0.21 / 0.11 / 0.49
ff_hot   nfet_03v3_nvt    1.76 / 1.74 / 3.69    0.53 / 0.76 / 0.87
ss_cold  nfet_01v8_lvt    2.06 / 2.01 / 4.29    0.55 / 0.55 / 0.70
ss_cold  pfet_01v8_lvt    2.82 / 2.84 / 3.29    0.73 / 0.74 / 1.05
ss_cold  nfet_03v3_nvt    7.22 / 8.23 / 3.20    1.61 / 1.97 / 1.74
=======  ===============  ====================  ====================

The gate capacitance is checked the same way. tests/test_tables.py
measures it for a 1/1 um nfet_01v8_lvt at VGS = VDS = 0.6 V from the gate
current of an AC run at tt_room. In its run at commit 67656b7 the AC run
gave 5.28 fF, cgg_total 5.29 fF and the model's cgg alone 4.79 fF.

The drawn points show where the tables are weakest. Most of the largest
errors come at VDS below 0.1 V, where the 50 mV step of VDS is coarse
against the knee, and for the native device near cut-off (VGS near
-0.03 V). The draw is a score and gates nothing.

Finger width
------------

The tool draws every device as whole fingers of exactly the table's
width. ``for_width`` also accepts a finger slightly off the table's, within
the window below (``FINGER_WINDOW_NM`` in the lookup), and refuses any
other with a one-line error that names the window. The window holds the
width error within 1 percent. The width error is the part of the lookup's
error that comes from the width alone, ngspice's id, gm or gds per um at
the finger drawn over the same at the table's finger.

===============  ======  ==================
Device           Finger  Fingers accepted
===============  ======  ==================
nfet_01v8_lvt    1 um    0.99 um to 1 um
pfet_01v8_lvt    1 um    0.995 um to 1 um
nfet_03v3_nvt    2 um    1.96 um to 2.04 um
===============  ======  ==================

The 1 um lvt finger is the widest of its model bin. The kit's bins of both
lvt devices change at 1 um, and ngspice puts a finger of exactly 1 um in
the lower one, so one 5 nm grid step wider the next bin takes over. At tt,
sf and fs the two bins meet, and that step moves the figures per um by
under 0.8 percent. The ss and ff corners move the kit's wint by 22.5 nm,
and there the figures step by up to 4.3 percent for the nfet and
6.3 percent for the pfet. An lvt finger may therefore be narrower than the
table's but never wider. The native device's 2 um finger lies inside its
bin of 1 um to 4 um.

Narrower lvt fingers and either side of the native finger stay in one bin,
where the width error grows about linearly with the offset. The widest
grid widths within 1 percent were 0.985 um for the nfet (0.98 percent),
0.995 um for the pfet (0.53 percent, against 1.06 percent at 0.99 um) and
1.945 um to 2.06 um for the native device (0.92 and 0.94 percent). A figure
a few hundredths under the limit at 48 points leaves no room for the points
not measured, so the nfet's window stops at 1 percent of its finger and
the native device's at 2 percent. At the window's edges the largest width
error at any corner was 0.65 percent for the nfet (gds, sf_hot),
0.53 percent for the pfet (gds, ss_cold) and 0.66 and 0.63 percent for the
native device (id, sf_cold).

``studies/finger_width.py`` draws 48 operating points a device from a
fixed seed, with a length log-uniform over the device's bins (never
between the two lengths of a jump), a gate voltage from 50 mV below the
table's vth to 0.5 V above it, VDS from 0.1 V to 1.2 V and VSB from 0 V to
0.6 V. Each point is simulated at fingers from 10 percent narrower to
10 percent wider than the table's, and at every 5 nm step within 3 percent
of it, in one ngspice deck for each device and corner. The study prints
the lookup's error against ngspice and the width error at every width. By
default it runs at ss_cold, sf_cold and ff_hot, where its run with
``--corner all`` found the largest width errors: ss_cold for the narrower
pfet, sf_cold for the native device, and ff_hot for the step one grid step
past the lvt finger. Only the narrower nfet is worst elsewhere, at sf_hot,
with 0.65 percent at 0.99 um against 0.58 percent at sf_cold.

The table gives the width error at the window's edges and at the old
edges 10 percent either side of the finger. Each cell is the largest over
the 48 points, signed, of id, gm and gds in percent. For the lvt devices
the wide edge is the table's finger itself, so the row one step past it
is given instead. The figures are from
``.venv/bin/python studies/finger_width.py`` at commit 1b28c49, with
ngspice-45, and the edges were chosen from its run
with ``--corner all``.

===============  ===========  ======================  ======================  ========================
Device           Finger (um)  ss_cold                 sf_cold                 ff_hot
                              id / gm / gds           id / gm / gds           id / gm / gds
===============  ===========  ======================  ======================  ========================
nfet_01v8_lvt    0.9 (old)    -2.67 / -2.78 / -3.08   +4.63 / +2.93 / +6.58   +4.65 / +3.72 / +6.76
nfet_01v8_lvt    0.99         -0.24 / -0.25 / -0.28   +0.41 / +0.27 / +0.58   +0.42 / +0.34 / +0.60
nfet_01v8_lvt    1.005 (out)  -2.64 / -1.80 / -3.40   +0.15 / +0.12 / +0.26   +3.54 / +3.19 / +4.34
nfet_01v8_lvt    1.1 (old)    +4.54 / +3.61 / +3.56   +2.83 / +2.28 / +4.75   +8.09 / +7.26 / +11.34
pfet_01v8_lvt    0.9 (old)    -4.56 / -3.43 / -11.53  -4.86 / -3.52 / -9.80   +5.05 / +4.18 / +7.62
pfet_01v8_lvt    0.995        -0.21 / -0.15 / -0.53   -0.22 / -0.16 / -0.45   +0.22 / +0.19 / +0.34
pfet_01v8_lvt    1.005 (out)  +4.32 / +3.75 / +5.08   -0.44 / -0.38 / -0.59   -5.75 / -4.74 / -6.32
pfet_01v8_lvt    1.1 (old)    -4.45 / -3.81 / +9.23   -7.77 / -6.81 / -10.49  -14.73 / -12.44 / -17.28
nfet_03v3_nvt    1.8 (old)    -1.88 / -1.77 / -1.90   +3.65 / +3.38 / +3.15   +1.56 / +1.64 / +1.25
nfet_03v3_nvt    1.96         -0.35 / -0.33 / -0.35   +0.66 / +0.61 / +0.57   +0.29 / +0.30 / +0.23
nfet_03v3_nvt    2.04         +0.34 / +0.31 / +0.34   -0.63 / -0.59 / -0.55   -0.27 / -0.29 / -0.22
nfet_03v3_nvt    2.2 (old)    +1.56 / +1.46 / +1.57   -2.90 / -2.70 / -2.53   -1.26 / -1.33 / -1.01
===============  ===========  ======================  ======================  ========================

The lookup's own error at another finger is its error at the table's
finger, which the accuracy section above covers, together with the width
error. At the table's own finger the same run read up to 2.0 percent off
for the nfet's gds (ss_cold, VDS 0.13 V), 1.5 percent for the pfet's gds
(ff_hot) and 5 to 7 percent for the native device below its threshold with
the body at 0.4 V (L 0.52 um, VGS -0.071 V, sf_cold). The last point is a
listed miss in tests/test_tables.py, since the 2 percent that the other
second simulations hold does not reach it. At the old edges it read up to 17.3 percent off in id, 14.2 percent
in gm and 21.0 percent in gds (pfet_01v8_lvt at 1.1 um, ff_hot). At the
new edges it read within 0.65 percent of what it read at the table's
finger at the same point, at every corner.

tests/test_tables.py runs a second simulation at each edge of the window,
at the corner and point of the largest width error, and holds the
lookup's error there within 1 percent of its error at the table's finger.
It also checks that one grid step past the lvt finger moves the current
per um by more than 1 percent at ff_hot, and that the lookup refuses it.
tests/test_lookup.py accepts a finger on each edge and refuses one a grid
step outside it.

Export
------

``quill-sizer tables detector --mat`` also writes each device at each
corner in the layout of the gm/ID starter kit, arrays over L, VGS, VDS and
VSB for one finger, with the overlap capacitance added to CGG, CGS and
CGD. tests/test_tables.py reads one back with scipy and with pygmid's
Lookup and finds the same gm/ID at one point.

Build time
----------

``make bench-tables`` times three builds of the same grid at the fifteen
corners, with the same number of ngspice runs at once: the bare model
loads, which are the floor, the tables as built here, and one ngspice
process for each device, length and body bias. The figures below are from
its run with ``--jobs 2`` at commit ac2db01, held to two cores of an
8-core machine by ``taskset`` while another study used four of the
others. From that commit the single runs use the tables' own sweep deck
with one length and one body bias.

=====================================  ======  ========  =======
Build                                  Runs    Wall (s)  CPU (s)
=====================================  ======  ========  =======
bare model loads (the floor)           15      1.5       2.7
tables, one process per corner         15      137.3     246.2
one process per length and body bias   6375    794.0     1548.2
=====================================  ======  ========  =======

The tables take 93 times the floor's wall time, since the sweep and not
the model load is their cost. They take 0.17 of the wall time of one run
per length and body bias, where each of 6375 processes loads the models
again.

Mismatch coefficients
---------------------

``quill-sizer tables detector`` also measures the kit's mismatch
coefficients of nfet_01v8_lvt and pfet_01v8_lvt into
``build/tables/mismatch.toml``, at tt_room, the corner of the sign-off's
mismatch samples. They are measured when tt_room is among the corners
built, and again only when the file's record no longer matches: the kit,
the hash over its model files, the corner, the ngspice version, the seed,
the pair count, the decks, the areas and the bias. A missing, garbled or
stale file is an error, never a zero.

The kit draws one threshold shift for each instance of a fet subcircuit,
``sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, 1, 1) /
sqrt(l * w * mult)`` added to delvto, with l and w in um. The constant
sw_mm_vth0 is 5.456 mV um for the nfet and 10.89 mV um for the pfet in
models_global.spice. It is the constant of one device: the file's own note
says that two devices differ by the constant times sqrt(2 / area). Nothing
else is drawn for these devices, since the lines that would vary the oxide
and the mobility are commented out. Small runs in
``build/mismatch-study/`` showed three things, which tests/test_mismatch.py
holds:

* Each instance of a deck draws its own shift, in the order of the
  netlist. The same seed draws the same numbers again. Over 400 instances
  of one deck, neighbouring draws correlated by 0.02.
* m does not divide the draw. An instance of m = 4 shifts its four fingers
  together by the draw of one finger, while the kit's own mult = 4 halves
  it. After extraction each finger is a device of its own with its own
  draw, so a device of m fingers has sqrt(m) less sigma than its schematic
  instance of m shows in a mismatch run.
* The operating point's vth follows the drawn delvto. Pair by pair, the
  vth difference differed from the drawn difference by at most 0.074 mV.

The header is the corner's with ``MC_MM_SWITCH=1`` and ``.option seed=N``,
written by ``corners.header(corner, pdk, mismatch=True, seed=N)`` as the
sign-off's samples have it. 200 pairs of each device at 1/1 um and 4/4 um
are spread over eight decks of seeds 1 to 8, 200 instances to a deck.
ngspice copies the kit's forty-odd model bins into every instance, so a
deck's parse time grows faster than its instance count beyond a few
hundred. Two decks of the same seed would also repeat the same draws at
both areas. Each device sits at a gate voltage of 0.9 V and a drain voltage
of 0.6 V, as magnitudes for the pfet, and the gate is stepped by 10 mV to
either side. VT is BSIM4's vth at the operating point. The current
factor is the drain current corrected for the pair's VT difference with
the pair's mean gm/ID, where gm is the slope of the terminal current::

    delta beta / beta = ln(I1 / I2) + (gm/ID1 + gm/ID2) / 2 * delta VT

The coefficients are those of a pair: sigma(delta VT) = A_VT / sqrt(W L)
and sigma(delta beta / beta) = A_beta / sqrt(W L), with A_VT in mV um,
A_beta in percent um and W and L in um. The fit pools the variance of
both areas' differences, each scaled by sqrt(W L). The kit's A_VT is
sqrt(2) times sw_mm_vth0. The figures below are from ``quill-sizer tables
detector --jobs 2`` in the working tree after commit d1cfee0, with
ngspice-45, seed 1 and 200 pairs of each device at each area.

===============  ======  =====  ===========  ==========  ==========  ===========
Device           W/L     Pairs  sigma of     A_VT        Kit's A_VT  A_beta
                 (um)           dVT (mV)     (mV um)     (mV um)     (% um)
===============  ======  =====  ===========  ==========  ==========  ===========
nfet_01v8_lvt    1/1     200    8.20         8.20        7.72        0.107
nfet_01v8_lvt    4/4     200    1.935        7.74        7.72        0.197
nfet_01v8_lvt    fit     400                 7.98        7.72        0.159
pfet_01v8_lvt    1/1     200    15.49        15.49       15.40       1.97
pfet_01v8_lvt    4/4     200    3.80         15.18       15.40       2.12
pfet_01v8_lvt    fit     400                 15.33       15.40       2.05
===============  ======  =====  ===========  ==========  ==========  ===========

The threshold follows the Pelgrom law: sigma falls with area to the power
-0.52 for the nfet and -0.51 for the pfet, against -0.5. The pair
coefficients are sqrt(2) times the 5.5 and 10.9 mV um that one might
expect from the kit's constants, since those are the constants of one
device. Each measured figure lies within 1.3 sampling errors of 200
pairs (5 percent) of the kit's formula. The largest gap, the nfet at
1/1 um, is 6.3 percent above it, and the kit's own draws in those pairs
gave 8.22 mV, so the gap lies in the draws and not in the extraction.

A_beta is not a mismatch of its own. The kit draws no current factor, but
its threshold shift is not quite a shift of the gate voltage, since BSIM4
also uses Vth apart from VGS - Vth, as in the field (Vgsteff + 2 Vth) /
TOXE of its mobility (mobmod 0). So delta beta / beta follows delta VT,
with a correlation of -0.9998 or stronger for the nfet and +0.99999 or
stronger for the pfet. The slope is -0.13 /V and -0.26 /V for the nfet at
1/1 um and 4/4 um, and +1.27 /V and +1.39 /V for the pfet, whose fitted
mobility rises with the field at this bias (UA + 2 UB E is negative in
its bins there, and positive in the nfet's). Shifting the threshold without a
draw, through the kit's sw_vth0 parameter, and comparing with a gate
shift of the same size gave the same four slopes to 0.003 /V. What is
left beside the slope is 0.002 percent um for the nfet and 0.007 percent
um for the pfet. Since the slope changes with the size, A_beta of the
nfet does not follow the Pelgrom law (its sigma falls with area to the
power -0.28). The drain current of one device therefore varies by its
sigma of VT times the magnitude of gm/ID less the slope, and not by the
two added in quadrature. Real silicon has a current-factor mismatch of
its own, which this kit does not model.

``mismatch.read(folder)`` gives each device's ``Coefficients``: a_vt_mv_um,
a_beta_percent_um and the correlation of the two, and with ``pdk=`` it
also fails on a stale file. ``mismatch.device_sigma(coefficients,
width_um, length_um, fingers)`` gives the sigma of one device, the pair's
figure over sqrt(2) and over sqrt(W L m): its VT in V, its current factor
as a fraction and their correlation. ``Sigma.current(gm_id)`` gives the
relative sigma of its drain current. With ``separate_fingers=False`` it
gives the sigma of a schematic instance of m fingers, that of one finger.
For M1, four fingers of 1/2.4 um, this is 1.82 mV as extracted and
3.64 mV as a schematic instance of m = 4.

In the same working tree, ``quill-sizer tables detector --jobs 2``, held
to two cores of a shared 8-core machine by ``taskset``, measured the
coefficients in 5.6 s to 7.8 s of wall time over four runs (11 s to 15 s
of ngspice CPU, as the machine's load varied), each time to the same
file, and found a current file in 0.06 s. The time goes to parsing, 7 ms
to 9 ms for each of the 1600 instances, so it scales with the pair count.
