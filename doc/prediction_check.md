# Prediction check

The sizer chooses every size from its own models of the loop gain and the input-referred noise, so its sizes are only as good as those models. The prediction check holds the models to the simulator. It reads the sizes and currents of the design as built from `build/sizing.json`, predicts its figures again from the corner tables with the sizer's own corner model, and compares them with the figures that `signoff` simulates on the amplifier, at every corner of `signoff/r2r_opamp.limits.toml`. It never reads the predictions that the sizer stored beside the design, so a fault in the prediction's table selection or noise lookup reaches the check even when the netlist stays the one that was built.

## What is predicted

`sizing.json` holds every device (model, nets, L and fingers), the bias units that each mirror carries, the diode stacks of the biases with their feeders, the resistor and every capacitor with its size and count. `jurna/check/repredict.py` builds the design from these entries and runs `jurna.sizer.run.predict_all` on it, the function that the sizer's own prediction calls, with the tables of `build/tables`. The tail, the bottom sinks and the class-AB stacks take their currents from the bias units in `sizing.json`, and the Miller and gate capacitances from the capacitors listed there. A missing or garbled entry, a missing table or a corner that the limits lack stops the check.

On a clean build the prediction equals the sizer's at every corner (`tests/test_repredict.py::test_the_prediction_again_equals_the_sizers_at_every_corner`).

## What is compared

Three figures are compared at each corner.

| Figure | values.csv row | Bar |
|---|---|---|
| lowest GBW over the common mode | `gbw` (MHz) | \|predicted / simulated - 1\| <= 15% |
| highest noise density at 1 kHz | `noise_1k` (nV/rtHz) | \|20 log10(predicted / simulated)\| <= 2 dB |
| highest noise density at 100 kHz | `noise_100k` (nV/rtHz) | \|20 log10(predicted / simulated)\| <= 2 dB |

Each device's share of the input noise is compared too, because a fault that moves one device's noise can leave the total inside 2 dB. The noise_shares bench (`doc/benches.md`) gives every element's input-referred share at tt, on the schematic, at its common mode of 0.75 V, and the model predicts the shares of the pairs, the summing mirror and the bottom sinks at the same common mode. The check splits the tail between the pairs there by solving where the switch's source node meets the P pair's.

- A device is compared where it carries at least 5% of the noise power, in the simulation or in the prediction, at 1 kHz or 100 kHz. The bar is the noise bar, 2 dB.
- A device that carries 5% in one list and is missing from the other fails.
- The simulated shares, added as powers, must give the bench's own total within 0.5 dB. Otherwise an element was lost between the bench and the check, and the check cannot run.
- The bench names an element by its instance path (`mp3`, `pair_n_a`). The check maps a pair cell's first device to MN1 or MP1 and its second to MN2 or MP2, as the netlist writer places them.

The bars are read from `[prediction]` of `specs/r2r_opamp.toml` (`gbw_max_error_pct`, `noise_max_error_db` and `noise_frequencies_hz`), which is a locked file. The 5% floor and the 0.5 dB sum are the check's own. An error of exactly the bar passes. Errors are compared at a resolution of 1e-6 % or dB, so that rounding cannot move a value across the bar.

The simulated figures are taken from `spec/values.csv`, which `signoff` writes beside its report. Its `netlist` column tells which netlist was simulated. While `r2r_opamp` has no layout it reads `schematic`, and the check says so on its first line ("Schematic figures: the block is not laid out yet."). Once the block is laid out the column reads `layout` and the check compares extracted figures. A set of values that mixes the two kinds is refused. The noise shares stay on the schematic in both cases, because the bench needs the schematic's device names.

## Running it

`make report` runs the noise_shares bench at tt and then the check on the last `signoff run`:

```
signoff sim signoff/r2r_opamp.toml noise_shares --corner tt --schematic
python -m jurna.check --sizing build/sizing.json --tables build/tables --limits signoff/r2r_opamp.limits.toml \
    --shares build/signoff/r2r_opamp.sim.noise_shares/spec/noise_shares/tt \
    --report build/signoff/r2r_opamp/report.json --pending signoff/pending
```

`--shares` names the bench's run folder, whose `run.log` holds the deck's own figures (cm_v and the totals) and whose `post.log` holds the shares. Every corner of the limits is required. The check reads `spec/values.csv` beside the report, and it also requires the report's verdict and its worst figures (`spec.gbw.schematic` and the like). The worst value of each row in `values.csv` must equal the report's figure, which shows that the two files come from one run.

The check also ties the simulation to the sizing. The sizer writes `build/netlist/r2r_opamp.spice` together with `sizing.json` and names its run on the title line, and `report.json` records the SHA-256 of every input that `signoff` read. The netlist's title line must name the run of `sizing.json`, and its hash must be the one in the report. A `make netlist` after `signoff run` therefore stops the check until signoff is run again. The netlist is given with `--netlist` (default `build/netlist/r2r_opamp.spice`), and the report's input paths are taken from the project's root, where the check must be started.

A planted fault runs only schematic simulations, because its copy has no sign-off run of its own. `make check-prediction-tt` runs the noise_shares, cmsweep and noise benches at tt with `signoff sim --schematic` and gives the values files directly:

```
python -m jurna.check --sizing build/sizing.json --tables build/tables --limits signoff/r2r_opamp.limits.toml \
    --shares build/signoff/r2r_opamp.sim.noise_shares/spec/noise_shares/tt \
    --values build/signoff/r2r_opamp.sim.cmsweep/spec/values.csv build/signoff/r2r_opamp.sim.noise/spec/values.csv \
    --corners tt --pending signoff/pending
```

Rows at other corners in those files are read for their form and then left out. `signoff sim` writes no report, so in this form nothing ties the simulated netlist to the sizing run, and the check says so in its output.

The check prints the files that it read, the bars, and one line for each corner and figure and for each compared share, with the predicted and simulated values, the ratio or the difference in dB, and the result. The worst corner of each figure and the worst share follow. With `--out FILE` the same is written as a markdown report.

## Exit status

| Exit | Meaning |
|---|---|
| 0 | every figure and share agrees, or misses and is listed |
| 1 | a miss that is not listed, a device in one list only, a listed row that is now met, a listed row that names no figure of the check, or schematic figures without `check:prediction_extracted` in the pending list |
| 2 | the check cannot run, and a one-line reason is printed |

The check cannot run, and exits 2, when:

- the sizing file, the netlist, the report, a values file, the bench's run.log or post.log, a table, the pending list or the specification is missing
- `sizing.json` names no run, or its design lacks an entry or holds one that is garbled
- the netlist was written by another sizing run, or the report does not name it among its inputs or names it with another hash
- `report.json` is not valid JSON, lacks its verdict or figures, or disagrees with `values.csv`
- a required corner has no simulated value for any of the three figures, or is no corner of the limits
- a figure is not a finite positive number, carries the wrong unit, or stands at a place that is no corner
- a row is given twice at one corner with different values (identical repeats are read once)
- the bench's run.log lacks cm_v or a total, post.log holds a line that is not a share, a share twice or a value that is not a finite number, or the shares do not add up to the total within 0.5 dB
- the design cannot be predicted (a lookup off the tables, a bias core without a solution)

## Listed misses

A miss that we accept for now is listed in `signoff/pending` as `study:FIGURE_prediction_CORNER`, with FIGURE one of `gbw`, `noise_1k` or `noise_100k` (for example `study:gbw_prediction_ss_cold`), or `share_1k_DEVICE` or `share_100k_DEVICE` at tt (for example `study:share_1k_MP3_prediction_tt`). A listed miss is printed as such and does not fail the check. A listed row whose figure now agrees is printed as met, and the check fails until the row is removed. A listed row of a corner that the second form did not simulate is printed as not compared, and is neither a miss nor met.

`check:prediction_extracted` stood in the pending list while the block was not laid out, so the list showed that the bars were not yet held against extraction. The check fails on schematic figures without that row, and on extracted figures with it. The row left the list once the block was routed: in `make check-prediction` after `signoff run` at commit 17fca11 the worst GBW error on the merged extraction is +10.3% at ss_cold and the worst noise errors are -1.04 dB at 1 kHz and -1.24 dB at 100 kHz, both at sf_cold. `make check-prediction-tt`, which the planted faults of the prediction run, now simulates the merged extraction too.

## Planted faults

Both of the prediction's faults change only the prediction of the design as built. Their entries in `signoff/r2r_opamp.toml` have no build step, so the netlist and `sizing.json` stay the ones that were built and passed, and their command is `make check-prediction-tt`.

| Fault | Patch | What turns |
|---|---|---|
| tables_swapped | `jurna.sizer.devices.table_device` gives the NMOS device of each kind for a PMOS one | GBW +50.8%, noise +7.88 dB at 1 kHz and +3.37 dB at 100 kHz, and 8 of 12 compared shares (worst MN1 at 100 kHz, -15.83 dB) |
| fco_width_for_length | the operating point looks fco up at L = 2 um, the finger width, at the same gm/ID | the totals stay within 0.23 dB, but MP3 and MP4 at 1 kHz read -7.43 dB and MN3 and MN4 +4.53 dB |

The pairs are drawn at L = 2 um, so their fco does not move under the second fault. MP3 and MP4 (L = 1 um) lose flicker noise and MN3 and MN4 (L = 4 um) gain it, and the total at 1 kHz lands on the simulated 93.21 nV/rtHz. Only the shares show the fault. These figures come from the fault copies of the `signoff run` in a clean-clone CI run of commit 3d71b14.

## Results

`make report` in the same CI run passed at every corner on schematic figures. GBW was within -4.8% (fs_hot) to +11.0% (ss_cold), noise at 1 kHz within 1.05 dB and at 100 kHz within 1.24 dB (both sf_cold). Ten shares were compared at tt, and the largest error was -0.34 dB (MN4 at 100 kHz).

| Corner | GBW predicted (MHz) | GBW simulated (MHz) | GBW ratio | Noise at 1 kHz | Noise at 100 kHz |
|---|---|---|---|---|---|
| tt | 3.919 | 3.684 | 1.064 | -0.43 dB | -0.28 dB |
| ss_hot | 3.059 | 2.981 | 1.026 | -0.21 dB | -0.22 dB |
| ss_cold | 3.161 | 2.848 | 1.110 | -0.96 dB | -1.19 dB |
| ff_hot | 4.988 | 5.052 | 0.987 | +0.15 dB | +0.23 dB |
| ff_cold | 5.451 | 4.985 | 1.093 | -0.62 dB | -0.72 dB |
| sf_hot | 3.879 | 3.767 | 1.030 | -0.29 dB | -0.28 dB |
| sf_cold | 3.997 | 3.610 | 1.107 | -1.05 dB | -1.24 dB |
| fs_hot | 3.578 | 3.757 | 0.952 | +0.43 dB | +0.86 dB |
| fs_cold | 4.145 | 3.780 | 1.097 | -0.51 dB | -0.65 dB |

| Device | Share at 1 kHz, predicted / simulated (nV/rtHz) | Share at 100 kHz, predicted / simulated (nV/rtHz) |
|---|---|---|
| MP3, MP4 | 38.16 / 39.37 | 9.80 / 10.10 |
| MN3, MN4 | 30.75 / 31.21 and 31.24 | 16.86 / 17.50 and 17.52 |
| MN1, MN2 | under 5% | 7.95 / 8.23 |

The cold corners read GBW highest, up to +11.0% at ss_cold, because their lowest simulated GBW lies near 0.5 V of common mode, between the model's points.

The first reading, on the sizing run `make netlist at commit c6a9dd7a7e20, 2026-12-25 02:33 UTC` and the `signoff run` that followed it, missed GBW at tt (+16.8%) and at the four cold corners, worst at ff_cold (+23.6%). Its loop model left out the mirror side of the summing stage (`doc/sizer.md`). Those files are kept in `tests/cases/prediction/`, with the noise_shares run of the later netlist beside them, and `tests/test_prediction_check.py` holds the check to them. That sizing predates the stored design, so those tests stand in for the prediction with the case's own figures and take the simulated shares as predicted.
