# oltherm

oltherm characterises the IHP SG13G2 low-voltage devices and a set of sg13g2_stdcell flip-flops and latches over supply and temperature with ngspice, finds the supply at which a device's current stops depending on temperature, and writes Liberty that OpenSTA and Yosys read. It follows the method of "Reversed Temperature-Dependent Propagation Delay Characteristics in Nanometer CMOS Circuits" and is specified in the oltherm specification. Every number in a written model comes from our own ngspice runs.

## Set-up

On a fresh machine with the kit and the tools below, two commands set up and run everything:

```sh
make
make check
```

| command | what it does |
|---|---|
| `make` | creates `.venv` with `python3.11 -m venv`, installs the package with its test extras (`pip install -e '.[test]'`), then runs the main job `oltherm all`: the device stages, and every built cell at every fixed corner, written to `build/lib/oltherm_CORNER.lib` |
| `make check` | the test command: `pytest -q`, `oltherm all --sample ci`, `oltherm check`, `oltherm report`, `signoff run signoff/oltherm.toml`, then prints `signoff/pending` and runs the pending guard (`oltherm pending`) |

Give another interpreter with `make PYTHON=...`. pip keeps its cache in `build/pip-cache` rather than under HOME.

The Makefile sets `PDK=ihp-sg13g2` and takes `PDK_ROOT` from the environment (default `/opt/pdk`). The kit code refuses any other kit, so set `PDK=ihp-sg13g2` yourself when you run `oltherm` outside make. `make check` logs the wall and CPU time of pytest, of each oltherm stage and of `signoff`, and must finish within 60 minutes on 2 cores. It fails when any step fails, when an own check fails, when `signoff` ends in FAIL (exit 1) or ERROR (exit 2), or when the guard finds an accuracy check on the pending list. CI runs `bash .ci/run`, which installs the Debian packages it uses (python3.11, python3.11-venv, make, time) where they are missing, checks that ngspice, libngspice and `signoff` are there, runs `make check` with Debian's `/usr/bin/python3.11` and prints the total wall time.

## Sign-off

`signoff` is a tool that the project needs on PATH. It reads the Liberty files through OpenSTA and Yosys, compares them with the kit's tables and re-simulates delay and slew. We never write, wrap or copy its checks. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` (exit 0) means that everything that failed stands on `signoff/pending`. That file also lists, one row each under keys `oltherm_plan:unbuilt:ITEM`, the parts of the specification not built yet. Their NAME is no configuration's, because `signoff` wants every row under a configuration's NAME to name one of its checks. No row may name an accuracy check (signoff's `arcs` and `reference`, a goal on a kit median, or our own gates for unseen points, the device supply, timed paths and the found supply). `oltherm pending` enforces this.

## Kit and tools

The kit is the IHP SG13G2 open PDK under `$PDK_ROOT/ihp-sg13g2`. We read these files of it and copy none into the repository:

| file | use |
|---|---|
| `libs.tech/ngspice/.spiceinit` | OSDI models (PSP 103) and the source path, written into each run folder with `set num_threads=1` |
| `libs.tech/ngspice/models/cornerMOSlv.lib`, section `mos_tt` | device models |
| `libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` | cell netlists, without parasitics |
| `libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` | header only: thresholds, slew derate, units and the 7 by 7 delay index |
| `libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` | cell areas |

The kit has no release number in a file of its own. The typical Liberty that we read says revision 0.1.4.

| tool | source |
|---|---|
| ngspice 45 with libngspice | the machine image, loaded through ctypes |
| Python 3.11 | Debian's `python3.11` package |
| numpy, scipy, Jinja2, tqdm, matplotlib, pytest | PyPI, through `pip install -e '.[test]'` |
| OpenSTA and Yosys | through `signoff` |

## Stages

| stage | command | writes under build/ | built |
|---|---|---|---|
| device sweeps | `oltherm devices` | `devices/id.csv`, `devices/linear.csv`, `devices/sweeps.json` | yes |
| threshold and mobility fits | `oltherm fits` | `devices/fits.json` | yes |
| device supply | `oltherm ztc --devices` | `devices/ztc.json` | yes |
| supply and temperature tables | `oltherm sweep` | `cells/CELL/vdd_temp.csv` | no |
| cell supply | `oltherm ztc --cells` | `cells/ztc.json` | no |
| cell tables | `oltherm cells` | `cells/CELL/CORNER.json` | sg13g2_dfrbp_1 and sg13g2_dlhq_1, six fixed corners |
| Liberty | `oltherm liberty` | `lib/oltherm_CORNER.lib` | the same cells and corners |
| own checks | `oltherm check` | `checks/*.json` | `unseen` and `device-supply` |
| reports | `oltherm report` | `reports/*.png`, and the committed `reports/devices.md` | the device report |

`oltherm all` runs the built stages in order (devices, fits, ztc --devices, cells, liberty). The stages take `--build` (default `build`) and `--jobs`, the cell stages also `--sample ci`, `--cell`, `--corner` and `--quiet`, and each logs `stage NAME: wall X s, cpu Y s` to stderr. `oltherm devices` also takes `--vgs-step` and `--reltol`, for the spread study of the method note. `oltherm check` runs every own check, or those named (`unseen`, `device-supply`), each against fresh `ngspice -b` runs, and fails on a miss. `oltherm report` rewrites the committed `reports/devices.md` from the device stages and checks, so commit it after a change that moves its figures. `oltherm point CELL BENCH` measures one point, and `oltherm pending` is the pending guard. The cell supply, the found-supply corners, the constraint arcs and the other four cells are not built yet, and each has its row in `signoff/pending`.

## Layout

| path | contents |
|---|---|
| `oltherm/` | the package: kit access, libngspice session, worker pool and cache, benches, measurement, device sweeps and fits, bisection, tables and interpolation, Liberty writer, own checks, report, pending guard |
| `oltherm/decks/` | SPICE deck templates (Jinja2) |
| `tests/` | unit tests, with `cases/` (decks we wrote) and `faults/` (the planted faults' patches) |
| `signoff/` | `oltherm.toml` (CI sample and planted faults), the locked `oltherm.limits.toml`, `pending` |
| `reports/` | `devices.md`, generated by `oltherm report` and committed |
| `doc/` | the specification (locked copy), the method note, the design review |
| `.ci/run` | the CI entry |
| `build/` | everything generated: run folders, cache, device sweeps and fits, cell tables, Liberty, check results, plots, signoff's reports (not committed) |
