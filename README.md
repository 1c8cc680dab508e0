# Jurna

Jurna sizes and lays out a rail-to-rail CMOS operational amplifier (`r2r_opamp`) on SKY130 from a written specification. It characterises the kit's transistors into gm/ID tables, sizes the amplifier with a noise budget traced to each device, draws the layout with its own generators and router, and hands the result to `signoff` for DRC, LVS, extraction and re-simulation.

The transistor tables and their width check are built (`doc/characterisation.md`, `doc/width_check.md`). The row generator (`doc/layout.md`) draws every transistor in ten groups from the sizes that the sizer writes into `build/sizing.json`: the input pairs `pair_n` and `pair_p`, the `tail`, the `switch_mirror`, the two halves of the summing stage `sum_top` and `sum_bottom`, `class_ab`, `output`, `bias` and `decap`. The Miller capacitors are drawn as one MIM array, the cell `miller` (`doc/miller.md`), and the core resistor as the cell `r1`, 13 straight segments in series. The floorplan places the groups, and the block's own router joins them on met1 to met4 into `build/gds/r2r_opamp.gds`, which `make layout` also extracts and merges into one instance a device. Each group and the block are cells of `signoff/r2r_opamp.toml`, signed off in DRC, LVS and extraction, and `signoff run` simulates every row of the block on its merged extraction with the benches of `benches/` (`doc/benches.md`). The sizer (`doc/sizer.md`) writes the netlist of the whole amplifier. The prediction check (`doc/prediction_check.md`) predicts the design of `build/sizing.json` again from the tables and compares its GBW, noise and each device's share of the noise with those simulations. The hand-over views are not built yet. Each open item stands as a row in `signoff/pending`.

## Set-up

```
make          # builds everything under build/
make test     # builds the tables, the width and length checks, the netlist, the layout and the floorplan, runs pytest, the layout check, signoff run and make report, then prints signoff/pending
```

`make test` is the project's test command. Its pytest step runs one pytest-xdist worker a core (`TEST_JOBS`, `nproc` by default), with the modules that share a fixture on one worker.

`.ci/run` does the same in a clean clone: it installs the Python packages into `.venv/` and runs `make test`, printing the time of each step.

## Tools needed

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the specification's benches, the planted faults and the lock |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| Python 3.11 with klayout, numpy, pandas, pyarrow, pytest, docutils | the tables, the generators, the layout check and the tests (installed by `.ci/run`) |
| the SKY130 kit under `$PDK_ROOT/sky130A` | layers, model bins and every simulation |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/r2r_opamp.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints last.

## Make targets

| Target | Does |
|---|---|
| `make tables` | one ngspice run per process corner, five at once, writing `build/tables/PROCESS.parquet`, the width check's wide devices in `build/tables/width/PROCESS.parquet`, `build/tables/passives.parquet` and `build/reports/characterisation.md`, then printing the size of each table and of `build/tables`. A corner's raw ngspice files are removed once its tables are written, and kept when it fails |
| `make widthcheck` | the W = 2 um tables against 10 um devices, report in `build/reports/width_check.md`. It fails when a miss is not listed in `signoff/pending` |
| `make lengthcheck` | the tt table's prediction lookup at one length inside every interval between tabled lengths against single-device simulations, report in `build/reports/length_check.md`. It fails when a miss is not listed in `signoff/pending` |
| `make netlist` | the sizer: `build/reports/sizing.md` always, and `build/netlist/r2r_opamp.spice` with `build/sizing.json` and the groups' schematics only when every predicted row is met (otherwise it stops and names the row). It then simulates cmsweep on the schematic at ff_hot and ff_cold through `signoff sim` and adds Miller cells, up to four, until the simulated phase margin is at least 60 deg at both, or stops and removes the netlist |
| `make bench-tables` | the table deck against one ngspice run per sweep, report in `build/reports/bench_tables.md` (a benchmark, not run by `make test`) |
| `make crosscheck` | every stored quantity of the tt table against a second simulation, report in `build/reports/crosscheck.md` |
| `make layout` | `make groups`, `make block` and `make extraction` in turn |
| `make groups` | writes `build/gds/CELL.gds` and the schematic `build/netlist/CELL.spice` of every generated group, with the sizes of `build/sizing.json`, and the layout check's matches in `build/gds/matches.json` |
| `make block` | places and routes the groups into `build/gds/r2r_opamp.gds`, with the routing report `build/reports/routing.md` |
| `make extraction` | Magic's RC extraction of the block through `signoff extract` (`build/extracted/r2r_opamp.spice`), the merged extraction that `signoff run` simulates (`build/extracted/r2r_opamp.merged.spice`), and the extracted capacitance of each net in the routing report |
| `make floorplan` | the groups' placement and the sizer's wiring estimate in `build/reports/placement.md`, and a picture of the routed block in `build/reports/r2r_opamp.png` |
| `make layout-check` | the project's layout check on every built group and on the routed block (centroids and gate areas of every match, the gate nets in a match's rows, end dummies, guard rings, and each group net's met2 corridor to its outline), report in `build/reports/layout_check.txt` |
| `make signoff` | `signoff run signoff/r2r_opamp.toml`, report in `build/signoff/r2r_opamp/report.json` |
| `make sizer` | the sizer again from the built tables, without remaking them (used by the planted faults) |
| `make report` | the noise_shares bench through `signoff sim` at tt, the prediction check on the last `signoff run` (`build/reports/prediction_check.md`), the step bench through `signoff sim` on the merged extraction at tt, ss_hot, ff_cold and ff_hot (`build/reports/step.md`), which fails when a peak current passes what the narrowest routed wire of its net carries, and `make margins` |
| `make currents` | the step bench on the merged extraction at the same corners, writing the peak currents that the router sizes the wires of OUT and the supplies from (`specs/r2r_opamp.currents.toml`, not run by `make test`) |
| `make magic-compare` | cmsweep at tt on Magic's own RC netlist of the block and on the merged extraction, the common mode in 0.75 V steps, into `build/reports/compare/compare.md` (about five minutes on one core, not run by `make test`) |
| `make margins` | the margins bench through `signoff sim` at the nine corners, then the saturation margin check, which fails when a device in the signal path keeps less than 50 mV (`build/reports/margins.md`) |
| `make check-prediction-tt` | the noise_shares bench on the schematic and the cmsweep and noise benches on the merged extraction through `signoff sim` at tt, then the prediction check on them alone (used by the planted faults of the prediction) |
| `make junction-study` | cmsweep at every corner on the netlist with and without its junction areas (AD, AS, PD, PS), into `build/reports/junction_study.md` (not run by `make test`) |
| `make mc` | the offset bench over 300 mismatch samples at tt and the cmsweep bench at 5 mV steps at every corner, into `build/reports/mc/` (not run by `make test`) |
| `make crossings` | every bench of a binding row at the corners of `signoff/crossings.toml`, with the passives against the transistors, into `build/reports/crossings/` (not run by `make test`) |

## Specification

The limits are locked in `signoff/r2r_opamp.limits.toml` and the study's own numbers in `specs/r2r_opamp.toml`. Both are copies of the locked files and are never edited here. `signoff run` compares them with the lock.

Every row is held at a supply of exactly 1.5 V, the one supply of the specification, and no supply tolerance is claimed. A run with the supply 10% low (1.35 V), which is not part of `make test`, failed the gain row at ss_cold and sf_cold and the gbw row at ss_cold.
