# oltherm

oltherm characterises the IHP SG13G2 low-voltage and thick-oxide devices and six sg13g2_stdcell sequential cells (three flip-flops, two latches and the clock gate) over supply and temperature with ngspice, finds the supply at which a device's current or a cell's clock-to-Q delay stops depending on temperature at the reference point (0.1 ns input slew, 10 fF), and writes Liberty that OpenSTA and Yosys read. It follows the method of "Reversed Temperature-Dependent Propagation Delay Characteristics in Nanometer CMOS Circuits" and is specified in the oltherm specification. Every number in a written model comes from our own ngspice runs.

## Set-up

On a fresh machine with the kit and the tools below, two commands set up and run everything:

```sh
make
make check
```

| command | what it does |
|---|---|
| `make` | creates `.venv` with `python3 -m venv`, installs the package with its test extras (`pip install -e '.[test]'`), then runs the main job `oltherm all`: the device stages, the extracted netlists, the cell supply of every built cell on both netlists (which rewrites the generated `signoff/found_supply.toml` and `reports/found_supply.json`), and every built cell at every fixed, found-supply and extracted corner, written to `build/lib/oltherm_CORNER.lib` |
| `make check` | the test command: `pytest -q -n N` (one pytest-xdist worker a core that the run may use), then into `build/ci`, so that it neither reads nor replaces what `make` built: `oltherm all --sample ci --constraint-corner tt_ztc_25C` (at the committed found supply), `oltherm check unseen device-supply found-supply mapping paths constraints`, `oltherm check convergence --corner tt_1p20V_25C --arcs reference`, `oltherm report`, `oltherm check direction` (which reads the report), `signoff run signoff/oltherm_ci.toml`, `signoff run signoff/oltherm_pex.toml`, `oltherm report --kit`, then prints `signoff/pending` and runs the pending guard (`oltherm pending`) |
| `make full` | the full library: `oltherm all --constraint-corner all` over every cell, the same own checks with the whole convergence list, report and direction check, then `signoff run signoff/oltherm_full.toml`, `signoff run signoff/oltherm_pex_full.toml`, `oltherm report --kit --signoff oltherm_full --signoff oltherm_pex_full` and the pending guard. The full run's Liberty stays under `build/lib/`, the CI sample's under `build/ci/lib/`, and `lib/` holds the CI sample's |
| `make release` | refuses while `signoff/pending` holds a row (`oltherm pending --release`), then runs `make check` and `make full` with `signoff run --release`, so that all four configurations are signed off for the release |

The package needs Python 3.11 or newer. Give another interpreter with `make PYTHON=...`. pip keeps its cache in `build/pip-cache` rather than under HOME.

The Makefile sets `PDK=ihp-sg13g2` and takes `PDK_ROOT` from the environment (default `/opt/pdk`). The kit code refuses any other kit, so set `PDK=ihp-sg13g2` yourself when you run `oltherm` outside make. `make check` logs the wall and CPU time of pytest, of each oltherm stage and of `signoff`, and must finish within 60 minutes on 2 cores. We hold it under 45 minutes on 2 cores of an idle machine (`taskset -c 0,1 bash .ci/run`), because a slower or loaded machine costs about 40 % more. At 0ef1027 `taskset -c 0,1 bash .ci/run` took 1664 s on a clean clone on an idle machine: pytest 136 s, the cell tables 849 s (3450 transients at 0.48 CPU s each), the constraint tables 218 s, the own checks and the report 167 s, and `signoff` 186 s with its extracted run. `oltherm all` names its cells and corners on its first line. It fails when any step fails, when an own check fails, when `signoff` ends in FAIL (exit 1) or ERROR (exit 2), or when the guard finds an accuracy check on the pending list. CI runs `bash .ci/run`, which installs the Debian packages it uses (python3, python3-venv, make, time) where they are missing, refuses a `/usr/bin/python3` older than 3.11, checks that ngspice, libngspice, Yosys, OpenSTA and `signoff` are there, runs `make check` with Debian's `/usr/bin/python3` and prints the total wall time.

## Sign-off

`signoff` is a tool that the project needs on PATH. It reads the Liberty files through OpenSTA and Yosys, compares them with the kit's tables and re-simulates delay and slew. We never write, wrap or copy its checks. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means that everything that failed stands on `signoff/pending`. That file also lists, one row each under keys `oltherm_plan:unbuilt:ITEM`, the parts of the specification not built yet. Their NAME is no configuration's, because `signoff` wants every row under a configuration's NAME to name one of its checks. No row may name an accuracy check (signoff's `arcs` and `reference`, a goal on a kit median, or our own gates for unseen points, the device supply, timed paths and the found supply). Each strict xfail of the test suite names its row, `oltherm_plan:xfail:NAME`, at the start of its reason. `oltherm pending` enforces both, and fails on a strict xfail without its row or a row without its xfail.

## Kit and tools

The kit is the IHP SG13G2 open PDK under `$PDK_ROOT/ihp-sg13g2`. We read these files of it and copy none into the repository:

| file | use |
|---|---|
| `libs.tech/ngspice/.spiceinit` | OSDI models (PSP 103) and the source path, written into each run folder with `set num_threads=1` |
| `libs.tech/ngspice/models/cornerMOSlv.lib`, section `mos_tt` | low-voltage device models (the cells and the thin-oxide devices) |
| `libs.tech/ngspice/models/cornerMOShv.lib`, section `mos_tt` | thick-oxide device models |
| `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` | cell netlists, without parasitics |
| `libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` | cell layouts, which `signoff extract` turns into the extracted netlists (capacitance only) |
| `libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` | header only: thresholds, slew derate, units and the 7 by 7 delay index |
| `libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` | cell areas |
| `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` | width, sheet resistance and capacitance of the metals, for the SPEF |

The kit has no release number in a file of its own. The typical Liberty that we read says revision 0.1.4.

| tool | source |
|---|---|
| ngspice 45 with libngspice | the machine image, loaded through ctypes |
| Python 3.11 or newer | Debian's `python3` package. The test suite has passed with Python 3.11.2, 3.11.7 and 3.13.5, and CI runs Debian 13's 3.13 |
| numpy, scipy, Jinja2, tqdm, matplotlib, pytest, pytest-xdist | PyPI, through `pip install -e '.[test]'` |
| Yosys 0.69 and OpenSTA 3.1 | the machine image, on PATH: `oltherm map` and `oltherm sta` run them, and `signoff` runs them too |

## Stages

| stage | command | writes under build/ | built |
|---|---|---|---|
| device sweeps | `oltherm devices` | `devices/id.csv`, `devices/linear.csv`, `devices/sweeps.json` | yes |
| threshold and mobility fits | `oltherm fits` | `devices/fits.json` | yes |
| device supply | `oltherm ztc --devices` | `devices/ztc.json` | yes |
| supply and temperature tables | `oltherm sweep` | `cells/CELL/vdd_temp.csv`, and with `--temp` `cells/CELL/vdd_temp_extra.csv` | yes |
| extracted netlists | `oltherm extract` | `extracted/CELL.spice` from `signoff extract`, checked against the kit's netlist, and `extracted/extract.json` | yes |
| cell supply | `oltherm ztc --cells` | `cells/ztc.json`; a run over every built cell also bisects on the extracted netlists and writes the committed `signoff/found_supply.toml` and `reports/found_supply.json` from the plain ones | yes |
| cell tables | `oltherm cells` | `cells/CELL/CORNER.json` | sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_lgcp_1, six fixed, two found-supply and two extracted corners |
| constraint tables | `oltherm constraints` | `cells/CELL/CORNER.constraints.json` | setup, hold, recovery, removal and minimum pulse width of sg13g2_dfrbp_1, sg13g2_dlhq_1 and sg13g2_lgcp_1, at the found-supply corners or those that `--constraint-corner` names; each search starts from the committed sample's value in `lib/` where the cell, corner, supply and arc match |
| Liberty | `oltherm liberty` | `lib/oltherm_CORNER.lib` | the same cells and corners |
| mapped design | `oltherm map` | `synth/CORNER.v`, with its Yosys script, log and chosen variant (`synth/CORNER.json`) | yes |
| SPEF | `oltherm spef` | `synth/CORNER.spef` | yes |
| OpenSTA | `oltherm sta` | `synth/CORNER.sdf`, the logs of both runs (`synth/CORNER.sta_spef.log`, `synth/CORNER.sta_sdf.log`) and the digest of the library they read (`synth/CORNER.sta.json`) | yes |
| own checks | `oltherm check` | `checks/*.json`, and `reports/paths.md` from the path check | `unseen`, `device-supply`, `found-supply`, `mapping`, `paths`, `constraints`, `convergence` and `direction` |
| reports | `oltherm report` | `reports/devices.md`, `reports/cells.md` and their PNG plots; `--publish` copies the Markdown to the committed `reports/` | yes |
| kit histograms | `oltherm report --kit` | `reports/kit.md` and `reports/kit/*.png`, from `signoff/NAME/` | yes |

`oltherm all` runs the built stages in order (devices, fits, ztc --devices, sweep, extract, ztc --cells, cells, constraints, liberty, map, spef, sta). The stages take `--build` (default `build`) and `--jobs`, the cell stages also `--sample ci`, `--cell`, `--corner` and `--quiet`, the Liberty stage also `--constraint-corner` (the corners whose constraint tables it writes; no other constraint file is read). `oltherm all` and `oltherm liberty` take constraint corners among the run's own corners: by default the found-supply corners among them, so that a run with `--corner tt_1p20V_25C` measures and writes no constraint table, and `all` names every plain one of them. Each stage logs `stage NAME: wall X s, cpu Y s` to stderr. `oltherm devices` also takes `--vgs-step` and `--reltol`, for the spread study of the method note. The device stages, their checks and the device report loop over the oxides of `oltherm/devices.toml`, an entry each (model file and section, device names, W, L, fingers, Id grid, unseen supplies, linear sweep range, bisection bracket and the threshold residual bound with its reason), so that another device needs an entry and no code. An entry missing a field is refused in one line. `oltherm ztc` takes `--devices`, `--cells` or both, and `--netlists plain` or `--netlists both` (the cells on their extracted netlists as well; the default in a run over every built cell). Without `--cell` or `--sample`, `oltherm ztc --cells` bisects every built cell, that is every cell with a sweep table in the build.

The found supply is shared by the whole library. A run of `oltherm ztc --cells` (or `oltherm all`) with no `--sample` or `--cell` bisects every built cell, takes the midpoint of the lowest and highest own supply, rounded to 10 mV, and rewrites `signoff/found_supply.toml` (the corners tt_ztc_25C and tt_ztc_125C, which `signoff/oltherm_ci.toml` and `signoff/oltherm_full.toml` include) and `reports/found_supply.json` (each cell's own supply). Commit both after such a run. A sample run characterises its cells at the committed supply and fails when a cell's own supply lies more than 2 mV from the committed one. The 1 % at the shared supply is held on the plain netlists, and sg13g2_lgcp_1 fails it there on its extracted netlist.

An arc that is measured under several side states (the clock level of a flip-flop's clear and preset, the scan enable of the scan flip-flop's clock arcs, the gate level of the low latch's clear) is written as one timing group a state, each with its `when` and `sdf_cond`, so that every table comes from one state and OpenSTA takes the slower delay and the larger transition of the states. The method note's "Side states" section gives the reason and the rules weighed against it.

`oltherm check` runs every own check, or those named (`unseen`, `device-supply`, `found-supply`, `mapping`, `paths`, `constraints`, `convergence`, `direction`), and fails on a miss. `convergence` runs a fixed list of each swept cell's table points at the bench's own step and error control and at a quarter of the step, and holds every delay and transition within 1 % or 1 ps. It takes each cell's slowest and fastest fixed corner by its sweep, or the corners that `--corner` names, and every arc, or with `--arcs reference` the reference arc alone, which is how the CI sample runs it. `unseen-devices` is the device half of `unseen` and runs only when named, as the command of the two device faults, which touch only the device stages. All but `mapping` hold their figures against fresh `ngspice -b` runs. The direction check reads `build/reports/cells.md`, so it runs after `oltherm report`.

The mapped design, its SPEF and the timed paths are described under "Paths and formats" in the method note. `oltherm map` maps `synth/oltherm_paths.v` with Yosys to each written library, picking the variant that the library's cells can hold, `oltherm spef` writes the wires of `synth/wires.toml`, and `oltherm sta` runs `sta/paths.tcl` from the SPEF and then from the SDF that it wrote. `oltherm check mapping` holds each netlist to its variant, and `oltherm check paths` compares OpenSTA's path-end arrivals with one transistor-level `ngspice -b` run a corner, within 10 %. It refuses a library whose name, `nom_voltage` or `nom_temperature` is not the corner's, and OpenSTA logs made from another version of the library. `oltherm report --kit` reads `signoff`'s reference CSV files of the configuration named by `--signoff` (default `oltherm_ci`) and draws the kit histograms.

`oltherm report` writes `build/reports/devices.md` and `build/reports/cells.md` with their plots. The cell report gives the delay change from 25 C to 125 C at 1.20 V, at each cell's found supply and at the lowest, highest and midpoint found supply, in the layout of the paper's Tables I to V, each change labelled normal or reversed, and the change and the slowest temperature at every supply of the sweep. `oltherm report --publish` copies the Markdown into `reports/`, which is committed after a change that moves its figures. `oltherm sweep --temp T` and `oltherm report --temp T` add a temperature off the grid (a report sweeps every swept cell there first). Outside -40 C to 125 C it is flagged as model extrapolation in every table and plot that holds it, and it never enters the interpolated grid.

`oltherm point CELL BENCH` measures one point and marks a temperature outside -40 C to 125 C as model extrapolation. `oltherm pending` is the pending guard, and `oltherm pending --release` also fails on any row. A bad value on the command line, and every cell, sample, corner, check and bench name that none has, is refused in one line with exit 2 before any stage runs. A failed job ends its stage in one line that names the deck, with exit 1, and so does a stage file that is missing, cut short or garbled, or made under other conditions than the corner's (each cell table and constraint file records the process, supply, temperature, netlist and rules' versions it was made under, and each sweep row its process, netlist and rules), and a file where a folder is needed. Every stage file is written through a temporary file and a rename. A point's cache key holds its deck, the kit files it reads, the header's thresholds and slew derate, and the version of the measurement's rules, and a constraint run's also the version of its judging rules, so that a change of any of them measures again. The constraint tables of sg13g2_dfrbpq_2, sg13g2_sdfbbp_1 and sg13g2_dllrq_1 and the fast and slow corners are not built yet, and each has its row in `signoff/pending`. The constraint tables are described under "Constraints" in the method note.

The CI sample (`--sample ci`) holds one cell of each Liberty state group: sg13g2_dfrbp_1 (`ff`), sg13g2_dlhq_1 (`latch`) and the clock gate sg13g2_lgcp_1 (`statetable`), at six corners: `tt_1p20V_25C` and `tt_1p50V_25C`, which the kit comparison needs, the cold `tt_1p20V_m40C`, the found-supply corners `tt_ztc_25C` and `tt_ztc_125C`, and the extracted corner `tt_1p20V_25C_pex`. The other three fixed corners (`tt_1p20V_125C`, `tt_1p50V_m40C` and `tt_1p50V_125C`) are built by `make full` only. `signoff/oltherm_ci.toml` and `signoff/oltherm_pex.toml` sign the sample off, and `signoff/oltherm_full.toml` and `signoff/oltherm_pex_full.toml` sign off all six cells at every corner after `make full`. `signoff` judges every corner of an included limits file, so the sample's limits and its three fixed corners come from their own locked file, `signoff/oltherm_ci.limits.toml`, and the full library's six from `signoff/oltherm.limits.toml`. Each configuration adds only what follows the build: the corners' Liberty paths, the cells, the rebuilt views, the goals and the faults.

The extracted corners `tt_1p20V_25C_pex` and `tt_1p50V_25C_pex` take each cell's netlist from `oltherm extract`, which runs `signoff extract` on the kit's layout into `build/extracted/CELL.spice`. It refuses, in one line naming the cell, a file that is missing or whose subcircuit name, port order or total gate width for a device model and gate net differs from the kit's plain netlist. A bench at an extracted corner includes that file in place of the kit's netlist, and the path check runs its direct deck on it. The method note's "Extracted netlists" section gives the measured effect.

## Layout

| path | contents |
|---|---|
| `oltherm/` | the package: kit access, libngspice session, worker pool and cache, benches, measurement, device sweeps and fits, bisection, tables and interpolation, the Liberty writer and reader (`oltherm/liberty/`), Yosys mapping, SPEF writer, OpenSTA runs, own checks (`oltherm/checks/`, a module a check), reports, pending guard. No module imports one that imports it back |
| `synth/` | the path design's RTL, its variants and the wires of its long nets |
| `sta/` | the OpenSTA script and SDC of the timed paths |
| `oltherm/decks/` | SPICE deck templates (Jinja2) |
| `tests/` | unit tests, with `cases/` (decks we wrote) and `faults/` (the planted faults' patches) |
| `signoff/` | `oltherm_ci.toml` (CI sample and planted faults), `oltherm_full.toml` (every cell and the same faults), `oltherm_pex.toml` and `oltherm_pex_full.toml` (the extracted corners), the locked `oltherm.limits.toml`, `oltherm_ci.limits.toml`, `oltherm_pex.limits.toml`, `oltherm_pex_full.limits.toml` and `oltherm_slow_fast.limits.toml` (the slow and fast corners, not built yet), the generated `found_supply.toml`, `pending` |
| `reports/` | `devices.md` and `cells.md`, generated by `oltherm report --publish`, `paths.md` and `kit.md` from `oltherm check paths` and `oltherm report --kit` of a full run, and `found_supply.json`, generated by a full `oltherm ztc --cells`, all committed |
| `doc/` | the specification (locked copy), the method note, the design review |
| `.ci/run` | the CI entry |
| `build/` | everything generated: run folders, cache, device sweeps and fits, cell tables, Liberty, check results, plots, signoff's reports (not committed) |
