# Benches

Each row of the specification names its bench. The benches are plain ngspice decks in `benches/` that instantiate `r2r_opamp` (ports VDD VSS INP INN OUT), take the supply from `{vdd}` and the load from `{cload}` and `{rload}` to a mid-supply source, and print their figures as `name = value`. They are listed as `[[bench]]` entries of `signoff/r2r_opamp.toml`, and `signoff run` runs them on the merged extraction of the routed `r2r_opamp` at the nine corners (figures in `doc/layout.md`). No row reads the step and margins benches, so `signoff run` leaves them out and `make report` runs them, the step bench on the merged extraction and the margins bench on the schematic.

| Bench | Circuit | Figures |
|---|---|---|
| cmsweep | loop gain by a Tian probe at INN (a voltage and a current injection, two AC runs from 0.1 Hz to 1 GHz) at 61 common modes from 0 to vdd, the output held at mid-supply by vhold = cm - vdd/2 in the feedback path | gain_min_db (at 0.1 Hz), gbw_min_mhz, pm_min_deg, gbw_spread_pct, and gain_mid_db, gbw_mid_mhz, pm_mid_deg at 0.75 V |
| noise | `.noise` at the same 61 common modes, input-referred | vn_1k_nv and vn_100k_nv, the highest over the sweep, and vn_1k_cm, vn_100k_cm where they lie |
| supply | operating point at the same 61 common modes with the output held at mid-supply | iq_ua, the highest supply current, and iq_cm |
| swing | open loop, INP and INN 50 mV either side of mid-supply, one operating point with INP above INN and one with the inputs swapped | headroom_high_mv (vdd - out), headroom_low_mv (out) |
| startup | unity follower with INP at 0.5 V, an operating point at full supply, then VDD ramped from 0 to vdd in 10 us from zero initial conditions | startup_us, and iq_live_ua and out_final_v for the log |
| offset | unity follower with INP at vdd/2, operating point, one mismatch sample per run | vos_mv (out - inp, signed) |
| step | unity follower, INP stepped from 0.5 V to 1.0 V and back with 1 ns edges, each level held for 10 us | slew, 0.1% settling and overshoot of each edge, and slew_v_us, settle_ns, overshoot_pct, the worst of the two |
| margins | operating point at the same 61 common modes with the output held at mid-supply, VDS - VDSAT of every device in the signal path | DEVICE_mv, the least margin of each device over the sweep, DEVICE_cm where it lies, and least_mv, the least of all |
| noise_shares | `.noise` as in the noise bench at one common mode, the deck's parameter cm (0.75 V), with every element's contribution | cm_v, vn_1k_nv and vn_100k_nv, and each element's input-referred share vn_1k_nv_NAME and vn_100k_nv_NAME |

A common mode whose loop gain has no falling 0 dB crossing, or whose low-frequency phase is more than 45 degrees from 0, makes cmsweep print an error and exit with status 1, so the run fails. The same happens when the loop gain rises above 0 dB again anywhere above 1.5 times the crossing, because a resonance there is not seen in the phase margin. cmsweep prints the highest loop gain above 1.5 times the crossing over the sweep as resonance_db. It reads the loop gain at its 20 points a decade, so a resonance narrow enough to fall between two points is missed (listed as bench:cmsweep_narrow_resonance). cmsweep, noise and supply also print hold_mv, the largest distance of the output from mid-supply, which gates nothing.

No row reads the noise_shares bench either. `make report` runs it at tt on the schematic for the prediction check (`doc/prediction_check.md`).

The common-mode step of cmsweep is the deck's own parameter cm_step, 25 mV (61 common modes). `make mc` runs it at 5 mV with `signoff sim --at cm_step=0.005`. The held output is the supply times the deck's parameter out_frac, 0.5 (mid-supply) unless `--at` sets it. The locked rows gain, gbw and pm are read with the output at mid-supply. The project's own rows pm_output (at least 55 degrees) and gain_output (a stretch row at 75 dB) read the same deck with out_frac at 0.1333 and 0.8667, the output held at 0.2 V and at 1.3 V, at every corner. The phase-margin gate of `make netlist` reads cmsweep at ff_hot and ff_cold at all three levels (`doc/sizer.md`).

`tests/test_benches.py` runs the three decks on a stand-in amplifier in `tests/cases/standin_opamp.spice`. The stand-in is a two-pole amplifier with a known gain, GBW, phase margin, noise and supply current that vary with the common mode. The test compares each figure with the hand values (GBW within 1%, phase margin within 0.5 degrees), and checks that a stand-in with twice the GBW, one with a gain under unity and one with a single dead common mode are caught. The stand-in is a test input and never part of the block.

`tests/test_benches_more.py` runs the swing, startup, offset and step decks on two more stand-ins. `tests/cases/standin_follower.spice` is an integrator with a second pole, an offset, a slew limit for each direction, output clamps and an output resistance. Its gm follows INP about mid-supply, so the high and the low level of the step bench each have their own loop. `tests/cases/standin_startup.spice` has a bias that rises with its own time constant once VDD passes a threshold, a supply current in proportion to the bias and an output transconductor scaled by the bias. The test compares the figures with hand values (settling within 0.5%, slew within 0.5%, overshoot within 0.05 points, start-up entry within 20 ns, or 0.1 us where the output sets it) and checks these cases:

- A first-order follower with known tau and a second-order one with zeta 0.5 on one edge and 0.7 on the other, each with either edge the worse one.
- A slew limit of 1 V/us on either edge.
- Unequal clamps 40 mV and 30 mV from the rails, and clamps just past the 100 mV limit.
- A built-in offset of +3 mV and -2 mV.
- A live start (4.91 us, printed as 4.95 us), a start set by the output, a slow start read past the limit (32.5 us) and a late pulse of supply current that moves the last entry.
- Starts that settle 26 ns and 55 ns after the ramp, which must read exactly 0.05 us and 0.1 us.
- Start-up runs that must read the whole window of 100 us, which fails the row: a dead bias, a bias that settles without the output and the reverse, and an entry in the last 10 us of the window.
- Runs that must exit with status 1 and no figure: a level that does not settle within 10 us, an output that cannot reach the step, and a missing cell.

`tests/test_benches.py` also gives the stand-in a series RLC in its third pole. A resonance at 31.6 MHz with Q = 34 must read within 0.1 dB of the hand value, and one with Q = 168 must fail cmsweep.

## Swing

The amplifier runs open loop into the 10 kOhm and 20 pF load at mid-supply. Its inputs sit at mid-supply with 100 mV between them, so the output is driven into the rail. The first operating point has INP above INN and gives headroom_high_mv = vdd - v(out). The second swaps the inputs with `alter` and gives headroom_low_mv = v(out). An operating point that does not converge prints an error and no figure for its side, and the run exits with status 1.

## Start-up time

The startup deck applies the start-up rule below.

- The supply source is `dc {vdd} pwl(0 0 10u {vdd})`. ngspice takes the dc value for `op`, so the first analysis is the operating point of the live block at full supply, and its supply current is the reference (iq_live_ua).
- The transient then starts from zero initial conditions (`uic`), ramps VDD in 10 us and runs for 100 us past the ramp with a 50 ns maximum step. INP stays at 0.5 V and INN is tied to OUT.
- startup_us is the time from the end of the ramp to the last entry into both bands, the supply current within 10% of the reference and the output between 0.45 V and 0.55 V. The entry is interpolated between samples, and a block that meets both bands before the ramp ends reads 0. The time is then rounded up to whole 50 ns steps of the transient, so a start within one step after the ramp reads 0.05 us. A few nanoseconds printed in us would otherwise be refused by signoff as a figure in the wrong unit.
- If either band is missed at the last sample, the deck prints which one on a line that starts with "not started:", and startup_us is the window's 100 us, a lower bound that fails the row. A start slower than the 20 us limit but inside the window reads its own time and fails on it.
- An entry in the last 10 us of the window reads the whole window in the same way, because an oscillating block can pass through both bands there by chance.
- out_final_v, the output at the end of the window, and settled_us, the unrounded entry time counted from the start of the ramp, are printed for the log and gate nothing.

## Offset

The amplifier is a unity follower at vdd/2 with the real load, and the deck takes one operating point. vos_mv = v(out) - v(inp) in mV, with its sign. The deck holds one mismatch sample, and signoff sets the seed and the mismatch switch. The stretch row offset_sigma takes the standard deviation of 40 samples at tt.

Note that the kit divides its threshold mismatch by sqrt(l * w * mult). An instance multiplied by `m` alone keeps `mult` at 1 and draws the mismatch of a single finger. A diode-connected nfet_01v8_lvt (W = 2 um, L = 2 um) at m = 1 and m = 16 showed the same 2.70 mV spread of VGS over 12 seeds. The sizer and the pair generator therefore write `mult` equal to `m` on every device.

## Step response

The amplifier is a unity follower with the real load. INP is a pulse from 0.5 V to 1.0 V at 1 us with 1 ns edges, and each level is held for 10 us. The transient runs with a 5 ns maximum step.

- The final value of each level is the output at its end, and the output step is the difference between the final values.
- Slew is 80% of the output step divided by the time between the 10% and 90% crossings, in V/us.
- Settling time runs from the midpoint of the input edge to the last entry of the output into 0.5 mV (0.1% of the step) around the final value.
- Overshoot is the peak past the final value, in percent of the output step, and 0 when the output does not pass it.
- slew_v_us is the lower of the two slews, settle_ns the longer settling time and overshoot_pct the larger overshoot.

A level counts as unsettled when its output step differs from the input step by more than 10%, or when the output enters the band only in the second half of the level, because a drift or an oscillation always ends in the band at the end of the level. An unsettled level prints an error with the output's peak-to-peak over the second half, and none of its figures, and the run exits with status 1.

## Saturation margins

The margins deck is the hand-over deck of `tests/cases/survivors/handover.sp` grown to every device in the signal path. The follower's output is held at mid-supply by vhold = cm - vdd/2, and the deck takes one operating point at each of the 61 common modes. The margin is v(drain) - v(source) - |VDSAT| for an NMOS and v(source) - v(drain) - |VDSAT| for a PMOS, with VDSAT read from the device as @m...[vdsat], so the deck needs `--schematic`.

| Devices | Counted |
|---|---|
| MN1, MN2 (xpair_n.xa, xb) | while the N pair carries at least a tenth of MPT's current |
| MP1, MP2 (xpair_p.xa, xb) | while the P pair carries at least a tenth of MPT's current |
| MPS, MNM2 | while the N pair carries at least a tenth of MPT's current |
| MPT, MP3 to MP6, MN3 to MN6, MPO, MNO | at every common mode |

MNM2 sits in triode at a common mode of 0 V, where it carries no current, and the switch carries the N pair's current alone, so both are counted only while the N pair conducts. A device that is never counted over the sweep makes the deck print an error and exit with status 1. hold_mv is printed for the log and gates nothing.

`make margins` runs the deck at the nine corners and `python -m jurna.check.margins` fails when any device keeps less than 50 mV at any corner, unless that device's miss is a row `bench:margins_DEVICE` of `signoff/pending`, as the width check treats its listed misses. A listed row whose device now keeps 50 mV is named for removal. signoff sim shows only the first 30 figures of a run on its summary line, so the target appends the run's ngspice log to each corner's output in `build/reports/sim_margins_CORNER.txt`. The check reads every figure from that log and fails when the summary line does not agree with it. Its report, `build/reports/margins.md`, names the device, corner and common mode of the least margin and lists each device's least at each corner.

`tests/test_margins.py` compares the deck's MNM2 margin at tt with a hand reading of v(xdut.sn) and MNM2's VDSAT at the same common mode, within 0.5 mV. It also runs the check on the two surviving mutants of `tests/test_survivors.py` that move the switch's bias. With MFVSW at half its fingers MPT keeps 6.3 to 20.8 mV with the common mode at 1.5 V (6.3 mV at ff_hot), and at double MNM2 falls to -11.8 mV at sf_cold (0.425 V), so the check catches both.

On the built netlist the P pair misses the limit at the bottom of the common-mode range, listed as bench:margins_mp1 and bench:margins_mp2. MP1 and MP2 keep 30.3 and 28.9 mV at fs_hot with the common mode at 0 V, and about 80 mV at ff_hot, because the fast PMOS needs a VSG of only 0.40 V there and leaves 0.15 V across the pair device against a VDSAT of 0.12 V. The bottom node bn sits at 0.246 V, set by vbnc less the bottom cascode's VGS at its least current. Every other device keeps at least 54.1 mV (MNM2 at sf_cold). With the feeder of vbnc at 9 fingers in place of 12, every device keeps 53 mV or more at every corner, but the sizer feeds its bias stacks in whole units of 4 fingers. The sizer's vbnc window now takes the cascode's VGS at its least current for the P pair's side and at its most for the sink's, and 50 mV on both, but it still reads fs_hot about 25 mV above the simulation. These figures are from `make margins` in the CI run of commit f474693, and the 9-finger feeder from `signoff sim` of the margins bench on that netlist with MFVBNC changed.

## Noise shares

The noise_shares deck asks `.noise` for the contribution of every noise source (its last argument), at 1, 10 and 100 kHz, and writes the spectra to `noise_shares.raw` in its run folder before it prints its own figures. Its `post` script, `benches/noise_shares.py`, reads that file and prints one share for each element at 1 kHz and 100 kHz.

- ngspice gives each noise source of an element as a vector whose name extends the element's, and the element's own vector holds their sum. The script takes the element vectors only and adds an element's parts as powers where it has several (res_high_po holds a body and a head).
- A kit device is a subcircuit, so its element is the subcircuit instance, named by its path below `xdut` without the leading x of each level (`mp3`, `pair_n_a`, `r1`). Elements of the bench itself carry the prefix `bench_` (`bench_rl`).
- A share is the element's output contribution times inoise_spectrum / onoise_spectrum at that frequency, in nV/rtHz at the input. The shares added as powers give the deck's own vn_1k_nv and vn_100k_nv.
- A raw file that is missing, holds complex values, is cut short or holds a vector that is no noise contribution stops the script with status 1, so the run fails.

`tests/test_noise_shares.py` runs the deck and the script on `tests/cases/standin_noise.spice`, an ideal amplifier behind a 1 kOhm resistor at INP and a 4 kOhm resistor at INN. Each resistor's share must be sqrt(4 k T R) within 0.1%, and the total both of them added as powers. One share is also formed from the raw file's contribution and totals in the test itself.

On the schematic at tt (`make report` in a clean-clone CI run of commit 3d71b14) the shares of MP3 and MP4 are 39.4 nV/rtHz each at 1 kHz, MN3 and MN4 31.2, and each pair device 11.7 to 11.8, out of 74.8 nV/rtHz. At 100 kHz MN3 and MN4 give 17.5 each, MP3 and MP4 10.1, the N pair 8.2 and the P pair 6.0, out of 32.1 nV/rtHz. No other element carries 1% of the noise power at either frequency.

## Figures on the schematic

The first runs of the four benches, with `signoff sim signoff/r2r_opamp.toml BENCH --corner tt --schematic` on the netlist of commit c6a9dd7, found the block unfit:

- startup read no figure at tt and ss_cold, because the bias stayed dead (vbn at 31 and 19 mV, 0.84 uA and 1 nA of supply current against 85.8 and 47.6 uA live). At ff_hot the bias started but the follower oscillated between 0.25 and 0.78 V.
- step settled on the rising edge at tt (2.05 V/us, 544 ns, 0.20%), but after the falling edge the follower oscillated at about 22 MHz between 0.18 and 0.85 V. A 1 mV step at 0.5 V grew into the same oscillation, and a copy with `reltol=1e-5` and a 0.5 ns step showed it too. Only sf_hot and sf_cold settled.
- offset read a sigma of 8.46 mV over 40 samples, because no device carried `mult`.

`doc/sizer.md` gives the changes to the circuit. On the netlist of commit be6aa10, the `signoff run` of its CI run reads:

| Row | Worst | Corner |
|---|---|---|
| swing_high | 42.3 mV | sf_hot |
| swing_low | 16.2 mV | ss_hot |
| startup | 0 us at every corner, settled 8.9 to 10.0 us after the ramp began | |
| offset_sigma | 1.13 mV, 40 samples | tt |

`make mc` on the same netlist reads an offset sigma of 1.11 mV over 300 samples at tt, from -3.06 to +3.61 mV. Its cmsweep at 5 mV steps finds the same worst figures as the 25 mV sweep at every corner (2.855 against 2.855 MHz at ss_cold, 57.68 against 57.69 degrees at ff_hot). Its resonance_db is -3.23 to -3.37 dB, which is the loop gain at 1.5 times the crossing itself, so no resonance rises past the crossing at any common mode. `make report` in the same CI run gives the step figures (`build/reports/step.md`):

| Corner | Slew rise / fall (V/us) | Settling rise / fall (ns) | Overshoot rise / fall (%) |
|---|---|---|---|
| tt | 2.57 / 2.97 | 244 / 235 | 0.06 / 0.10 |
| ss_hot | 2.28 / 2.65 | 307 / 292 | 0.06 / 0.06 |
| ff_cold | 3.03 / 3.64 | 214 / 231 | 0.21 / 0.19 |

The slowest edge is the rising one at ss_hot, 2.28 V/us and 307 ns to 0.1%.

## Corner crossings

`make crossings` runs the benches of every binding row at four corners of `signoff/crossings.toml` that set the passives against the transistors: ss with low resistors and capacitors at -40 and 125 C, and ff with high ones at -40 and 125 C. It ran once on the netlist of commit be6aa10, outside CI, and every binding row held at all four. The table gives that netlist. The crossings have not been run on the block as built (the netlist of commit 7464fc4, extracted), so the table does not give its margins or its worst corners.

| Row | Worst | Corner |
|---|---|---|
| gain | 78.6 dB | ss_cold_low_rc |
| gbw | 2.96 MHz | ff_cold_high_rc |
| pm | 56.4 deg | ss_hot_low_rc |
| swing_high | 41.4 mV | ss_hot_low_rc |
| swing_low | 16.4 mV | ss_hot_low_rc |
| noise_100k | 41.5 nV/rtHz | ff_hot_high_rc |
| iq | 154.3 uA | ss_hot_low_rc |
| startup | 0 us | every crossing |

On that netlist the phase margin was the thinnest, 1.4 degrees over the limit at ss_hot_low_rc, where the low capacitors and the larger bias current of the low resistor both raise the crossing. No crossing is kept as a row of the project's configuration, because none missed a binding row there.

## Review rules

The rules below come from the second review of the plan. The noise and supply benches and the sizer follow the second and third. The startup bench follows the start-up rule.

## Start-up

A dead bias can pass a start-up figure that only compares the end of a transient with itself. With the input at mid-supply, the 10 kOhm load pulls a dead output to 0.75 V, which is where a live follower sits, and the supply current settles at leakage.

- The input is held at 0.5 V, away from mid-supply.
- The supply current is compared with the operating-point current of the live block at the same corner, and the output with the input.
- A run that never brings both within 10% reads the whole window, which fails the row.

## Noise over the common mode

The current switch can hand over anywhere in the common-mode range, and a squeezed tail there lowers gm_in. The pair's share then grows as 1/sqrt(gm_in) and the summing stage's share as 1/gm_in, so the peak can lie between 0, 0.75 and 1.5 V.

- The noise bench runs at the same 61 common modes as cmsweep.
- vn_1k_nv and vn_100k_nv are the highest densities over those common modes at each frequency.

## Supply current over the common mode

The tail current reaches VSS through the P pair at low common mode and through the switch and the mirror at high common mode. Depending on how the summing stage takes the N pair's current, the supply current can rise by up to twice the tail between the two states.

- iq_ua is the highest supply current over the cmsweep common modes, with the output held at mid-supply.
- The sizer sums the branches in both switch states at every corner and stops when either exceeds the limit at ff_hot.
