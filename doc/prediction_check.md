# Prediction check

The sizer chooses every size from its own models of the loop gain and the input-referred noise, so its sizes are only as good as those models. The prediction check holds the sizer to the simulator. It compares the predictions that `make netlist` writes into `build/sizing.json` with the figures that `signoff` simulates on the amplifier, at every corner of `signoff/r2r_opamp.limits.toml`.

## What is compared

Three figures are compared at each corner.

| Figure | sizing.json key | values.csv row | Bar |
|---|---|---|---|
| lowest GBW over the common mode | `gbw_mhz` | `gbw` (MHz) | \|predicted / simulated - 1\| <= 15% |
| highest noise density at 1 kHz | `noise_1k_nv` | `noise_1k` (nV/rtHz) | \|20 log10(predicted / simulated)\| <= 2 dB |
| highest noise density at 100 kHz | `noise_100k_nv` | `noise_100k` (nV/rtHz) | \|20 log10(predicted / simulated)\| <= 2 dB |

The bars are read from `[prediction]` of `specs/r2r_opamp.toml` (`gbw_max_error_pct`, `noise_max_error_db` and `noise_frequencies_hz`), which is a locked file. An error of exactly the bar passes. Errors are compared at a resolution of 1e-6 % or dB, so that rounding cannot move a value across the bar.

The simulated figures are taken from `spec/values.csv`, which `signoff` writes beside its report. Its `netlist` column tells which netlist was simulated. While `r2r_opamp` has no layout it reads `schematic`, and the check says so on its first line ("Schematic figures: the block is not laid out yet."). Once the block is laid out the column reads `layout` and the check compares extracted figures. A set of values that mixes the two kinds is refused.

## Running it

After `make netlist` and `signoff run signoff/r2r_opamp.toml`, the whole run is checked with:

```
python -m jurna.check --sizing build/sizing.json --report build/signoff/r2r_opamp/report.json --pending signoff/pending
```

Every corner that `sizing.json` predicts is required. The check reads `spec/values.csv` beside the report, and it also requires the report's verdict and its worst figures (`spec.gbw.schematic` and the like). The worst value of each row in `values.csv` must equal the report's figure, which shows that the two files come from one run.

The check also ties the simulation to the predictions. The sizer writes `build/netlist/r2r_opamp.spice` together with `sizing.json` and names its run on the title line, and `report.json` records the SHA-256 of every input that `signoff` read. The netlist's title line must name the run of `sizing.json`, and its hash must be the one in the report. A `make netlist` after `signoff run` therefore stops the check until signoff is run again, because the report would otherwise describe another netlist than the one whose predictions are read. A new title line alone is enough to stop it. The netlist is given with `--netlist` (default `build/netlist/r2r_opamp.spice`), and the report's input paths are taken from the project's root, where the check must be started.

A planted fault runs only a schematic simulation, such as `signoff sim signoff/r2r_opamp.toml cmsweep --corner tt --schematic`, which writes no report. For this case the values files are given directly, with the corners to compare:

```
python -m jurna.check --sizing build/sizing.json \
    --values build/signoff/r2r_opamp.sim.cmsweep/spec/values.csv build/signoff/r2r_opamp.sim.noise/spec/values.csv \
    --corners tt --pending signoff/pending
```

Rows at other corners in those files are read for their form and then left out. `signoff sim` writes no report, so in this form nothing ties the simulated netlist to the sizing run, and the check says so in its output. The planted fault must run the simulation after the sizer.

The check prints the files that it read (with the sizing run named in `sizing.json` and the report's verdict), the bars, and one line for each corner and figure with the predicted and simulated values, the ratio or the difference in dB, and the result. The worst corner of each figure follows. With `--out FILE` the same is written as a markdown report.

## Exit status

| Exit | Meaning |
|---|---|
| 0 | every figure agrees at every required corner, or misses and is listed |
| 1 | a miss that is not listed, a listed row that is now met, or a listed row that names no figure and corner of the check |
| 2 | the check cannot run, and a one-line reason is printed |

The check cannot run, and exits 2, when:

- the sizing file, the netlist, the report, a values file, the pending list or the specification is missing
- the netlist was written by another sizing run, or the report does not name it among its inputs or names it with another hash
- `report.json` is not valid JSON, lacks its verdict or figures, or disagrees with `values.csv`
- `sizing.json` names no run, or lacks a prediction at a required corner
- a required corner has no simulated value for any of the three figures
- a figure is not a finite positive number, carries the wrong unit, or stands at a place that is no corner of the sizing
- a row is given twice at one corner with different values (identical repeats are read once)

## Listed misses

A miss that we accept for now is listed in `signoff/pending` as `study:FIGURE_prediction_CORNER`, with FIGURE one of `gbw`, `noise_1k` or `noise_100k` (for example `study:gbw_prediction_ss_cold`). A listed miss is printed as such and does not fail the check. A listed row whose figure now agrees is printed as met, and the check fails until the row is removed. This follows the width check's handling of its own rows. A listed row of a corner that the second form did not simulate is printed as not compared, and is neither a miss nor met.

## Results

`make report` in the CI run of commit be6aa10, in a clean clone, checked the predictions of that run's `make netlist` against its `signoff run` (signoff 1.6c, verdict OPEN). All figures are schematic figures, and the check passes at every corner.

| Corner | GBW predicted (MHz) | GBW simulated (MHz) | GBW ratio | Noise at 1 kHz | Noise at 100 kHz |
|---|---|---|---|---|---|
| tt | 3.919 | 3.701 | 1.059 | -0.43 dB | -0.28 dB |
| ss_hot | 3.059 | 2.991 | 1.023 | -0.21 dB | -0.22 dB |
| ss_cold | 3.161 | 2.855 | 1.107 | -0.96 dB | -1.19 dB |
| ff_hot | 4.988 | 5.103 | 0.978 | +0.15 dB | +0.23 dB |
| ff_cold | 5.451 | 5.015 | 1.087 | -0.62 dB | -0.72 dB |
| sf_hot | 3.879 | 3.785 | 1.025 | -0.29 dB | -0.28 dB |
| sf_cold | 3.997 | 3.623 | 1.103 | -1.05 dB | -1.24 dB |
| fs_hot | 3.578 | 3.779 | 0.947 | +0.43 dB | +0.86 dB |
| fs_cold | 4.145 | 3.797 | 1.092 | -0.51 dB | -0.65 dB |

The cold corners read GBW highest, up to +10.7% at ss_cold, because their lowest simulated GBW lies near 0.5 V of common mode, between the model's points.

The first reading, on the sizing run `make netlist at commit c6a9dd7a7e20, 2026-12-25 02:33 UTC` and the `signoff run` that followed it, missed GBW at tt (+16.8%) and at the four cold corners, worst at ff_cold (+23.6%). Its loop model left out the mirror side of the summing stage (`doc/sizer.md`). Those files are kept in `tests/cases/prediction/`, and `tests/test_prediction_check.py` holds the check to them, with the misses listed or not as each case needs.
