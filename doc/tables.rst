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
  the lookup refuses a finger more than 10 percent from the table's. In
  the run of ``studies/finger_width.py`` at commit c482c66, an nfet_01v8_lvt
  finger of 1.1 um near threshold (L 1.37 um, VGS 0.512 V) carried 2.26,
  1.29 and 2.75 percent more current per um than a 1 um finger at tt_room,
  ff_hot and ss_cold.
* Fingers are never drawn with nf. The kit then picks the model bin by the
  total width, while BSIM4 scales by the finger width, and in the same run
  a pfet of four 1 um fingers at L 0.71 um stopped ngspice with a negative
  vsat. With nf the kit's corner shift of the threshold also follows the
  total width. Three fingers drawn with nf carried 2.06 percent less
  current per um than one finger at ff_hot and 3.16 percent more at
  ss_cold, where three fingers drawn as m matched one finger exactly.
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
a finger far from the table's is an error that names the limit.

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
