# Characterisation

The sizer works from gm/ID tables of the kit's transistors, taken once per process corner by `make tables`. Each table holds the DC operating point, the small-signal values and the drain noise of every device, length and bias of the grid below, at W = 2 um with one finger. The tables are written to `build/tables/PROCESS.parquet`, with a header that records the kit path, the hash of the model files, the ngspice version, the grid, the passive rows and the run that made the file.

## Grid

| Device | Lengths (um) |
|---|---|
| nfet_01v8_lvt | 0.15, 0.25, 0.35, 0.5, 1, 2, 4, 8 |
| pfet_01v8_lvt | 0.35, 0.5, 1, 2, 4, 8 |
| nfet_01v8 | 0.15, 0.25, 0.35, 0.5, 1, 2, 4, 8 |
| pfet_01v8 | 0.15, 0.25, 0.35, 0.5, 1, 2, 4, 8 |
| nfet_03v3_nvt | 0.5, 0.6, 0.8 |

- VSB from 0 to 1.2 V in 0.2 V steps.
- VDS of 0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9 and 1.2 V.
- VGS from -0.4 V (-0.6 V for nfet_03v3_nvt) to 1.5 V in 10 mV steps for the DC values, and every 25 mV for noise.
- -40, 27 and 125 C, run in the same process.

PMOS rows hold magnitudes, so VGS means VSG, ID means |ID| and so on. The letter's bias point (VDS = 0.6 V, VSB = 0.2 V) is on the grid.

## How a corner is run

One batch ngspice process runs each of tt, ss, ff, sf and fs, with one thread and its own folder under `build/tables/runs/`. The five run at once and share the cores. Each process reads the kit's section of `libs.tech/combined/sky130.lib.spice` once, with the passive corner that sign-off pairs with it swapped in (high resistors and capacitors at ss, low at ff). Once a corner's table and width table are written and checked, the runner removes the raw files of its run (about 670 MB a corner) and keeps deck.sp, width.sp, .spiceinit, run.log and seconds (about 3.7 MB). A corner that fails keeps its whole folder, raw files included. `make tables` prints the size of each table and of `build/tables` at its end.

The circuit holds one instance for every device, length and VSB, all driven from one gate source. PMOS gates follow it through a VCVS of gain -1. Each group of one device and length has its own drain rail, and VDS is stepped on the rails by the control script. We first drew one instance for each VDS as well, so that a single sweep covered the grid, but with 1848 instances the circuit outgrows the processor's cache and a point cost about twice as much CPU time. With the VDS passes the tt corner took 103 s alone on one core. In the clean-clone CI run at commit 1051617, with the five sharing two cores and the width check's second circuit included, each corner took 110 to 122 ngspice CPU seconds and `make tables` 357 s in all.

At each temperature and VDS the script runs one DC sweep of VGS, saving the operating-point values of every instance, and then a `.noise` at every 25 mV of VGS. Every drain rail returns through one 0 V source, and a CCVS of unit gain makes its current the noise output, so each instance's drain noise reaches the output with unit gain. ngspice's per-device contributions give the thermal part (`.id`) and the flicker part (`.1overf`) of each instance at 1 kHz and 10 kHz.

After the table's passes the same process loads a second, small circuit with the 10 um devices of the width check (`doc/width_check.md`) and runs it once, at 27 C and VDS = 0.6 V. Its rows go to `build/tables/width/PROCESS.parquet`.

Note that ngspice returns the large blocks of each noise analysis to the kernel unless glibc's trim threshold is raised. The runner raises it, because the page clearing otherwise triples the time of the noise runs.

## Stored values

| Column | Meaning |
|---|---|
| id, gm, gds, gmb | as the model reports them |
| cgg | intrinsic cgg plus the gate overlaps cgso, cgdo and cgbo |
| cgd | gate-drain capacitance, overlap included |
| cdg | drain charge against gate voltage, overlap included |
| cdd | drain capacitance with the overlap and the drain junction |
| vth, vdsat | as the model reports them |
| gm_id, gm_gds, id_w | derived |
| ft | unity current gain with the drain shorted, gm / (2 pi sqrt(cgg^2 - cdg^2)) |
| sid | thermal drain noise (A^2/Hz) |
| sfl_1k | flicker drain noise at 1 kHz (A^2/Hz) |
| gamma | sid / (4 k T gm) at the analysis temperature |
| ef, fco | the flicker noise fitted as K / f^ef through 1 kHz and 10 kHz, and the frequency where it equals sid |

The noise values are interpolated from the 25 mV points onto the 10 mV rows on a log scale. The drain and source of a finger are drawn as in a row of shared strips (half a 0.32 um strip each, with pd and ps including the gate edge because the models use permod = 1).

The usual gm / (2 pi cgg) reads 6% low for nfet_01v8_lvt and 7.6% low for nfet_03v3_nvt against an `.ac` current-gain run, because the drain's own capacitive current through cdg lifts the crossing. The table therefore stores the crossing itself.

## Lookups

`jurna.characterise.lookup.CornerTable` answers two questions on one corner table.

- `design(device, l_um, vds, vsb, temp, gm_id)` takes gm/ID on the strong-inversion side of the peak, for sizing.
- `predict(device, l_um, vds, vsb, temp, id_w)` takes the current density, because a device keeps its W over corners while its current follows the bias. gm/ID is then a result.

Both interpolate linearly in VGS along each curve, linearly in VDS and VSB, and linearly in log L between grid lengths. The temperature must be a tabled one. A query outside the grid raises an error that names the axis and its range, and nothing is clamped. Each curve starts where the current density first stays above 1 pA/um, because below that the models return currents down to 1e-33 A whose gm/ID is numerical noise.

The passive tables are gathered into `build/tables/passives.parquet`. res_high_po is simulated at widths of 0.69, 1.41 and 2.85 um and lengths of 5, 20 and 80 um at each resistor corner and temperature, and the two longest lengths give its sheet and head resistance. cap_mim_m3_1 is simulated as squares of 5, 10 and 20 um at each capacitor corner, which give its density and the growth of its edges.

## Benchmark

`make bench-tables` builds a reduced grid (nfet_01v8_lvt and pfet_01v8_lvt, L of 0.5 and 2 um, VSB of 0 and 0.2 V, every VDS, 27 C) with our corner deck and with one ngspice process per (device, L, VSB) sweep, as the common gm/ID generators do, and checks that both give the same points. In its run at commit acf5292 on one core, the corner deck made 14365 points per CPU-second and the per-sweep decks loading the library with `.lib` made 406, a ratio of 35. Most of that is the `.lib` call, which reads the model files once for every section of the library. Per-sweep decks that load the same section cards as ours made 4196 points per CPU-second, a ratio of 3.4. The figures move by about 20% from run to run.

## Checks

`make crosscheck` (and `tests/test_crosscheck.py`) simulates one nfet_01v8_lvt, one pfet_01v8_lvt and one nfet_03v3_nvt point of the tt table again as single devices. gm and gds are compared with central differences of ID over 1 mV, cgg and fT with an `.ac` run, gamma and fco with the thermal floor and the crossing of a dense `.noise` spectrum, and the 1 kHz input-referred noise with the letter's form 4kT gamma / gm (1 + (fco / f)^ef). Every stored quantity must agree within 2%, and the noise within 0.5 dB. The tests also show that a doubled column, a PMOS row against an NMOS deck and a PMOS deck with NMOS signs each fail.

## Results

The figures below are from the run of `make tables` at commit 6edb1ab in a clean clone on two cores, whose report is `build/reports/characterisation.md`.

gamma at the longest length, 27 C, at the letter's bias point, against the long-channel 2/3:

| Device | L (um) | gamma at 10 S/A | gamma at 20 S/A |
|---|---|---|---|
| nfet_01v8_lvt | 8 | 1.82 | 1.55 |
| pfet_01v8_lvt | 8 | 0.83 | 0.47 |
| nfet_01v8 | 8 | 2.11 | 1.74 |
| pfet_01v8 | 8 | 0.91 | 0.46 |
| nfet_03v3_nvt | 0.8 | 1.53 | 1.27 |

The NMOS devices of the kit run two to three times the long-channel value. The models use tnoimod = 1, and the cross-check shows that the whole simulated drain noise, not one contribution of it, carries this gamma. In deep weak inversion this thermal noise falls faster than the current, so gamma drops far below n/2 there. The first estimate of pair noise in `doc/input_pairs.md` used gamma = 0.7, and the sizer takes gamma from the tables instead.

The gm/ID peak of pfet_01v8_lvt at 125 C lies between 18.5 and 21.2 S/A over the lengths and corners, so a design lookup at 20 S/A raises at short lengths. The pairs' inversion level must be chosen at 125 C.

The flicker exponent ef is 1.2 for nfet_01v8_lvt, 0.88 for pfet_01v8_lvt, 0.84 for nfet_01v8 and 1.0 for pfet_01v8 and nfet_03v3_nvt, at every corner.

## Known limits of the grid

- nfet_03v3_nvt at L = 0.5 um and 125 C is still in moderate inversion at VGS = -0.6 V, where the grid ends, and peaks at 18.1 to 20.1 S/A there. It stands as study:native_hot_range.
- pfet_01v8_lvt at fs, L = 0.35 um and 125 C still rises 1.6% in gm/ID over the lowest 40 mV of the grid. It stands as study:pfet_lvt_hot_plateau.
- pfet_01v8 at L = 0.15 um has a second hump of gm/ID in strong inversion, so a design lookup at 15 S/A finds three VGS values and raises. Smaller kinks of the same kind lie near 16 to 17.5 S/A at several other lengths. The width check counts these points as failing (study:width_5x2um_pfet_01v8).

## Lengths between tabled values

The lookups interpolate linearly in log L, but the kit's models are binned in L. At W = 2 um the bins of nfet_01v8_lvt, nfet_01v8 and pfet_01v8 start at 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um, those of pfet_01v8_lvt at 0.35, 0.5, 1, 1.5, 2, 4 and 8 um, and those of nfet_03v3_nvt at 0.5 and 0.6 um. Every tabled length lies on the lower edge of a bin except 0.35 um for the three devices whose bins start at 0.15 um and 0.8 um for nfet_03v3_nvt, so a lookup between two of them mostly blends the parameters of two bins. The bin from 0.18 to 0.25 um holds no tabled length at all.

`make lengthcheck` measures the error. It simulates every device of the tt table as a single 2 um finger at one length inside each interval (the geometric mean of its ends, on the 5 nm grid) and at every tabled length, at 27 C, VDS = 0.6 V and VSB = 0.2 V. One ngspice process runs the characterisation's DC sweep and a `.noise` at every 10 mV of VGS. At each gm/ID from 5 to 20 S/A in 0.25 S/A steps on the simulated curve, the prediction lookup is made at the simulated ID/W. gm/ID, gm/gds, S_id/gm and the ratio of flicker to thermal drain noise at 1 kHz must each agree within 5%. A device that misses must be listed in `signoff/pending` as `study:length_DEVICE`, and a listed row that no longer misses fails the check as well. The report is `build/reports/length_check.md`.

The figures below are from `make lengthcheck` in a clean-clone CI run of commit 3d71b14, on the tables built in that run.

| Device | Safe to design at (um) | Misses at (um) | Worst error |
|---|---|---|---|
| nfet_01v8_lvt | every tabled length, 0.295, 0.42 | 0.195, 0.705, 1.415, 2.83, 5.655 | S_id/gm +19.9% at L = 2.83 um, 5 S/A |
| pfet_01v8_lvt | every tabled length | 0.42, 0.705, 1.415, 2.83, 5.655 | flicker/thermal +27.1% at L = 1.415 um, 10.25 S/A |
| nfet_01v8 | every tabled length, 0.295, 0.42 | 0.195, 0.705, 1.415, 2.83, 5.655 | gm/gds +39.5% at L = 0.195 um, 20 S/A |
| pfet_01v8 | every tabled length, 0.295 | 0.195, 0.42, 0.705, 1.415, 2.83, 5.655 | gm/gds +24.9% at L = 0.705 um, 17.5 S/A |
| nfet_03v3_nvt | every tabled length | 0.55, 0.695 | flicker/thermal +17.8% at L = 0.55 um, 10.25 S/A |

At the tabled lengths the simulated devices give the table's DC values again to 1e-11%, and S_id/gm and the noise ratio agree within 1.2%, which is what the table's 25 mV noise grid leaves. Between tabled lengths the lookup holds only at 0.295 and 0.42 um for nfet_01v8_lvt and nfet_01v8, and at 0.295 um for pfet_01v8. Both lie in the bin from 0.25 to 0.5 um, which holds the tabled 0.25 and 0.35 um as well. Every length that misses lies in a bin that holds at most one end of its interval, except 0.695 um for nfet_03v3_nvt, which misses by 9.98% in the flicker ratio although 0.6 and 0.8 um share its bin. A shared bin alone does not make a length safe. The misses are largest in gm/gds and in the flicker ratio. At L = 2.83 and 5.655 um one point of pfet_01v8 at 5 S/A fails without an error, because its current density lies above the highest reached by the longer tabled length.

The sizer therefore keeps to tabled lengths, and `tests/test_sizer.py` holds every device that it draws to one of them.
