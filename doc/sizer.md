# Sizer

`make netlist` sizes `r2r_opamp` at tt and 27 C from the corner tables, then predicts every sign-off corner with those sizes. It always writes `build/reports/sizing.md`. It writes `build/netlist/r2r_opamp.spice` and `build/sizing.json` only when the prediction meets every row that it predicts (gain, gbw, pm, noise_100k, iq) and every stack keeps 50 mV. Otherwise it stops, names each missed row with its worst corner and figure, and removes any older netlist.

Before it reads a table, the sizer checks every value that it takes from the limits and the specification. Each corner's temperature, supply, load capacitance and load resistance must be a finite number (a boolean, a string such as "1.5V", NaN and infinity are refused), the supply and the load above zero and the temperature above absolute zero. Each row needs a finite min or max, and min may not exceed max. The process and the resistor and capacitor corners must be names that the tables know, and every corner's process must be one of the specification's processes. A value that fails stops the sizer with the file, the key and the value (`tests/test_limits.py`).

The pair generator draws `pair_n` and `pair_p` from the `pairs` entry of `build/sizing.json`, so the pair cells and the amplifier's netlist come from the same sizes. `r2r_opamp` is a cell of `signoff/r2r_opamp.toml` with `layout = ""`, so `signoff run` holds its schematic to the rows gain, gbw, pm, noise_100k and iq at all nine corners.

## Circuit

Every device is drawn from 2 um fingers, and the netlist gives each as W = 2 um with m fingers and `mult` equal to m, so that the kit's mismatch falls with the finger count. The pairs are the `pair_n` and `pair_p` subcircuits that the pair generator draws.

| Part | Devices | Notes |
|---|---|---|
| Bias core | MB1 to MB4, R1 | Constant-gm core, K = 4, R1 on res_high_po as 13 straight segments in series. One unit is 1 uA at tt. |
| Start-up | MS1, MS2A to MS2F, MS3 | Six pfet_01v8_lvt of L = 8 um in series, their gates at VSS, pull ns up with about 1 uA. While the core is dead MS1 then feeds the NMOS diode from vbp, and once the core runs MS3 sinks several times the pull-up's current and turns MS1 off. |
| Input pairs | pair_n (MN1, MN2), pair_p (MP1, MP2), tail MPT | The P pair's well is at VDD, so its VSG grows at a common mode of 0 V, where the summing stage needs the room. |
| Current switch | MPS, mirror MNM1 and MNM2 | MPS hands the tail to the N pair's mirror as the common mode rises. Its gate bias vsw comes from a diode stack. |
| Summing stage | sinks MN3, MN4, cascodes MN5, MN6, MP5, MP6, top mirror MP3, MP4 | Fixed sinks below and a cascoded pfet_01v8 mirror on top. The P pair's current never passes the NMOS sinks, whose gamma is twice the PMOS one. The standard-threshold mirror keeps its gate low enough for the cascode at hot corners. |
| Class-AB control | MPAB, MNAB (floating) | Native nfet_03v3_nvt for the NMOS half, so each bias stack holds one VGS and a small native VGS. The mirror side has no floating source: MN5 drains into the mirror's gate x1. |
| Class-AB bias stacks | MPD1, MPD2, MNDS and MND1, MND2, MPDS | Each stack replicates one output device and one floating device. |
| Output | MPO (pfet_01v8_lvt), MNO (nfet_01v8_lvt) | Both low-threshold, so the floating devices between their gates keep some VDS at cold corners. |
| Compensation | CM1 (OUT to the top cascode source), CM2 (OUT to the bottom one), CG1 (OUT to xp), CG2 (OUT to yn) | CM1 and CM2 are cap_mim_m3_1 cells of 20 x 20 um, repeated with m. CG1 and CG2 are one 11 x 11 um cell each, about 0.25 pF. |
| Bias decoupling | MCVBNC, MCVBPC, MCVBABP, MCVBABN | nfet_01v8_lvt capacitors of L = 8 um from the cascode and class-AB biases to VSS, 60 fingers on the cascode biases and 40 on the others, about 0.13 pF a finger. The switch bias vsw has none. |
| Cascode and switch biases | MNCB, MPCB, MSW with their feeders | Diode stacks fed from the core, each chosen to sit inside its window at every corner. |

## Sizing steps

1. The core resistor gives 1 uA in the core's PMOS branch at tt from the VGS of MB1 against MB2. At every corner both branch currents are solved again from the tables and the resistor at that corner and temperature. MB4 copies MB3 at a VDS about 0.5 V higher, so the NMOS branch carries about 5% more, and every mirror takes the current of the branch whose diode it copies. The PMOS branch moves from 0.75 uA (ss_cold) to 1.43 uA (ff_hot).

   R1 is drawn as N equal straight segments in series (`doc/layout.md`), and the kit's model gives every instance its own head, so R1 at every corner is N times one segment's resistance from the passives table, head included. The segment's L follows from the resistance at tt and is rounded to the 5 nm grid. N is the count whose drawn cell is nearest square. Sized as one instance of 259.21 um and then split into the 13 segments that are drawn, R1 reads 63.3 kOhm in place of 60.0, and the core runs at 0.93 uA in place of 0.99 uA on the schematic at tt (finding P2).
2. Every other device is sized at tt by its current and a chosen current density, and the mirrors are whole numbers of fingers per unit.
3. The three bias voltages are chosen from diode stacks of whole fingers, tabled lengths and whole units of current (for vbpc also a replica of the output PMOS below a second diode). For each candidate the sizer computes the stack's voltage at all nine corners and keeps the one deepest inside the window that keeps the summing stage and the pairs saturated (vbnc, vbpc), or that keeps the hand-over 50 mV inside the pairs' overlap with the switch wholly on at 1.5 V (vsw).
4. The Miller capacitance is the largest whole count of unit cells per path whose predicted lowest GBW over every corner and common mode is 1.25 times the limit. The margin covers the prediction check's 15% and the dip near 0.5 V of common mode, which the model does not see.
5. Every corner is predicted at common modes of 0 V (P pair only), the switch's hand-over (both pairs) and 1.5 V (N pair only). Other corners keep the tt sizes and are looked up by current density, so gm/ID is a result there.

The gds of a device between two tabled VDS values is interpolated on a log scale. Near saturation it falls several times between the grid's 0.1 and 0.2 V, and a linear blend read the summing stage's gds three times high.

A diode whose VGS, and so VDS, falls below the tables' first VDS row of 0.1 V is extrapolated. The class-AB PMOS replica MPD2 runs at about 0.04 V at fs_hot. Its current at the 0.1 V row is scaled by (1 - exp(-VDS / UT)) for weak inversion, and the drain's pull on the barrier is carried on linearly from the first two rows. Without this the output's quiescent current at fs_hot read 40 uA against 74 uA simulated. The mirrors that feed the class-AB stacks are corrected for their own VDS in the same way as MB4.

## Predictions

Gain is the DC value of the loop model. GBW and phase margin come from its 0 dB crossing. The loop model is a nodal small-signal model of the output side's two cascode source nodes, the joined output gates and the output, with both Miller capacitors, the gate capacitors and the output's gate-drain feedthrough, and the real load. The mirror side adds its two cascode sources and the mirror's gate x1, into which both of its cascodes drain. Half of each pair's signal reaches the output only through the mirror, and the gates of MP3 and MP4 (158 fingers each) put a pole there not far above the crossing. Without the mirror side the model read GBW 9 to 24% high (worst at ff_cold) and the phase margin 10 to 15 degrees high. The poles follow from solving the model, so GBW is never taken as gm_in / (2 pi Cm).

Input noise at 1 kHz and 100 kHz sums the pair devices and the summing-stage sources and sinks, each as 4kT gamma gm (1 + (fco / f)^ef) from the tables and referred to the input by gm_in squared. The report prints each device's share in that form and in the letter's form 4kT gamma / gm (1 + fco / f).

Iq is summed in both switch states. With the mirror on top, the N pair's current comes through the mirror, so the N state draws about twice the tail more than the P state less the change of the output's quiescent current.

The stack budget reports at every corner the spare voltage of each class-AB stack, of the hand-over against the N pair's start and the P pair's end, and of the switch carrying the whole tail at 1.5 V.

## Results

From `make netlist` at commit be6aa10 in a clean clone, run by `.ci/run`, on the tables that the same run built. The sizer meets every predicted row and writes the netlist with three 20 x 20 um cells per Miller path.

| Corner | Gain (dB) | GBW (MHz) | PM (deg) | Noise 100 kHz (nV/rtHz) | Iq P / N state (uA) |
|---|---|---|---|---|---|
| tt | 79.7 | 3.92 | 67 | 32.4 | 101 / 112 |
| ss_hot | 76.5 | 3.06 | 71 | 41.1 | 106 / 116 |
| ss_cold | 76.9 | 3.16 | 70 | 29.0 | 68 / 77 |
| ff_hot | 79.7 | 4.99 | 65 | 37.7 | 174 / 186 |
| ff_cold | 81.9 | 5.45 | 64 | 25.5 | 105 / 117 |
| sf_hot | 80.4 | 3.88 | 70 | 38.9 | 141 / 143 |
| sf_cold | 78.4 | 4.00 | 68 | 27.5 | 80 / 89 |
| fs_hot | 75.9 | 3.58 | 69 | 43.2 | 161 / 174 |
| fs_cold | 80.2 | 4.15 | 67 | 27.2 | 88 / 99 |

Every stack keeps 50 mV, the least being the class-AB PMOS stack at sf_cold (74 mV).

`signoff run` in the same CI run simulates the schematic with the benches of `benches/` at the nine corners, and the offset bench over 40 mismatch samples at tt. The last column is the `signoff run` of the clean-clone CI run of commit 3d71b14, after MCVSW was dropped (see below). Its predictions are those of the table above.

| Row | Worst on the schematic, be6aa10 | Worst, 3d71b14 | Corner | Limit |
|---|---|---|---|---|
| gain | 75.7 dB | 75.7 dB | ss_cold | at least 75 |
| gbw | 2.86 MHz | 2.85 MHz | ss_cold | at least 2 |
| pm | 57.7 deg | 59.5 deg | ff_hot | at least 55 |
| swing_high | 42.3 mV | 42.3 mV | sf_hot | at most 100 |
| swing_low | 16.2 mV | 16.2 mV | ss_hot | at most 100 |
| noise_100k | 42.2 nV/rtHz | 42.2 nV/rtHz | ss_hot | at most 45 |
| iq | 191.9 uA | 191.9 uA | ff_hot | at most 200 |
| startup | 0 us | 0.05 us (ss_cold, one step of the transient) | every corner | at most 20 |
| noise_1k (stretch) | 103.7 nV/rtHz | 103.7 nV/rtHz | ss_hot | at most 60 |
| offset_sigma (stretch) | 1.13 mV | 1.13 mV | tt, 40 samples | at most 1.5 |
| gbw_spread (stretch) | 53.2% | 54.1% | fs_hot | at most 30 |

Every binding row holds at every corner on the schematic, with thin margins on gain (0.7 dB), phase margin (4.5 degrees at 3d71b14) and Iq (8 uA). noise_1k and gbw_spread miss at every corner, noise_1k mostly from the P pair's flicker noise. The prediction check compares the predictions above with these runs (`doc/prediction_check.md`).

## Changes after the first bench runs

The swing, startup, offset and step benches found three faults of the netlist of commit c6a9dd7 that the earlier benches could not see.

- The start-up pull-up MS2 was a mirror of the core with its gate on vbp. While the core is dead vbp sits at VDD, so MS2 was off, and the bias stayed dead at tt and ss_cold. The pull-up is now a stack of six long PMOS devices with their gates at VSS. It adds about 1 uA to Iq.
- A follower near 0.5 V rang at 22 to 30 MHz at six corners. The cascode, switch and class-AB biases come from diodes of a few microamperes, and the large gates on them carried them along with their sources. MOS capacitors from each bias to VSS removed the small-signal resonance. At fs_hot a follower that sources a few hundred microamperes still peaked near 0 dB at 30 to 40 MHz, and after a falling step it fell into a limit cycle. CG1 and CG2, about 0.25 pF from the output to each output gate, keep that peak at least 10.9 dB under 0 dB at fs_hot for output currents of -600 to +600 uA, with the common mode and the output at 0.5 V. With them the sizer's GBW prediction fell below its margin at four cells a path, and it now takes three.
- The netlist gave no `mult`, so every multi-finger device drew the mismatch of one finger, and the offset sigma read 8.46 mV. With `mult` equal to m it reads 1.13 mV.

cmsweep holds the output at mid-supply, so its phase margin did not cover a follower at 0.5 V. It now also fails a common mode whose loop gain rises above 0 dB again past the crossing.

## Phase-margin gate

The loop model reads the phase margin 4.4 to 6.8 degrees above the schematic, and extraction lowers it further. `make netlist` therefore ends by simulating cmsweep on the schematic at ff_hot and ff_cold through `signoff sim --schematic`, with the output held at 0.2 V, at mid-supply and at 1.3 V, and adds one Miller cell to each cascode path until the lowest simulated margin of the six cases is at least 60 degrees, in at most four rounds. A design that still misses is not written, and the message gives each round's figures. The schematic carries the junction areas of the row generator (`doc/layout.md`).

In the CI run of commit f474693 the gate added one cell. The model reads the margin with the output at mid-supply, and the simulation the lowest of the three output levels, which is 1.3 V at ff_hot:

| Miller cells a path | ff_hot model (deg) | ff_hot simulated (deg) | ff_cold model (deg) | ff_cold simulated (deg) |
|---|---|---|---|---|
| 3 | 65.24 | 50.61 | 63.52 | 56.82 |
| 4 | 72.50 | 60.68 | 71.47 | 65.21 |

With the output at mid-supply alone, as in the CI run of commit 6a9f48e before the rows pm_output and gain_output, the same gate read 58.31 and 66.98 degrees at ff_hot.

With four cells the lowest GBW on the schematic is 2.22 MHz at ss_cold against the limit of 2 MHz, from 2.85 MHz with three, and the sizer's prediction is 2.36 MHz at ss_hot against its own target of 1.25 times the limit. With the output held at 1.3 V the margin at ff_hot rose from 51.8 to 60.7 degrees. The gain there is 68.0 dB, which the project's stretch row gain_output prints against 75.

## The mirror side without a floating source

The mirror side has no floating source, and MN5 drains straight into the mirror's gate x1. The sinks and the mirror fix the current of that branch, so an element between x1 and y1 could only set a voltage. x1 sits one VSG of the standard-threshold MP3 below VDD, 0.2 to 0.33 V under the output PMOS's gate at tt, so a floating source biased from the class-AB stacks (MPF and MNF, as built until commit 4b88422) left its PMOS under 1.2 uA at every corner (5.6 nA at tt and 0.75 V) and its native NMOS in triode at the cold corners, with VDS of 6.5 to 16.6 mV. With both removed, every row, the offset (1.134 mV of sigma at tt against 1.133) and the step read the same on the schematic at the nine corners, the lowest phase margin rises by 0.1 to 0.2 degrees, MN5 keeps 12 mV more at sf_cold, and 22 fingers, a well of their own and a native device are saved. A bias of its own for MPF (a replica stack of MP3 and MPF) was tried too: MPF then carried 1.1 to 3.0 uA at tt but in triode, still nothing at the cold corners, and Iq rose by 3.1 uA at ff_hot. These figures are from `signoff sim --schematic` on the netlist of commit 4b88422 and its variants.

## Wiring estimate

The extracted block adds the capacitance of its wires to every node, and the loop model knew only the devices. `make netlist` therefore sizes once, builds every group in memory, places the groups in the floorplan (`doc/layout.md`), and gives each net that joins two or more groups the capacitance of a met2 wire as long as the half-perimeter of those groups' centres. The loop model adds these on its nodes (tn1, tn2, bn1, bn2, x1, xp with yn, and OUT), and the sizer chooses the Miller count and predicts every corner again, once. The sizing report lists the estimate of every net and the lowest GBW and phase margin at every corner without and with it.

## Survivors of a random draw

Twelve structural mutations of the sized netlist of commit 0a52047 (seed 20261225) were run against the rows on the schematic, and four passed every row. Each was then run on every bench at the nine corners and at the four corners of `signoff/crossings.toml`, with decks of its own where a bench did not show what matters.

| Mutation | Verdict | What decides it |
|---|---|---|
| MS2A's gate on nsw in place of VSS | worse | once the tail conducts, nsw sits near 0.8 V and starves the pull-up. The block starts 1.2 to 1.6 us after the ramp at ss_cold and sf_cold in place of within it, and on a 100 us ramp its bias starts about 150 mV higher in supply |
| MFVSW with half its fingers | worse | the tail is left 6 to 21 mV from triode at a common mode of 1.5 V in place of 84 to 131 mV, and noise_100k reaches 44.98 nV/rtHz at ss_hot against 45 |
| MFVSW with twice its fingers | worse | MNM2 is left 12 to 25 mV from triode at the hand-over at sf_cold and ss_cold in place of 90 to 104 mV, and in triode at ss_cold_low_rc. Iq at ff_hot reaches 198.1 uA against 200 |
| MCVSW's gate on vbabp, so vsw loses its capacitor | benign | the same as MCVSW removed, to three digits |

The three that were worse passed every row, so each was listed (`bench:survivor_*` in `signoff/pending`) with a strict xfail in `tests/test_survivors.py`. MS2A's gate on nsw is still listed. `tests/cases/survivors/handover.sp` sweeps the common mode and prints the hand-over and the spare voltage of the mirror at the hand-over and of the tail at 1.5 V. It reads the two MFVSW mutations under 50 mV and the built netlist above it at ss_cold, sf_cold and ff_hot, but no row reads it.

MCVSW is dropped. Without it every corner and crossing still meets every row, the phase margin rises by 0.9 to 1.8 degrees at the hot corners, and the step still settles at every corner (304 against 353 ns at fs_hot). The overshoot of the 0.5 V step grows from 5.16% to 6.70% at ff_hot and from 1.64% to 3.24% at ss_hot_low_rc, and vsw is kicked 344 mV peak to peak during the step against 78 mV, recovering within about 1 us. It saves 40 fingers of 2 by 8 um, 640 um2 of gate and about 1,000 um2 once drawn with its ring. These figures are from `signoff sim` on the netlist of commit 0a52047 with MCVSW removed.

The same runs found that a follower at ff_hot has less phase margin with its output away from mid-supply, where cmsweep holds it. With the output held at 1.3 V (cmsweep's parameter out_frac = 0.8667) the margin is 51.8 degrees at ff_hot against the row's 55, on the netlist without MCVSW. The row pm_output of the project now holds the margin there, and the phase-margin gate reads it (above).

A second draw of twelve structural mutations of the netlist of commit 60191be (seed 20261226) left seven that passed every binding row. Each was judged here with `signoff sim --schematic` on the netlist of commit 4b88422 with the mutation, at tt, ss_cold, ss_hot, ff_hot and sf_hot for the binding rows and at the nine corners for the margins check (`benches/margins.sp`).

| Mutation | Verdict | What decides it |
|---|---|---|
| MS2F as pfet_01v8 in place of pfet_01v8_lvt | worse, listed | the block starts 0.85 us after the ramp at ss_cold against 0.55 us |
| MCVBABN's gate on nsu1 in place of vbabn | worse, listed | 1.15 us at ss_cold. vbabn then has no capacitor, and the step reads as built to four digits at tt, ss_hot, ff_cold and fs_hot |
| MPF removed | benign, adopted | no figure moved, which led to the mirror side's change above |
| CG2 at two units in place of one | worse, listed | GBW 2.146 MHz at ss_cold against 2.217, phase margin 66.12 degrees at ff_hot against 66.97 |
| MFVBPC at L = 2 um in place of 4 um | worse, listed | MP6 keeps 54.0 mV from triode at fs_hot against 131 mV, and the lowest gain rises to 78.5 dB |
| MCVBABN at L = 16 um in place of 8 um | benign | start-up 0.65 us at ss_cold against 0.55 us, and every other figure as built |
| MS2F's gate on tn2 in place of VSS | worse, listed | 1.0 us at ss_cold, and iq 1.3 uA lower at ff_hot |

### The listed survivors on the netlist of commit 7464fc4

Each listed survivor is kept as its mutation, a patch of the built netlist in `tests/cases/survivors/`, and as a strict xfail in `tests/test_survivors.py`. The xfail runs the bench of the row or check that comes nearest to catching it, at the corner where the mutant leaves the least margin, and prints the figure. A patch that no longer applies to the built netlist where it was made fails the test. The figures below are from `signoff sim --schematic` on the netlist that `make netlist` wrote at commit 7464fc4 and on its six mutants. Every mutant and the netlist as built also ran every binding row at the nine corners and the four crossings, cmsweep with the output at 0.2 V and 1.3 V at the nine corners, and the margins check at the nine corners. None of these catches a mutant.

| Mutation | Bench and corner | Mutant | As built |
|---|---|---|---|
| MS2A's gate on nsw | startup at ss_cold and sf_cold | 1.05 us at both | 0.55 and 0.35 us |
| MS2F as pfet_01v8 | startup at ss_cold | 0.85 us | 0.55 us |
| MS2F's gate on tn2 | startup at ss_cold, supply at ff_hot | 1.0 us, iq 190.9 uA | 0.55 us, iq 192.2 uA |
| MCVBABN's gate on nsu1 | startup at sf_cold and ss_cold | 1.85 and 1.45 us | 0.35 and 0.55 us |
| CG2 at two units | cmsweep at ss_cold and ff_hot | GBW 2.150 MHz, pm 66.21 deg | GBW 2.221 MHz, pm 67.06 deg |
| MFVBPC at L = 2 um | margins at fs_hot, cmsweep | MP6 54.0 mV, lowest gain 76.9 dB at fs_hot | MP6 131.4 mV, lowest gain 75.8 dB at ss_cold |

MS2A's gate on nsw now delays the start less than on the netlist of commit 0a52047 (1.2 to 1.6 us), and MCVBABN's gate on nsu1 delays it most at sf_cold. With MFVBPC at 2 um the gain at fs_hot falls from 77.87 to 76.91 dB while it rises at every other corner.

The two MFVSW mutations of the first draw are now caught by the margins check (`tests/test_margins.py::test_the_check_catches_a_moved_switch_bias`): MPT keeps 6.3 to 20.8 mV at a common mode of 1.5 V with MFVSW at half its fingers, and MNM2 -11.8 mV at sf_cold with it doubled.

## Known limits of the model

These limits were found by comparing the model's operating points with simulated ones:

- The phase margin reads 4 to 8 degrees high.
- The common mode is taken at three points only, so a dip of gain, GBW or noise between them is missed by the prediction, though not by the benches. The lowest simulated GBW lies near 0.5 V of common mode, a few percent under the value at 0 V (4.5% at tt and 6% at ss_cold on the netlist of commit c6a9dd7).
- The output gates leave the floating class-AB devices 0.2 to 0.3 V at tt but only 0.02 to 0.12 V at ss_cold and sf_cold (model figures), where they run near or in triode. The report lists every operating point whose VDS or VSB lies off the tables' grid and was taken at its nearest end: these devices at ss_cold and sf_cold, and the N pair at the hand-over there, whose VDS reaches 1.25 V.
