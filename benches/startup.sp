startup: r2r_opamp as a unity follower at 0.5 V while VDD ramps from 0 V in 10 us

* The op analysis takes the dc value and the transient the ramp.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vmid mid 0 {vdd/2}
vinp inp 0 0.5
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}

* FEEDBACK
vfb inn out 0

.control
let ramp = @vsup[pwl]
let ramp_end = ramp[2]
let stop = ramp_end + 100u
let iq_live = -1

* LIVE CURRENT
* The reference comes from its own operating point at full supply, never from the end of
* the ramp, because a dead bias settles there as well.
op
let iq_live = -i(vsup)
destroy all
if iq_live <= 0
  echo "Error: no live supply current at the operating point"
  quit 1
end
let iq_live_ua = iq_live * 1e6
print iq_live_ua

* SUPPLY RAMP
let tmax = 50n
tran 10n $&stop 0 $&tmax uic
let samples = length(time)
let out_final_v = v(out)[samples - 1]
print out_final_v
if time[samples - 1] < stop - 1n
  echo "Error: the transient stopped before the end of the window"
  quit 1
end

* SETTLING
* Each band is met where its error is at or below 0, and both are met where the larger one is.
* A run that meets both before the end of the ramp reads 0.
let current_error = abs(-i(vsup) - iq_live) / iq_live - 0.1
let output_error = abs(v(out) - v(inp)) / v(inp) - 0.1
let error = (current_error + output_error + abs(current_error - output_error)) / 2
let outside = error gt 0
let index = vector(samples)
let last = vecmax(outside * index)

* A run that is not settled at the end of the window prints the window's
* length after the ramp as its start-up time, a lower bound that fails the row.
let window_us = (stop - ramp_end) * 1e6
if last >= samples - 1
  if current_error[samples - 1] > 0
    echo "not started: the supply current is not within 10% of the live current at the end of the window"
  end
  if output_error[samples - 1] > 0
    echo "not started: the output is not within 10% of the input at the end of the window"
  end
  let startup_us = window_us
  print startup_us
  quit 0
end
let next = last + 1
let entry = time[next]
if error[last] > 0
  let entry = time[last] + (time[next] - time[last]) * error[last] / (error[last] - error[next])
end
* settled_us counts from the start of the ramp, for the log
let settled_us = entry * 1e6
print settled_us
if entry < ramp_end
  let entry = ramp_end
end

* An oscillating block can pass through both bands near the end by chance, so an entry in
* the last 10 us of the window does not count.
if entry > stop - 10u
  echo "not started: the supply current and the output enter their bands only in the last 10 us of the window"
  let startup_us = window_us
  print startup_us
  quit 0
end

* FIGURES
* The time is rounded up to whole steps of the transient. A start a fraction of a step
* after the ramp would otherwise print a few ns in us, which signoff refuses as a figure
* in the wrong unit.
let startup_us = ceil((entry - ramp_end) / tmax) * tmax * 1e6
print startup_us
.endc
.end
