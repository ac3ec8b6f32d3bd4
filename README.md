# Legrid

Legrid is a Python library of laygo2 templates and grids for the IHP SG13G2 process. It places the kit's own PCells
(sg13_hv_nmos, sg13_hv_pmos, rhigh, cap_cmim and the substrate and well ties) on DRC-clean grids, and builds matched
layout primitives from them: a common-centroid differential pair, an interdigitated current mirror, a unit-capacitor
array, a resistor string and guard rings, each at a small and a large size, and a power switch on wide straps. The
primitives are the parts of a low-noise 1.2 V LDO for a wake-up receiver, which follows.

## Setup

    make         # installs laygo2 for KLayout, then builds every layout and netlist from source
    make test    # runs the own layout checks, the tests and both sign-off runs

`make check` runs the own layout checks on every generated cell, and `make signoff` starts
`signoff run signoff/primitives.toml` and `signoff run signoff/ldo.toml` together.

The machine needs KLayout, ngspice, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the sign-off
command `signoff`, which is a tool the project needs and does not ship. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

`make setup` (run by `make`) installs laygo2 0.6.9 and matplotlib into build/pylib with the system Python,
because KLayout runs that Python. Every layout step runs as `klayout -zz -r` with `KLAYOUT_PYTHONPATH=build/pylib`
and `KLAYOUT_PATH` at the kit's libs.tech/klayout, prints the laygo2 version that it loaded and stops with an error
when laygo2 does not import. There is no fallback to plain klayout.db.

Every KLayout run and every sign-off run gets a temporary folder of its own under build/tmp
(scripts/with_tmpdir.sh in the Makefile, `klayout()` and `kit_env()` in tests/conftest.py), which is removed when
the run or the test session ends. The kit's SG13_dev library writes its PCell modules into `TMPDIR` under fixed
names and deletes them once loaded, so runs that share one folder can fail with FileNotFoundError.

### Continuous integration

`.ci/run` runs `make test` and prints signoff/pending. It does not depend on the caller's `PATH` or Python, so it
can be started in a bare environment such as `env -i PATH=/usr/sbin:/usr/bin:/sbin:/bin HOME=$(mktemp -d)`, where
python3 is Debian's /usr/bin/python3 and refuses pip installs. It installs the following.

| What | Where | How |
|---|---|---|
| make, patch, git, python3-pip, python3-venv, where missing | the system | apt-get |
| pytest, pytest-xdist and numpy at the versions in .ci/requirements.txt, klayout at the version of the `klayout` tool | build/venv | pip in a venv made by /usr/bin/python3 |
| laygo2 0.6.9 and matplotlib | build/pylib | `make setup` |

/usr/local/bin is put first on `PATH`. pytest and the netlist writer run with build/venv/bin/python (the Makefile
takes it as `PYTHON` once it exists) and the kit's DRC script in tests/test_checks.py runs with it through
`PYTHON_EXE`. KLayout, ngspice, `signoff` and the kit at `$PDK_ROOT/ihp-sg13g2` are not served by a package
registry. When one of them is missing or does not start, `.ci/run` stops before installing anything and names each
one.

## Outputs

| Path | Contents |
|---|---|
| build/gds/CELL.gds | layout of each primitive and of the regulator (ldo) |
| build/netlist/CELL.spice | generated netlist of each primitive, compared with the layout by LVS |
| build/signoff/NAME/report.json | sign-off verdict and figures of signoff/NAME.toml |

## Library

| Module | Contents |
|---|---|
| legrid/tech.py | layer numbers from the kit's sg13g2.map and sg13g2.lyp, rule values and device limits from its tech table |
| legrid/grids.py | the 10 nm placement grid and the routing grids on Metal1 to Metal5 and TopMetal1 |
| legrid/templates.py | ParameterizedInstanceTemplate objects backed by the SG13_dev PCells, and the routing vias |
| legrid/export.py | laygo2 design to klayout.db, with PCell instances, wires, vias and port labels |
| legrid/netlist.py | SPICE subcircuit writer |
| legrid/primitives/ | the primitive cells, the tie rings that enclose them and the reader of JSON specs |
| legrid/checks/ | own layout checks: guard rings, latch-up tie distance, wide-metal spacing, ring ports |

`legrid.load_templates()` and `legrid.load_grids(templates)` are the entry points, in the form of laygo2's own
example technology, so a laygo2 user places the templates by grid index and routes on the routing grids as with any
other technology. Sizes are given in nm.

## Primitives

| Cell | Devices | Unit (w / l / fingers) | Arrangement |
|---|---|---|---|
| diff_pair_small | sg13_hv_nmos | 2.84u / 1u / 2 | ABBA over BAAB, a dummy at each row end, shared source |
| diff_pair_large | sg13_hv_nmos | 2.84u / 5u / 2 | as above |
| mirror_small | sg13_hv_nmos | 1.42u / 2u / 1 | 1:2 in one row, dummies at the ends |
| mirror_large | sg13_hv_nmos | 5.84u / 10u / 2 | 1:4, two rows with the input units at the centre, dummies at the ends |
| cap_array_small | cap_cmim | 5u by 5u | groups A and B in rows A B x B A, two units a row, inside a ring of dummy units |
| cap_array_large | cap_cmim | 10u by 10u | as above, four units a row |
| res_string_small | rhigh | 1u by 10u | four segments in series with five taps, a shorted dummy at each end |
| res_string_large | rhigh | 10u by 50u | eight segments in series with nine taps, a shorted dummy at each end |
| guard_ring_small | sg13_hv_pmos | 1u / 1u / 1 | one PMOS inside its well ring, inside a substrate ring |
| guard_ring_large | sg13_hv_pmos | 5.84u / 10u / 2 | a PMOS 1:4 mirror inside its well ring, inside a substrate ring |
| power_switch | sg13_hv_nmos | 10u / 1u / 4 | two units in one row on wide Metal2 straps and Metal3 columns (wiring straps), dummies at the ends |

| Cell | Ports |
|---|---|
| diff_pair_small, diff_pair_large | DA DB GA GB S B |
| mirror_small, mirror_large | IN OUT S B |
| cap_array_small, cap_array_large | A B BOT |
| res_string_small | T0 to T4, B |
| res_string_large | T0 to T8, B |
| guard_ring_small | D G S W B |
| guard_ring_large | IN OUT S W B |
| power_switch | D G S B |

MOS dummies have drain, gate and source on S. Every MOS array sits in a closed tie ring of its bulk type, with tie
strips between the rows joined to the ring on Metal1. In the guard-ring cells the PMOS units sit in their well ring
(W), which is enclosed by a ptap substrate ring (B). The capacitor units share one Metal5 bottom plate (BOT), the top
plates of each row are joined on TopMetal1 and each group is carried on its own TopMetal2 line. Dummy capacitors have
their top plate tied to BOT, and dummy resistors are shorted to the nearest end of the string. The dummy row between
the middle groups of a capacitor array gives every group row the same neighbours. The study in studies/cap_dummy_row
takes it out in a copy of the project (rows A B B A) and runs `make` and
`signoff sim signoff/primitives.toml caps --corner tt` there and in an unpatched copy, on the extracted
cap_array_large. `studies/cap_dummy_row/run.sh` repeats it, and on a checkout whose library is that of commit
6bb74d7 it gave these ratio errors over the 120 mismatch samples and temperatures of the bench:

| Rows | Ratio error |
|---|---|
| A B x B A | -0.084 to 0.102 percent |
| A B B A | 0.518 to 0.722 percent, outside the specification's limit of 0.5 percent |

The primitives document in doc/ gives the rows of the four matched cells at the specification's corners and at
the crossings that those corners leave out (sf and fs, and the MOS corners with the opposite passive corners).

## New cells from a spec

A MOS array or a capacitor array that is not among the primitives is described in a JSON file and built by the
same code. The device key selects the generator. The example tests/cases/mirror_example.json is a 1:2 NMOS mirror
in two rows, and tests/cases/cap_example.json a capacitor array of two groups.

### MOS arrays

| Key | Meaning |
|---|---|
| name | cell and subcircuit name |
| device | nmosHV or pmosHV |
| w, l, ng | total width and length of a unit in whole nm on the kit's 5 nm grid, and its number of fingers |
| rows | a list of strings, one a row, with one letter a unit and x for a dummy |
| units | each letter mapped to its drain and gate nets, as [drain, gate] |
| ports | the subcircuit's ports in order, which must include S and every net that a unit uses |
| bulk | the port on the tie ring around the rows (optional, default B) |
| outer | the port on an outer substrate ring around the well ring (optional, pmosHV only) |
| wiring | tracks or straps (optional, default tracks), described below |

Every unit has its source on S, and every row must have as many letters as the first, because a shorter row would
be left-aligned and move the centroids of its units. A spec that breaks any of these rules, or has a missing or
unknown key, is refused with the key's name and nothing is written. Sizes are whole nm, and a size that reads as um
(l = 1, w = 2.84) is refused with the value in nm that it would be.

The wiring key selects how the units are joined:

| Wiring | Drawn | Applies to |
|---|---|---|
| tracks | source, drain and gate nets of each row on Metal2 tracks at a 500 nm pitch across the units, joined on one Metal3 column per net at the left, whose full height is the port's pin | any number of rows and nets; the finger width (w / ng) must carry the source and drain tracks of its row |
| straps | source and drain on two wide Metal2 straps, one over each half of the fingers, each on a 4 um Metal3 column at the left, and the gates on one Metal2 line to a narrow Metal3 column; each pin covers the top 4 um of its column, or the whole column where that is shorter | one row with one drain and one gate net, for large currents; the finger width must be at least four Via1 pitches |

The finger width must be a multiple of 10 nm in both. An odd ng with a length that ends in
5 nm is accepted. Its units are then placed at a pitch 5 nm shorter than their width, so that each sits on the 10 nm
placement grid.

### Capacitor arrays

| Key | Meaning |
|---|---|
| name | cell and subcircuit name |
| device | cmim |
| unit | side of a square cap_cmim unit in whole nm, a multiple of 10 nm |
| rows | a list of group names from the bottom, one a row, with x for a dummy row |
| columns | units in each row |
| ports | the subcircuit's ports in order, BOT and one letter a group (optional, default A, B, BOT) |
| dummies | true for a ring of dummy units around the rows, false for one group without dummies (optional, default true) |
| terminal | side of the Metal5 terminals of an array without dummies in nm (optional, default 1000) |
| line | column of the TopMetal2 line of an array without dummies (optional, default the middle column) |

Every group must be placed in a row, a unit must lie within the kit's sizes and capacitance, and the same key
checks and refusals as for a MOS array apply.

### Building a spec

The own checks need a ring table that names the cell and the number of substrate and well rings it must have, in
the form of tests/cases/mirror_example.rings.toml (a capacitor array has none). The layout, the netlist and the
checks are made in one step:

```
make cell SPEC=tests/cases/mirror_example.json RINGS=tests/cases/mirror_example.rings.toml
```

This writes build/gds/NAME.gds, build/netlist/NAME.spice and build/checks/NAME.txt, where NAME is the spec's name. The
same steps can be run one at a time with `layout/build.py -rd spec=FILE`, `scripts/netlist.py --spec FILE` and
`legrid/checks/run.py -rd rings=FILE`. The kit's DRC and LVS through signoff are run only on the cells listed in
signoff/primitives.toml, so a new cell must be added there before it is signed off.

## LDO

The regulator's schematic is cells/ldo.spice, sized by scripts/sizing.py from the gm/ID tables in scripts/lut
(written by scripts/gmid.py, or by `scripts/sizing.py --tables`). scripts/budget.py gives the output noise that the
phase-noise budget allows. Its layout, the top cell ldo, is drawn by layout/ldo.py from the primitive generators and
built with the primitives by `make layout`. layout/render.py prints the size of every block and renders the picture
in doc/ldo_layout.png.

signoff/ldo.toml names that layout with parasitics = "rc", so every row is measured on Magic's extracted netlist. It
holds the benches dc, quiescent, noise, filter, loop, psrr, settle, step and duty, headroom for the pass-gate
range, powerup for VIN rising with EN tied to it and off for the supply current with EN low, with the project's own
rows headroom_*, vout_peak, step_ripple, powerup_peak, off_current, psrr_held and fast_corner beside the
specification's.
The rows zout and line_step are written with their limits ahead of their benches, so they fail and stand in
signoff/pending. It plants the
layout faults comp_cap_quarter, mirror_doubled, cascode_gate_vin, fast_set_open, tail_halved and guard_ring_deleted,
whose patches scripts/fault_patches.py writes. The LDO layout document in doc/ gives the floorplan, the area and the
rows after extraction and at the crossings, the LDO schematic document the circuit and its rows on the schematic, and the CI time
document the time of every bench run.

## Studies

A study repeats a run that a document quotes but that no bench or test makes. Its output goes to build/studies, and
every KLayout and sign-off run in it has a temporary folder of its own under build/. A study of an earlier schematic
unpacks that commit with `git archive` into a folder of its own, so its patches apply whatever the checkout holds.

| Study | Command | Contents |
|---|---|---|
| studies/cap_dummy_row | `studies/cap_dummy_row/run.sh` | the caps bench with and without the dummy row of the capacitor array, each in its own copy of the project |
| studies/miller | `python3 studies/miller/run.py [CASE ...]` | load step, bias-loop kick, power-up, enable and FAST_SET runs on a frozen copy of the Miller-compensated schematic (cells/ldo.spice at commit 4a299c0), one ngspice thread each, with the kit's .spiceinit |
| studies/ldo_compensation | `studies/ldo_compensation/run.sh` | C_C units of 28 um, C_C at a quarter and C_M of 1 pF against the sizes of commit 13d22a9, each in a copy of that commit |
| studies/ldo_step | `studies/ldo_step/run.sh` | the load step without a boost, with and without C_V, in copies of commit 6f85d4d |
| studies/ldo_layout | `studies/ldo_layout/run.sh [FOLDER [STUDY ...]]` | the step bench on the extracted netlist of patched copies: C_OUT's top plate reached as first drawn, the blocks in their first order, both, and the PMOS load side by side (patches written by studies/ldo_layout/make_patches.py) |
| studies/ldo_layout | `signoff extract signoff/ldo.toml ldo`, then `python3 studies/ldo_layout/vout_path.py build/extracted/ldo.spice` | the DC drop along VOUT from the pass drains to the VOUT port at 2 mA, over the extracted wire resistances (tests in tests/test_vout_path.py) |
| studies/ldo_boost | `studies/ldo_boost/run.sh` | the boost attempts and its variants (no ripple cancellation, uncascoded diode side, C_P, pass device and tail sizes, C_C alone at a quarter), each on a patched copy |
| studies/ldo_load_cascode | `studies/ldo_load_cascode/run.sh` | the voltage across the output-side load and its cascode, the pass device's VSG and the loop gain at ff, 125 C |
| studies/ldo_enable | `studies/ldo_enable/run.sh` | power-up with EN tied to VIN, the supply current and VCP with EN low, and a re-enable with C_F charged |
| studies/ldo_vref | `studies/ldo_vref/run.sh` | VREF to VOUT at 100 kHz on the schematic, on the extracted netlist and on a copy with the bias gates on a quiet source |
| studies/ldo_klu | `CORES=0,1 studies/ldo_klu/run.sh` | every bench of the regulator at ss, 125 C, 2.7 V and the settle bench at ss, -40 C, 2.7 V on the extracted netlist, with the configuration's solvers and with the default solver alone: figures compared by studies/ldo_klu/compare.py and CPU time of each run by scripts/ci_time.py |
| studies/crossings | `studies/crossings/run.sh primitives` or `studies/crossings/run.sh ldo` | the pair, mirror, caps and string benches, or the regulator's headroom bench, on the extracted layouts at the crossings that the specification's corners leave out: sf and fs at -40 and 125 C, ss with bcs passives at -40 C and ff with wcs passives at 125 C, each at 2.7 V. The script exits 1 when a row is missed at a crossing |
| studies/ldo_lockout | `studies/ldo_lockout/run.sh` | the VIN-good lockout's rising and falling thresholds on the schematic, VIN swept up and down in 4 ms with EN tied to VIN, at every corner and at -40, 27 and 125 C |
| studies/ldo_brownout | `studies/ldo_brownout/run.sh` | a brown-out on the schematic: VIN dips from the corner's supply to 1.5 or 1.9 V for 20 us with EN tied to VIN, at every corner, -40 and 125 C; VOUT before, during and after the dip |
| studies/ldo_lockout_sizing | `studies/ldo_lockout_sizing/run.sh` | the hand figures of the lockout in scripts/sizing.py against simulations of the schematic at tt |
| studies/ldo_release_hazard | `studies/ldo_release_hazard/run.sh` | how often ngspice stops with a timestep too small where the regulator starts, 24 runs a case: the lockout's threshold sweep on the schematic and the settle bench's cold start on the extracted netlist under KLU and the default solver |
| studies/ldo_headroom_top | `studies/ldo_headroom_top/run.sh` | the attempts on headroom_top (minimum load, pass size, level shift), each patch on its own copy |
| studies/ldo_line_step | `studies/ldo_line_step/run.sh` | line steps between 2.7 and 3.6 V with 1 us and 10 us edges on the schematic |

## Tests

`make test` runs the own layout checks, pytest (tests/, in TEST_JOBS workers, default 2) and then `make signoff`, which starts both sign-off runs.
The layouts and netlists are file targets that depend on the library, layout/build.py and scripts/netlist.py, so
`make signoff` after `make` builds nothing again, while a changed source rebuilds them. The tests cover grid pitches
and snapping, the template bounding boxes against the PCells drawn directly, the netlist of a 1:4 mirror against a
reference, refused inputs, the own checks, each bench against a hand calculation on a netlist with a planted error,
and the parsing of the Miller study (tests/test_studies.py).

`make check` also runs legrid/checks/ring_ports.py on the guard-ring cells. The well port (W) must be labelled on a
closed Metal1 ring over a closed ntap ring (Activ without pSD, inside NWell), and the substrate port (B) on a closed
ptap ring (Activ with pSD, outside NWell) that encloses the well ring, with no short between the two.
tests/test_ring_ports.py runs the check on altered copies of guard_ring_small (a cut ring, a short, a missing label,
the two labels exchanged, pSD or NWell removed, the rings pulled apart, an empty cell, a garbled file) and on a cell
with no rings, and each of these must fail.
