step: slew, 0.1% settling and overshoot of r2r_opamp as a unity follower, 0.5 V steps up and down from 0.5 V

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vinp inp 0 pulse(0.5 1.0 1u 1n 1n 10u 40u)
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}

* FEEDBACK
vfb inn out 0

.control
let pulse = @vinp[pulse]
let step = pulse[1] - pulse[0]
let band = 1e-3 * step
let hold = pulse[5]
let rise_start = pulse[2]
let rise_mid = rise_start + pulse[3] / 2
let fall_start = rise_start + pulse[3] + hold
let fall_mid = fall_start + pulse[4] / 2
let stop = fall_start + pulse[4] + hold
let failures = 0

tran 1n $&stop 0 5n
let samples = length(time)
if time[samples - 1] < stop - 1n
  echo "Error: the transient stopped before the end of the second level"
  quit 1
end

* LEVELS
* Each level's final value is the output at its end.
let initial = -1
let rise_final = -1
meas tran initial find v(out) at=$&rise_start
meas tran rise_final find v(out) at=$&fall_start
let fall_final = v(out)[samples - 1]
let rise_step = rise_final - initial
let fall_step = rise_final - fall_final
let rise_late = rise_mid + hold / 2
let fall_late = fall_mid + hold / 2
let rise_late_pp = -1
let fall_late_pp = -1
meas tran rise_late_pp pp v(out) from=$&rise_late to=$&fall_start
meas tran fall_late_pp pp v(out) from=$&fall_late to=$&stop
let rise_late_mv = rise_late_pp * 1e3
let fall_late_mv = fall_late_pp * 1e3

* RISING EDGE
let rise_10 = initial + 0.1 * rise_step
let rise_90 = initial + 0.9 * rise_step
let rise_t10 = -1
let rise_t90 = -1
let rise_entry = -1
let rise_peak = -1
meas tran rise_t10 when v(out)=$&rise_10 rise=1 from=$&rise_start
meas tran rise_t90 when v(out)=$&rise_90 rise=1 from=$&rise_start
let rise_error = abs(v(out) - rise_final) - band
meas tran rise_entry when rise_error=0 cross=last from=$&rise_mid to=$&fall_start
meas tran rise_peak max v(out) from=$&rise_mid to=$&fall_start

* FALLING EDGE
let fall_10 = rise_final - 0.1 * fall_step
let fall_90 = rise_final - 0.9 * fall_step
let fall_t10 = -1
let fall_t90 = -1
let fall_entry = -1
let fall_dip = -1
meas tran fall_t10 when v(out)=$&fall_10 fall=1 from=$&fall_start
meas tran fall_t90 when v(out)=$&fall_90 fall=1 from=$&fall_start
let fall_error = abs(v(out) - fall_final) - band
meas tran fall_entry when fall_error=0 cross=last from=$&fall_mid to=$&stop
meas tran fall_dip min v(out) from=$&fall_mid to=$&stop

* SETTLED LEVELS
* A level whose output first stays in the band in its second half counts as unsettled,
* because a slow drift or an oscillation ends in the band at the end of every level.
let rise_follows = abs(rise_step - step) le 0.1 * step
let fall_follows = abs(fall_step - step) le 0.1 * step
if rise_follows & rise_t10 > 0 & rise_t90 > rise_t10 & rise_entry > 0 & rise_entry < rise_late
  let slew_rise_v_us = 0.8 * rise_step / (rise_t90 - rise_t10) / 1e6
  let settle_rise_ns = (rise_entry - rise_mid) * 1e9
  let overshoot_rise_pct = 100 * (rise_peak - rise_final) / rise_step
  if overshoot_rise_pct < 0
    let overshoot_rise_pct = 0
  end
  print slew_rise_v_us settle_rise_ns overshoot_rise_pct
else
  let failures = failures + 1
  if rise_follows
    echo "Error: the output does not settle within 0.1% after the rising step, it moves by $&rise_late_mv mV in the second half of the level"
  else
    echo "Error: the output does not follow the rising step, it ends the level at $&rise_final V and moves by $&rise_late_mv mV in its second half"
  end
end
if fall_follows & fall_t10 > 0 & fall_t90 > fall_t10 & fall_entry > 0 & fall_entry < fall_late
  let slew_fall_v_us = 0.8 * fall_step / (fall_t90 - fall_t10) / 1e6
  let settle_fall_ns = (fall_entry - fall_mid) * 1e9
  let overshoot_fall_pct = 100 * (fall_final - fall_dip) / fall_step
  if overshoot_fall_pct < 0
    let overshoot_fall_pct = 0
  end
  print slew_fall_v_us settle_fall_ns overshoot_fall_pct
else
  let failures = failures + 1
  if fall_follows
    echo "Error: the output does not settle within 0.1% after the falling step, it moves by $&fall_late_mv mV in the second half of the level"
  else
    echo "Error: the output does not follow the falling step, it ends the level at $&fall_final V and moves by $&fall_late_mv mV in its second half"
  end
end
if failures > 0
  quit 1
end

* WORST OF BOTH EDGES
let slew_v_us = slew_rise_v_us
if slew_fall_v_us < slew_v_us
  let slew_v_us = slew_fall_v_us
end
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_ns
  let settle_ns = settle_fall_ns
end
let overshoot_pct = overshoot_rise_pct
if overshoot_fall_pct > overshoot_pct
  let overshoot_pct = overshoot_fall_pct
end
print slew_v_us settle_ns overshoot_pct

* PEAK CURRENTS
* The router sizes the supply and output wires from these
* The load's current, through its resistor and its capacitor
let out_current = abs((v(out) - v(mid)) / @rl[resistance] + @cl[capacitance] * deriv(v(out)))
let supply_current = abs(i(vsup))
let out_peak_ma = vecmax(out_current) * 1e3
let supply_peak_ma = vecmax(supply_current) * 1e3
print out_peak_ma supply_peak_ma
.endc
.end
