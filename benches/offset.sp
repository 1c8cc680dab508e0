offset: input offset of r2r_opamp as a unity follower at mid-supply, one mismatch sample

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vinp inp 0 {vdd/2}
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}

* FEEDBACK
vfb inn out 0

.control
* An output of exactly -1 V is taken as a missing operating point.
let out_now = -1
let in_now = -1
op
let out_now = v(out)
let in_now = v(inp)
destroy all

* FIGURES
if out_now = -1
  echo "Error: no operating point"
  quit 1
end
let vos_mv = (out_now - in_now) * 1e3
print vos_mv
.endc
.end
