swing: output headroom of r2r_opamp to each rail, open loop with 100 mV overdrive into the load at mid-supply

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vinp inp 0 {vdd/2 + 0.05}
vinn inn 0 {vdd/2 - 0.05}
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}

.control
let supply = @vsup[dc]
let above = @vinp[dc]
let below = @vinn[dc]

* An output of exactly -1 V is taken as a missing operating point.
let out_high = -1
let out_low = -1

* OUTPUT DRIVEN HIGH
op
let out_high = v(out)
destroy all

* OUTPUT DRIVEN LOW
alter vinp = $&below
alter vinn = $&above
op
let out_low = v(out)
destroy all

* FIGURES
let failures = 0
if out_high = -1
  let failures = failures + 1
  echo "Error: no operating point with the output driven high"
else
  let headroom_high_mv = (supply - out_high) * 1e3
  print headroom_high_mv
end
if out_low = -1
  let failures = failures + 1
  echo "Error: no operating point with the output driven low"
else
  let headroom_low_mv = out_low * 1e3
  print headroom_low_mv
end
if failures > 0
  quit 1
end
.endc
.end
