# Benches

Each row of the specification names its bench. The benches are plain ngspice decks in `benches/` that instantiate `r2r_opamp` (ports VDD VSS INP INN OUT), take the supply from `{vdd}` and the load from `{cload}` and `{rload}` to a mid-supply source, and print their figures as `name = value`. They are listed as `[[bench]]` entries of `signoff/r2r_opamp.toml`, and `signoff run` runs them on the schematic of `r2r_opamp` at the nine corners until the block is laid out (figures in `doc/sizer.md`). No row reads the step bench, so `signoff run` leaves it out and `make report` runs it.

| Bench | Circuit | Figures |
|---|---|---|
| cmsweep | loop gain by a Tian probe at INN (a voltage and a current injection, two AC runs from 0.1 Hz to 1 GHz) at 61 common modes from 0 to vdd, the output held at mid-supply by vhold = cm - vdd/2 in the feedback path | gain_min_db (at 0.1 Hz), gbw_min_mhz, pm_min_deg, gbw_spread_pct, and gain_mid_db, gbw_mid_mhz, pm_mid_deg at 0.75 V |
| noise | `.noise` at the same 61 common modes, input-referred | vn_1k_nv and vn_100k_nv, the highest over the sweep, and vn_1k_cm, vn_100k_cm where they lie |
| supply | operating point at the same 61 common modes with the output held at mid-supply | iq_ua, the highest supply current, and iq_cm |
| swing | open loop, INP and INN 50 mV either side of mid-supply, one operating point with INP above INN and one with the inputs swapped | headroom_high_mv (vdd - out), headroom_low_mv (out) |
| startup | unity follower with INP at 0.5 V, an operating point at full supply, then VDD ramped from 0 to vdd in 10 us from zero initial conditions | startup_us, and iq_live_ua and out_final_v for the log |
| offset | unity follower with INP at vdd/2, operating point, one mismatch sample per run | vos_mv (out - inp, signed) |
| step | unity follower, INP stepped from 0.5 V to 1.0 V and back with 1 ns edges, each level held for 10 us | slew, 0.1% settling and overshoot of each edge, and slew_v_us, settle_ns, overshoot_pct, the worst of the two |

A common mode whose loop gain has no falling 0 dB crossing, or whose low-frequency phase is more than 45 degrees from 0, makes cmsweep print an error and exit with status 1, so the run fails. cmsweep, noise and supply also print hold_mv, the largest distance of the output from mid-supply, which gates nothing.

`tests/test_benches.py` runs the three decks on a stand-in amplifier in `tests/cases/standin_opamp.spice`. The stand-in is a two-pole amplifier with a known gain, GBW, phase margin, noise and supply current that vary with the common mode. The test compares each figure with the hand values (GBW within 1%, phase margin within 0.5 degrees), and checks that a stand-in with twice the GBW, one with a gain under unity and one with a single dead common mode are caught. The stand-in is a test input and never part of the block.

`tests/test_benches_more.py` runs the swing, startup, offset and step decks on two more stand-ins. `tests/cases/standin_follower.spice` is an integrator with a second pole, an offset, a slew limit for each direction, output clamps and an output resistance. Its gm follows INP about mid-supply, so the high and the low level of the step bench each have their own loop. `tests/cases/standin_startup.spice` has a bias that rises with its own time constant once VDD passes a threshold, a supply current in proportion to the bias and an output transconductor scaled by the bias. The test compares the figures with hand values (settling within 0.5%, slew within 0.5%, overshoot within 0.05 points, start-up time within 20 ns, or 0.1 us where the output sets it) and checks these cases:

- A first-order follower with known tau and a second-order one with zeta 0.5 on one edge and 0.7 on the other, each with either edge the worse one.
- A slew limit of 1 V/us on either edge.
- Unequal clamps 40 mV and 30 mV from the rails, and clamps just past the 100 mV limit.
- A built-in offset of +3 mV and -2 mV.
- A live start (4.91 us), a start set by the output, a slow start read past the limit (32.5 us) and a late pulse of supply current that moves the last entry.
- Runs that must exit with status 1 and no figure: a dead bias, a bias that settles without the output and the reverse, an entry in the last 10 us of the start-up window, a level that does not settle within 10 us, an output that cannot reach the step, and a missing cell.

## Swing

The amplifier runs open loop into the 10 kOhm and 20 pF load at mid-supply. Its inputs sit at mid-supply with 100 mV between them, so the output is driven into the rail. The first operating point has INP above INN and gives headroom_high_mv = vdd - v(out). The second swaps the inputs with `alter` and gives headroom_low_mv = v(out). An operating point that does not converge prints an error and no figure for its side, and the run exits with status 1.

## Start-up time

The startup deck applies the start-up rule below.

- The supply source is `dc {vdd} pwl(0 0 10u {vdd})`. ngspice takes the dc value for `op`, so the first analysis is the operating point of the live block at full supply, and its supply current is the reference (iq_live_ua).
- The transient then starts from zero initial conditions (`uic`), ramps VDD in 10 us and runs for 100 us past the ramp with a 50 ns maximum step. INP stays at 0.5 V and INN is tied to OUT.
- startup_us is the time from the end of the ramp to the last entry into both bands, the supply current within 10% of the reference and the output between 0.45 V and 0.55 V. The entry is interpolated between samples, and a block that meets both bands before the ramp ends reads 0.
- If either band is missed at the last sample, the deck prints which one, prints no startup_us and exits with status 1. A start slower than the 20 us limit but inside the window still reads, so it fails on its figure.
- An entry in the last 10 us of the window fails in the same way, because an oscillating block can pass through both bands there by chance.
- out_final_v, the output at the end of the window, is printed for the log and gates nothing.

## Offset

The amplifier is a unity follower at vdd/2 with the real load, and the deck takes one operating point. vos_mv = v(out) - v(inp) in mV, with its sign. The deck holds one mismatch sample, and signoff sets the seed and the mismatch switch. The stretch row offset_sigma takes the standard deviation of 40 samples at tt.

Note that the kit divides its threshold mismatch by sqrt(l * w * mult), and the netlist multiplies devices with `m`, which leaves `mult` at 1. Every multi-finger instance therefore draws the mismatch of a single finger. We checked this with a diode-connected nfet_01v8_lvt (W = 2 um, L = 2 um) at m = 1 and m = 16 over 12 seeds, and both showed the same 2.70 mV spread of VGS. The offset sigma on this netlist is pessimistic by up to the square root of each device's finger count.

## Step response

The amplifier is a unity follower with the real load. INP is a pulse from 0.5 V to 1.0 V at 1 us with 1 ns edges, and each level is held for 10 us. The transient runs with a 5 ns maximum step.

- The final value of each level is the output at its end, and the output step is the difference between the final values.
- Slew is 80% of the output step divided by the time between the 10% and 90% crossings, in V/us.
- Settling time runs from the midpoint of the input edge to the last entry of the output into 0.5 mV (0.1% of the step) around the final value.
- Overshoot is the peak past the final value, in percent of the output step, and 0 when the output does not pass it.
- slew_v_us is the lower of the two slews, settle_ns the longer settling time and overshoot_pct the larger overshoot.

A level counts as unsettled when its output step differs from the input step by more than 10%, or when the output enters the band only in the second half of the level, because a drift or an oscillation always ends in the band at the end of the level. An unsettled level prints an error with the output's peak-to-peak over the second half, and none of its figures, and the run exits with status 1.

## Figures on the schematic

We ran each of the four benches once with `signoff sim signoff/r2r_opamp.toml BENCH --corner tt --schematic` at commit 65f9e36, on the netlist that `make netlist` wrote at commit c6a9dd7, and startup also at ss_cold and ff_hot.

| Bench | Corner | Result |
|---|---|---|
| swing | tt | headroom_high_mv = 31.9, headroom_low_mv = 10.8, both met |
| offset | tt, 40 samples | vos_mv from -15.7 to 20.2, sigma 8.46 mV against 1.5 mV (0.053 mV without mismatch) |
| step | tt | rising edge 2.05 V/us, 544 ns, 0.20%. The falling edge does not settle. |
| startup | tt | no figure, the bias stays dead |
| startup | ss_cold | no figure, the bias stays dead |
| startup | ff_hot | no figure, the bias starts and the follower oscillates |

At tt the step bench's output ends the low level at 0.62 V and moves by 615 mV over its second half, while the high level at 1.0 V is steady. A copy of the tt deck with `reltol=1e-5` and a 0.5 ns maximum step shows the same oscillation, at about 22 MHz between 0.18 V and 0.85 V, and a 1 mV step at 0.5 V grows into it as well. cmsweep holds the output at mid-supply, so its phase margin does not cover this operating point. Of the other eight corners, the step bench settles only at sf_hot and sf_cold. The low level oscillates at the other six, and at fs_hot the high level does as well.

Copies of the startup decks that also wrote vbn, vbp and ns show why start-up fails. At tt and ss_cold the bias does not start, and at the end of the window vbn is 31 mV and 19 mV, vbp is within 25 mV of VDD, and the supply current is 0.84 uA and 1 nA against 85.8 uA and 47.6 uA at the operating point. The output sits at 90 mV and 50 mV, not at mid-supply, so the output band catches the dead bias as well as the current band. The start-up device XMS2 has its gate on vbp, so it is off while vbp sits at VDD, and ns stays at or below 0.17 V. At ff_hot vbn and vbp reach their operating-point values (0.44 V and 1.21 V), but the follower at 0.5 V oscillates between 0.25 V and 0.78 V, with a supply current from -138 uA to 1147 uA over the last 50 us.

## Review rules

The rules below come from the second review of the plan. The noise and supply benches and the sizer follow the second and third. The startup bench follows the start-up rule.

## Start-up

A dead bias can pass a start-up figure that only compares the end of a transient with itself. With the input at mid-supply, the 10 kOhm load pulls a dead output to 0.75 V, which is where a live follower sits, and the supply current settles at leakage.

- The input is held at 0.5 V, away from mid-supply.
- The supply current is compared with the operating-point current of the live block at the same corner, and the output with the input.
- A run that never brings both within 10% fails and prints no start-up time.

## Noise over the common mode

The current switch can hand over anywhere in the common-mode range, and a squeezed tail there lowers gm_in. The pair's share then grows as 1/sqrt(gm_in) and the summing stage's share as 1/gm_in, so the peak can lie between 0, 0.75 and 1.5 V.

- The noise bench runs at the same 61 common modes as cmsweep.
- vn_1k_nv and vn_100k_nv are the highest densities over those common modes at each frequency.

## Supply current over the common mode

The tail current reaches VSS through the P pair at low common mode and through the switch and the mirror at high common mode. Depending on how the summing stage takes the N pair's current, the supply current can rise by up to twice the tail between the two states.

- iq_ua is the highest supply current over the cmsweep common modes, with the output held at mid-supply.
- The sizer sums the branches in both switch states at every corner and stops when either exceeds the limit at ff_hot.
