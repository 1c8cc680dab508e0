cmsweep: loop gain of r2r_opamp over the input common mode, by a Tian probe at INN

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vinp inp 0 0
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}

* Feedback path. vhold is set to (cm - held) at each step, so the output stays at
* held while both inputs follow the common mode. held is mid-supply unless the
* deck's parameter out_frac moves it.
.param out_frac=0.5
vheld held 0 {out_frac * vdd}
vhold fb out {-out_frac * vdd}

* TIAN PROBE
vprobe inn fb 0 ac 0
iprobe 0 inn 0 ac 0

* Common-mode step, read in the control script through vstep. make mc sets 5 mV.
.param cm_step=0.025
vstep step 0 {cm_step}

.control
let supply = @vsup[dc]
let held = @vheld[dc]
let steps = floor(supply / @vstep[dc] + 0.5)
let cm_list = vector(steps + 1) * supply / steps
let gain_list = vector(steps + 1) * 0
let gbw_list = vector(steps + 1) * 0
let pm_list = vector(steps + 1) * 0
let peak_list = vector(steps + 1) - 1000
let hold_mv = 0
let failures = 0
let run1_voltage = 0
let run1_current = 0
let index = 0
save inn out vprobe#branch

* SWEEP
while index <= steps
  let cm_now = cm_list[index]
  let offset_now = cm_now - held
  alter vinp = $&cm_now
  alter vhold = $&offset_now

  * held output
  op
  let hold_now = abs(v(out) - held) * 1e3
  if hold_now > hold_mv
    let hold_mv = hold_now
  end

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 0.1 1g
  let run1_voltage = v(inn)
  let run1_current = i(vprobe)

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 0.1 1g

  * Tian's formula, with v = v(inn) and i = i(vprobe) of run 1 (voltage) and run 2 (current)
  let loop_gain = -1 / (1 - 1 / (2 * (run1_current * v(inn) - run1_voltage * i(vprobe)) + run1_voltage + i(vprobe)))
  let loop_db = db(loop_gain)
  let loop_deg = cph(loop_gain) * 180 / pi
  let gain_list[index] = loop_db[0]

  * A measure that finds no crossing leaves its vector at -1.
  let crossing = -1
  let crossing_deg = -1
  meas ac crossing when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1
  if crossing > 0
    let gbw_list[index] = crossing / 1e6
    let pm_list[index] = 180 + crossing_deg

    * A resonance past the crossing can lift the loop gain through 0 dB
    * again, which the first crossing's margin does not show.
    let above = 1.5 * crossing
    meas ac resonance max loop_db from=$&above to=1g
    let peak_list[index] = resonance
    if resonance > 0
      let failures = failures + 1
      echo "Error: the loop gain rises through 0 dB again, to $&resonance dB, above 1.5 times the crossing at cm = $&cm_now V"
    end
  else
    let failures = failures + 1
    echo "Error: the loop gain does not fall through 0 dB at cm = $&cm_now V"
  end
  if abs(loop_deg[0]) > 45
    let failures = failures + 1
    echo "Error: the loop gain is not in phase at 0.1 Hz at cm = $&cm_now V"
  end

  destroy all
  let index = index + 1
end

* FIGURES
let gain_min_db = vecmin(gain_list)
let gain_mid_db = gain_list[steps / 2]
let resonance_db = vecmax(peak_list)
print gain_min_db gain_mid_db hold_mv resonance_db
if failures > 0
  quit 1
end
let gbw_min_mhz = vecmin(gbw_list)
let gbw_spread_pct = 100 * (vecmax(gbw_list) - gbw_min_mhz) / gbw_min_mhz
let pm_min_deg = vecmin(pm_list)
let gbw_mid_mhz = gbw_list[steps / 2]
let pm_mid_deg = pm_list[steps / 2]
print gbw_min_mhz gbw_spread_pct pm_min_deg gbw_mid_mhz pm_mid_deg
.endc
.end
