# decalsize

decalsize is a standard-cell library for SKY130 (sky130A) of power-clocked CDCAL cells and footed
domino cells with keepers, together with the static cells and well taps that a block needs around them.
Its C++17 tool places and routes the transistors of each cell as an SMT problem in z3, on a template of
2.38 um rows, and writes Magic .mag and LEF views. Every cell is judged by
`signoff run signoff/decalsize.toml`, and only a run whose last line is SIGNOFF PASS is signed off.

This release holds dcs_tap_1, dcs_inv_1 and dcs_cdcal_buf_1, the last at the working start from which
the sizer begins (reports/start.md). Benches give the held levels, resolve delay and energy per
cycle of dcs_cdcal_buf_1 at tt and ss, the reads of a chain of four of them, and its sleep leakage in
parkings E, H and Z at tt. A routed block of every row cell, placed and routed by OpenROAD, passes
signoff's routed check and is simulated after extraction (doc/block.md). The chain and the block read
every checked cycle at tt and ss at 400 MHz with the buffer's present start, and both misread at tt at
1 GHz, rows that stand unmet in signoff/pending. `decalsize size` tunes
a cell's widths against its sleep leakage. No run on dcs_cdcal_buf_1 has written a tuned cell
(reports/size-dcs_cdcal_buf_1.md), and Liberty characterisation is not built yet. Both stand in signoff/pending with every other part of the
plan that is missing. doc/cells.md describes the template and the cells, and
doc/datasheets/dcs_cdcal_buf_1.md is the buffer's datasheet.

## 1. Set-up and use

Two commands do all the set-up on a fresh machine, run from the repository's root. They are listed
below.

| command | does |
|---|---|
| `bash .ci/run` | installs the packages, builds the tool, generates every cell's views under build/, runs the tests, judges the layout test cases with `make cases`, places, routes and extracts the block with `make block`, runs `signoff run signoff/decalsize.toml` on the default library and `make size-ci` side by side, and then compares the sizer's start row, the hold figures and the sleep figures of that run with second simulations and a hand calculation |
| `make test` | builds the tool, generates every cell's views under build/, and runs the unit tests |

`bash .ci/run` installs Debian packages with apt-get and so runs as root. It prints the time of each
stage, and it always ends by printing signoff/pending and the total time. It fails when any stage fails,
and when `signoff run` ends in SIGNOFF FAIL or SIGNOFF ERROR.

The Makefile has the targets below. Each may be run with `make -j`.

| target | does |
|---|---|
| `all` | creates build/venv from requirements.txt, builds the tool in build/cmake, and writes build/layout/CELL.mag and build/lef/CELL.lef for each cell |
| `test` | `all`, then the ctest cases, then the Python unit tests in tests/test_*.py. ctest cases labelled miss are listed misses (reports/layout.md section 7), which run and print their verdict without failing the target |
| `signoff` | `all`, then `signoff run signoff/decalsize.toml` |
| `cases` | `all`, then the views of the layout test cases under build/cases/ and `signoff run signoff/cases.toml --only drc,lvs` |
| `size` | `all`, then `decalsize size dcs_cdcal_buf_1 --most-fingers 3` with 40 evaluations under build/size |
| `size-ci` | `all`, then the same with 2 evaluations under build/size-ci |
| `block` | `all`, then block/flow.tcl in OpenROAD, the merged GDS by block/merge_gds.py in KLayout and the block's netlist by block/extract.tcl in Magic, all under build/block/, and the greatest load of a CDCAL output in the block by block/load.py |
| `picture` | redraws doc/block.png from the merged GDS |
| `datasheet-picture` | redraws doc/datasheets/dcs_cdcal_buf_1.png from the GDS that `signoff extract` writes of the generated view |
| `clean` | removes build/ |

The cells that `all` generates are dcs_tap_1, dcs_inv_1 and dcs_cdcal_buf_1. `signoff run` judges the
block that `make block` leaves under build/block/, and benches/block_function.sp simulates its netlist.

`decalsize layout CELL` places and routes a cell with the discrete z3 model of reports/layout.md
section 7, under one count for the whole call. Its options and exit status are listed below.

| option | meaning | default |
|---|---|---|
| `--cells DIR` | folder of CELL.cdl | cells |
| `--out DIR` | folder of layout/CELL.mag, lef/CELL.lef and lef/dcs_site.lef | build |
| `--count N` | z3 resource count of the whole call | 3,000,000,000 |
| `--step-rlimit N` | z3 resource count of each reduction step, within the count | 8,000,000 |
| `--first-sites N` | first width tried, when over the lower bound | the lower bound |
| `--extra-sites N` | widths tried past the lower bound | 12 |
| `--widest N` | widest width tried, in place of `--extra-sites` | none |
| `--seed N` | z3's random seed | 1 |

| exit status | meaning |
|---|---|
| 0 | drawn; the views are written |
| 1 | an error, an unknown answer or a spent count |
| 2 | a call the usage does not allow |
| 3 | refuted at every width up to the widest |

`decalsize size CELL` tunes the widths of the CDL's .GROUP lines against the cell's sleep leakage in
parking Z, by the coordinate pattern search of architecture.md section 5.1 (reports/size-dcs_cdcal_buf_1.md).
Each evaluation runs in a folder of its own under OUT/CELL/, where it writes the resized CDL, runs
`decalsize layout` with the start's width as the widest, `signoff extract` and
`signoff run --only drc,lvs,logic`. It then places, routes and extracts the block with the candidate by
the Makefile's block rules, and runs ngspice on benches/cdcal_hold.sp, benches/block_function.sp,
benches/cdcal_load.sp and benches/cdcal_chain.sp at tt and ss and on benches/sleep_leakage.sp at tt.
A non-stretch row with `at` gets a run of its own at each of its corners, with the parameters set,
in a folder such as bench/block_function/tt_freq_1e9. So block_function runs again at 1 GHz at tt, and
cdcal_chain at 1 GHz at tt and ss. Stretch rows with `at` get no run, to save evaluation time, so the
block's study is not run at 600 and 800 MHz, nor at 1 GHz at ss. Its options are listed below.

| option | meaning | default |
|---|---|---|
| `--cells DIR` | folder of CELL.cdl and CELL.v and of the other library cells | cells |
| `--views DIR` | folder of the other library cells' generated views | build |
| `--out DIR` | folder of the run folders, the CSV and result/CELL.cdl | build/size |
| `--csv FILE` | the CSV, a row an evaluation | OUT/size-CELL.csv |
| `--config FILE` | the signoff configuration whose corners, benches, rows and cells the run takes | signoff/decalsize.toml |
| `--evaluations N` | count of evaluations, the start included | 40 |
| `--workers N` | evaluations side by side | the cores that the process may use, less one, as nproc counts them |
| `--seed N` | z3's random seed for every layout | 1 |
| `--count N`, `--step-rlimit N` | z3 counts of every layout, as for `decalsize layout` | as there |
| `--most-fingers N` | most fingers of a device | 2 |
| `--bench NAME` | a bench to run, repeated | cdcal_hold, sleep_leakage, block_function, cdcal_load and cdcal_chain |
| `--objective KEY` | the figure to lower, BENCH.FIGURE@CORNER | sleep_leakage.buffer_leakage_z_w@tt |
| `--margin KEY` | a figure that the repair phase raises to 0, repeated, or none | block_function.stage_level_margin_v_400mhz at tt and at ss, when block_function runs |

`decalsize size` exits 0 when the search ends, with the count spent or no step left, 1 when an error
ends it, and 2 for a call the usage does not allow. `make size` runs the 40 evaluations of the report
and `make size-ci` the two of CI, under build/size and build/size-ci.

`python3 reports/layout_study.py --tool build/cmake/decalsize --out build/study --csv FILE --workers N`
runs `decalsize layout` on the library, the layout cases and the buffer at one and two fingers in every
group, one call a core, and writes the CSV of reports/layout.md section 7. With `--judge` it also judges
every layout drawn with `signoff run --only drc,lvs`, in a configuration of its own that it writes under
the --out folder. `--table-models DISCRETE GEOMETRIC` prints the table of section 7 from a CSV file of
this model and one of the geometric model that it replaced. CI does not run the study.

## 2. Tools

The project needs the tools below on PATH, and PDK_ROOT must name the folder that holds sky130A.

| tool | used for |
|---|---|
| signoff | judges everything under build/; only its last line SIGNOFF PASS is signed off |
| magic | extraction and DRC in signoff's checks |
| netgen | LVS in signoff's checks |
| ngspice | benches, characterisation and sleep leakage |
| klayout | DRC in signoff's checks; the block's GDS merge and picture through the klayout module of $PYTHON_EXE |
| openroad | the block's floorplan, placement and routing |
| cmake, g++ | the C++17 build |
| Boost | Boost.Polygon geometry, from Debian's libboost-dev |
| z3 | the layout model, from the z3-solver package pinned in requirements.txt |
| Python 3 with venv, make, patch | build/venv, the build, and the fault patches |

z3 comes from z3-solver 4.15.4.0 on PyPI, whose wheel ships z3++.h and libz3. CMake takes both from
build/venv and stops with a message when either is missing. Every package named here is served at the
version given, so no substitute is used.

## 3. Repository layout

The repository is laid out as below. Everything the tools generate goes under build/, which is never
committed.

| path | holds |
|---|---|
| CMakeLists.txt | C++17 build, z3 from the z3-solver package, Boost.Polygon |
| Makefile | build, cell views, tests and sign-off targets |
| requirements.txt | pinned Python packages |
| .ci/run | the CI job |
| src/tech | template and kit figures (layers, rules, devices) used by the generator |
| src/netlist | CDL and SPICE subcircuit reader and writer |
| src/layout | the discrete z3 model of one cell by part: literals, positions and grid (discrete.cpp), placement and gate contacts (placement.cpp), wires, branches and trunks (routing.cpp), pin access (pins.cpp), rule clauses and faults of the drawn layout (rules.cpp, with the rule table and geometry checks in clauses.cpp), geometry (draw.cpp) and the width search (search.cpp); netlist facts, lower bound and cell frame (facts.cpp), the access finder (access.cpp) and the tap cell |
| src/geom | Boost.Polygon shapes, Magic .mag and LEF writers |
| src/sim | ngspice decks with the kit's models by corner, batch runs and the reading of their figures |
| src/size | the sizer: the pattern search and its rules (search.cpp), one evaluation through layout, signoff and ngspice (flow.cpp), the configuration reader (config.cpp) and the CSV rows and tuned CDL (report.cpp) |
| src/main | the decalsize command line |
| cells | CDL schematics, written from the circuit and never from layout, and Verilog models |
| layout, lef | generated .mag and LEF, committed with the generator named in each header |
| benches | ngspice decks for the specification's rows and the studies |
| block | the block's Verilog netlist, OpenROAD Tcl, cell GDS, merge, extraction and picture scripts |
| signoff | decalsize.toml, its limits file, cases.toml for the layout test cases, and the pending list |
| tests | unit tests: ctest cases in test_layout.cpp and test_size.cpp, pin access and the discrete model's rule clauses among them, the hold hand calculation, the hold bench rerun check, the power-clock bar check, the sleep leakage rule, the parking E device current check, the block's function measure, the chain's stage reads, GDS merge and flow stops, the layout study's reading of its runs, with their Python cases |
| tests/cases | test inputs written by the project, among them the layout test cases dcs_case_*.cdl |
| tests/fixtures | test files taken from elsewhere |
| tests/faults | deliberate fault patches |
| doc | cells.md, block.md with its picture, datasheets with their layout pictures, and design_review.rst |
| reports | short figures, each naming the run that made it, layout_study.py, which writes the layout study's CSV files, and size_tables.py, which prints the sizing report's tables from run folders |
| build | generated tool, views, venv and signoff reports |

## 4. Open items

Every figure that is not met yet, and every cell, row and fault of the plan that is not built yet,
stands as a row of signoff/pending with its reason. `signoff run` still runs and prints those items, and
ends in SIGNOFF OPEN while everything that fails is on that list. doc/design_review.rst names the
pending row that keeps each open design-review finding open.
