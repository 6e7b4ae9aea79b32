# quill-sizer

quill-sizer is a gm/ID sizing tool for analog blocks on sky130. It builds
its own lookup tables from ngspice, sizes each block, records where it put
each device and why, and checks every prediction against ngspice. We prove
it on a resonant-sensor readout at 1.2 V: a 4:1 mux with pad protection
ahead of a detector (amplitude-to-voltage converter, peak detector and
bias).

The tool builds its gm/ID lookup tables from ngspice at all fifteen
corners of the specification. The detector is built: its
amplitude-to-voltage converter, its peak detector and its bias. The tool
sizes them, writes their netlist and a decision record for every device,
and checks its predictions against ngspice on that netlist. The layout is generated from
the netlist. The AVC's load is a res_xhigh_po resistor and not the
specification's triode pfet, which is out of reach at 1.2 V, as the
pending list says. What is not built or not met yet is listed in
`signoff/pending`.

## Set-up and use

On a fresh machine two commands do all the set-up:

```
make          # main job: the tables, the detector's layout and its sign-off run
make test     # the tests
```

`make` creates a Python environment in `.venv`, builds the lookup tables
and the kit's mismatch coefficients into `build/tables/`, sizes the
detector into `build/sizing/`, checks the tool's predictions against
ngspice, draws the detector's layout into
`build/gds/`, runs `signoff run signoff/detector.toml`, and checks the
predicted mismatch sigma against the sign-off's samples. `make bench-tables` times the
table build against the model-load floor and against one ngspice run per
length and body bias (see `doc/tables.rst`).

## What the tool writes

| File | Written by | Contents |
|---|---|---|
| build/tables/CORNER.npz | `tables` | the gm/ID table of one corner, with its record |
| build/tables/mismatch.toml | `tables` | the kit's mismatch coefficients at tt_room |
| build/tables/mat/ | `tables --mat` | the tables in the gm/ID starter kit's .mat format |
| build/sizing/detector.spice | `size` | the sized netlist, copied to netlists/ by `--update` |
| build/sizing/detector.records.txt | `size` | the printed report: decision records, predicted figures, mismatch stage and the output against amplitude |
| build/sizing/detector_sizing.rst | `size` | the same records as a design note, copied to doc/ by `--update` |
| build/sizing/run/passives/CORNER/ | `size` | the passives run of each corner, its deck and log |
| build/check/CORNER/ | `check` | the check deck of each corner (check.sp), its model header and its log |
| build/check/passives/CORNER/ | `check` | the passives run of each corner checked |
| build/gds/detector.gds | `layout` | the detector's layout |

`size` prints the paths that it wrote. Its progress lines before the
mismatch stage belong to the nominal design, and the lines headed "final
design, after the mismatch stage" give the design that is written.

## Tools the project needs

The machine provides ngspice, Magic, Netgen, KLayout and the sky130A PDK
under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` runs the
kit's DRC, Magic's extraction, Netgen's LVS and our benches on the
extracted netlists at every corner. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| quill_sizer/ | the tool's shared code: symbolic derivation, corners, ngspice runner, lookup tables, passives, corner contexts, the search's margins and records, the mismatch stage, prediction check, netlists, layout |
| quill_sizer/circuits/ | one module for each circuit, the AVC, the bias and the peak detector: its sizes, its model from the tables, its sizing steps, its records and its subcircuit (the peak detector's sizing steps and records sit in modules of their own beside it) |
| blocks/ | one file for each block (kit, top cell, netlist, limits, row conditions, budgets and tolerances), and beside it the block layer that orders the block's circuits and holds its joint steps, budgets and check deck |
| netlists/ | the detector's netlist, written by `quill-sizer size` |
| benches/ | ngspice decks that signoff runs |
| cells/primitives/ | schematics of the device primitives' test cells |
| signoff/ | sign-off configurations, the copied limits and the pending list |
| studies/ | design studies run outside CI |
| tests/ | pytest suite, planted faults and test inputs |
| doc/ | design notes and the design review table |

## Commands

```
quill-sizer derive             # the AVC equations derived in sympy
quill-sizer tables detector    # build the gm/ID tables at the detector's corners
quill-sizer tables detector --corner tt_room --mat   # one corner, with the starter kit's .mat files
quill-sizer size detector      # size the detector, write build/sizing/ (--update: netlists/ and doc/)
quill-sizer check detector     # predicted against simulated figures at tt_room, ss_cold and ff_hot
quill-sizer check detector --samples build/signoff/detector/spec/values.csv
                               # predicted sigma against the sign-off's 40 mismatch samples
quill-sizer layout detector    # draw build/gds/detector.gds from the netlist
```
