# ortho-track

ortho-track is a Python library of layout primitives on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd) and the analog blocks built from it. Each primitive is a function that draws into a klayout.db layout, places the kit's SG13_dev PCells and returns its cell together with the positions of its terminals. Matched devices are drawn once, in the library, and every block reuses them.

The blocks are a fully differential track-and-hold that stores an amplified copy of its own offset (`track_hold`) and an auto-zeroed comparator (`autozero_comparator`). The track-and-hold exists as a transistor-level schematic in `xschem/track_hold`, and as a layout drawn whole from its cells (`layout/track_hold/track_hold.py`), judged after RC extraction at every corner by its loop, offset, clock, sfdr, wake, start-up, common-mode loop, noise and prediction benches; the main common-mode loop's margin and the common-mode ripple are missed after extraction and stay on the pending list. Its specification is the CACE datasheet `cace/track_hold.yaml`, which holds every row of the locked table with its limit and unit, the three corners and the pins, and runs the same xschem testbenches. Its reference manual is `doc/track_hold.rst`, and the datasheet that CACE last wrote from the schematic is `doc/datasheet/track_hold_schematic.md`. The comparator is not built yet. The primitives are the NMOS, PMOS and substrate guard rings, the CMOS transmission gate, the common-centroid pair, the cascoded current mirror, the unit cap_cmim array and the segmented rppd resistor, each in its own module of `ortho_track.primitives`. Their reference manual is `doc/primitives.rst`.

## Set-up and use

Two commands do all the set-up and work on a fresh machine, from the root of a clone.

| command | what it does |
|---|---|
| `make` | builds every layout, schematic netlist and testbench deck from source, runs `signoff run` on each configuration in `signoff/` and runs the kit's KLayout LVS deck on every listed primitive and every cell of the track-and-hold |
| `make test` | runs the unit tests, the kit's LVS deck, the same sign-off and one short CACE run of the loop bench at tt, and prints `signoff/pending` |
| `make kit-lvs` | runs the kit's KLayout LVS deck alone, on every cell of `layout/primitives.toml` and every cell of the track-and-hold in `layout/track_hold` |
| `make geometry-check` | checks the guard rings and end dummies of every built cell against `layout/primitives.toml` and the tables in `layout/track_hold` |
| `make rules` | measures the kit's LU.b and wide-metal spacing rules on every built cell, into `build/rules.txt` |
| `make study` | the transconductor study of the track-and-hold input stages, into `build/study` |
| `make sizing` | the sizing script of the track-and-hold, which writes its sizing table to `build/sizing/track_hold.rst` and fails when the input-pair fault would not be caught at slow |
| `make loopcheck` | compares the loop bench of the track-and-hold with an open-loop simulation at tt (about 8 minutes) |
| `make datasheet` | runs CACE on the schematic with every row of `cace/track_hold.yaml` but the area, and writes the datasheet with its plots to `doc/datasheet` (12 minutes on 8 cores on the schematic of the commit that added it) |
| `make datasheet-loop` | the CACE run of `make test`: the loop bench's three rows at tt, which must be reported as met |
| `make templates` | writes the CACE templates in `cace/templates` from the xschem testbenches, and the corner files in `cace/corners` from the locked table |
| `make extracted-cells` | extracts the cells of the track-and-hold and the primitive cells that it uses, puts their extracted netlists in place of their schematics (`python -m ortho_track.substitute`) with a capacitance on outp, outn, g6p and g6n for the top-level wiring, runs the loop and cmloop benches at tt, slow and fast on both netlists and the loop bench at slow with W of M1 and M2 halved, with `.option klu`, and prints them side by side |
| `make full-rc` | runs the loop and cmloop benches at tt, slow and fast on Magic's whole RC netlist of the track-and-hold, supply networks included, where `signoff` simulates the netlist with the supply pieces joined; a loop run there took 7 to 9 minutes a corner with klu on a shared machine |
| `make sfdr-balanced` | the sfdr run with the M2 battery reversed, which no row judges, on the extracted track-and-hold at every corner |
| `make pictures` | renders a picture of each cell of the track-and-hold from its built GDS into `doc/layout` (`layout/pictures.py`) |

CI runs `.ci/run`, which calls `make test`. On the 8-core machine of the clean-clone run of commit b6b560a it took 32 minutes, 28 of them in the track-and-hold's spec check on the extracted netlist; the estimate for a 2-core machine, about 100 minutes for that check alone, is over the 60 minutes that the project allows (`doc/track_hold.rst`, section CI time). Every target that runs Python installs the packages that the project imports (pytest, klayout, numpy, PyYAML and cace 2.13.0) into `.deps/` of the clone first, and the post scripts of the benches put `.deps/` on their path. `make test` fails when a unit test fails, when the kit's LVS deck finds a mismatch on any listed primitive or cell of the track-and-hold, when the geometry check or the rule measurements fail on any built cell, when any `signoff run` ends in FAIL or ERROR, when `signoff lock` fails, or when the CACE run of the loop bench does not report its three rows as met. One of the unit tests holds every limit, unit, sample count and corner of the datasheet against the locked table.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every specification row on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| KLayout 0.30 (`klayout -zz -r`) with the klayout Python module | layout scripts |
| xschem 3.4 | schematics, symbols and testbenches, netlisted to SPICE |
| ngspice 45 | simulation, with the kit's `.spiceinit` and the cornerMOShv, cornerRES and cornerCAP libraries |
| CACE 2.13.0 (PyPI package cace) | the block's datasheet, run on the same testbenches |
| Magic and Netgen | used by `signoff` for extraction and LVS |
| the kit's KLayout LVS deck (`run_lvs.py`, deep mode) | a second LVS view of every primitive, from the netlist that xschem writes for LVS |
| pytest | unit tests |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. Layer numbers come from the kit's `sg13g2.lyp` and rule values from its `sg13g2_tech.json`.

## Own checks

The geometry check (`ortho_track.geometry_check`) and the rule measurements (`ortho_track.rules`) are the project's own. They are described in the primitives' reference manual, sections Geometry check and Rule measurements. The kit's KLayout DRC deck, run by `signoff`, remains the sign-off for both rules. The rule measurements take every value from the rule table of that deck (`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`), so that they judge by the same numbers as the sign-off.

| rule | space | width | parallel run | keys |
|---|---|---|---|---|
| LU.b | 20 um from a substrate tie | | | `LU_b` |
| M1.e | 0.22 um | above 0.3 um | above 1 um | `M1_e`, `M1_e_w`, `M1_e_cr` |
| M1.f | 0.6 um | above 10 um | above 10 um | `M1_f`, `M1_f_w`, `M1_f_cr` |
| M2.e to M5.e | 0.24 um | above 0.39 um | above 1 um | `Mn_e`, `Mn_e_w`, `Mn_e_cr` |
| M2.f to M5.f | 0.6 um | above 10 um | above 10 um | `Mn_f`, `Mn_f_w`, `Mn_f_cr` |
| TM2.bR | 5 um | above 5 um | above 50 um | `TM2_bR`, `TM2_bR_w`, `TM2_bR_cr` |

The PCell library's `sg13g2_tech.json` holds the same values for every key but the three of TM2.bR, which only the deck's table holds. Layer numbers come from `sg13g2.lyp`, as for the layouts.

On the built cells the own measurements and the deck agree: neither finds a violation. On generated cases they disagree in two ways, and the deck is the weaker. The deck's LU.b flags an N+ area only when no part of it lies within 20 um of a tie, so an area whose far end is farther passes (cases `tie_outside` and `diagonal_outside` of `tests/cases/rules/latchup.toml`). The deck's wide-metal checks did not flag two wide lines closer than the rule, nor a notch of one wide shape (cases `m1e_two_wide_space_past_limit`, `m2f_two_wide_space_past_limit`, `tm2_two_wide_space_past_limit` and `m3e_notch_past_limit` of `tests/cases/rules/wide_metal.toml`). The own script fails all six. The comparison was run once, outside CI, with the deck's tables latchup, metal1, metaln and topmetal2.

The benches are xschem testbenches that netlist to plain ngspice decks, which `signoff` runs at each corner. `make study`, `make sizing` and `make loopcheck` run their decks in plain ngspice 45 with the kit's `.spiceinit` and the cornerMOShv, cornerRES and cornerCAP libraries, and `make extracted-cells` runs its benches through `signoff sim`. None of the four is part of `make test`. A deck also runs alone from `build/benches` with `PDK=ihp-sg13g2 ngspice -b DECK`, where `make` has copied the kit's `.spiceinit`.

## Datasheet

The track-and-hold's datasheet is `cace/track_hold.yaml`. It holds one parameter for every row of the locked table `signoff/track_hold.limits.toml`, under the row's name and with its limits and unit, and a stretch row's limits carry `fail: false`, so that CACE reports them without judging them. The condition `corner` runs the three corners of the locked table as whole corners (tt, slow and fast), and the offset row runs 40 mismatch samples at tt. The datasheet runs no mismatch samples at slow or fast: the offset row's 40 samples at fast are run on the extracted netlist with `signoff sim` and pass (reference manual, section Figures), and those at slow have not been run, which keeps the row `plan:track_hold:monte_carlo_extremes` on the pending list.

CACE runs the project's own xschem testbenches. `cace/make_templates.py` (`make templates`) writes each CACE template in `cace/templates` from its testbench in `xschem/`: the cell's symbol is the one that CACE copies as a primitive, the corner's model lines and supply parameters come from `cace/corners`, which the same script writes from the locked table, and each bench also writes its figures in base units (V, A, Hz, s) where it prints them, because CACE scales a limit by the prefix of its unit. A generated file says so in its first lines, and a unit test fails when a committed one differs from what the script writes. CACE writes the cell's netlist itself with xschem, started in `xschem/track_hold`, whose one-line `xschemrc` sources the project's `xschem/xschemrc`. The offset samples use the kit's mismatch sections with `.option seed` set to the sample number, and `cace/scripts/three_sigma.py` gives mean - 3 sigma and mean + 3 sigma, which the row's limits judge. The sfdr and wake rows take their figures from `cace/scripts/sfdr.py` and `cace/scripts/wake.py`, which call the library's held-sample measurements on the waveform files of each run, as the benches' post scripts do under `signoff`.

CACE does not run the following, and `signoff` judges each of them with the same benches in plain ngspice 45.

| item | why CACE does not run it |
|---|---|
| area row | the parameter is in the datasheet, but the datasheet's paths name no layout and pointing CACE at the built GDS has not been tried, so `make datasheet` leaves it out; `signoff` reports the block's area from its layout |
| extracted netlist | for the same reason `make datasheet` runs CACE on the schematic only; `signoff` runs every row on the block's extracted netlist |
| own rows clock_gap, main_cm_phase_margin, aux_cm_phase_margin, cm_ripple, cm_error, startup_residual, startup_cm_error, prediction_voc and prediction_attenuation | they are the project's rows, not the locked specification's, so the datasheet does not hold them; the cmloop and prediction benches are also commands that split nets of the cell's netlist or run two decks, and CACE's ngspice tool runs one templated deck a run; the offset template of CACE still prints cm_ripple_mv and cm_error_mv in its log, and CACE reads neither |

## Layout of the repository

| folder | holds |
|---|---|
| `src/ortho_track` | the library: kit layers and rules, PCell placement, routing, primitives, and the own checks and netlist tools |
| `layout` | the layout scripts and the table of every signed-off primitive size (`primitives.toml`); `layout/track_hold` holds the script and the table of each cell of the track-and-hold, and `layout/pictures.py` renders their pictures |
| `xschem` | testbenches; `xschem/primitives` holds the schematic and symbol of every listed size, written by `xschem/make_schematics.py` from the same table; `xschem/track_hold` holds the cells of the track-and-hold |
| `sizing` | the transconductor study and the sizing script of the track-and-hold, with their ngspice decks |
| `benches` | post scripts and commands of the benches (sfdr, wake, cmloop) and the loop comparison |
| `signoff` | the configurations, the copies of the locked limits and the pending list |
| `cace` | the CACE datasheet of the track-and-hold, its generated templates and corner files, its postprocessing scripts and the template generator |
| `tests` | pytest, with the project's own test inputs in `cases`, files from elsewhere in `fixtures` and the deliberate-bug scripts of the faults in `faults` |
| `doc` | reference manuals, the design review table and, in `doc/datasheet`, the datasheet that `make datasheet` writes |

GDS, waveforms and extraction output are build products under `build/` and are never committed.

## Open items

`signoff/pending` lists every row, cell and fault that is not built or not met yet, each with its reason. No release is cut while it holds a row.
