handover: where the current switch of r2r_opamp hands the tail over, and the spare voltage of the tail and the mirror there

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vinp inp 0 0
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}

* Feedback path, set to (cm - vdd/2) at each step as in cmsweep
vhold inn out {-vdd/2}

.param cm_step=0.025
vstep step 0 {cm_step}

.control
let supply = @vsup[dc]
let steps = floor(supply / @vstep[dc] + 0.5)
let cm_list = vector(steps + 1) * supply / steps
let share_list = vector(steps + 1) * 0
let sink_list = vector(steps + 1) * 0
let tail_list = vector(steps + 1) * 0
let index = 0

* SWEEP
* The N pair's share of the two pairs' current, and VDS - VDSAT of the N pair's sink MNM2
* and of the tail MPT, at each common mode.
while index <= steps
  let cm_now = cm_list[index]
  let offset_now = cm_now - supply / 2
  alter vinp = $&cm_now
  alter vhold = $&offset_now
  op
  let p_pair = abs(@m.xdut.xpair_p.xa.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xpair_p.xb.msky130_fd_pr__pfet_01v8_lvt[id])
  let n_pair = abs(@m.xdut.xpair_n.xa.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xpair_n.xb.msky130_fd_pr__nfet_01v8_lvt[id])
  if p_pair + n_pair <= 0
    echo "Error: neither pair carries current at cm = $&cm_now V"
    quit 1
  end
  let share_list[index] = n_pair / (p_pair + n_pair)
  let sink_list[index] = v(xdut.sn) - abs(@m.xdut.xmnm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let tail_list[index] = supply - v(xdut.sp) - abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  destroy all
  let index = index + 1
end

* HAND-OVER
* The hand-over is the first common mode at which the N pair carries half the current,
* interpolated between the two steps either side.
let upper = -1
let index = steps
while index > 0
  if share_list[index] >= 0.5 & share_list[index - 1] < 0.5
    let upper = index
  end
  let index = index - 1
end
if upper < 1
  echo "Error: the switch does not hand the tail over inside the common-mode range"
  quit 1
end
let lower = upper - 1
let fraction = (0.5 - share_list[lower]) / (share_list[upper] - share_list[lower])
let handover_v = cm_list[lower] + fraction * (cm_list[upper] - cm_list[lower])
let n_start_spare_mv = 1e3 * (sink_list[lower] + fraction * (sink_list[upper] - sink_list[lower]))
let p_end_spare_mv = 1e3 * (tail_list[lower] + fraction * (tail_list[upper] - tail_list[lower]))

* TOP OF THE RANGE
* With the inputs at the supply the switch must carry the whole tail.
let switch_spare_mv = 1e3 * tail_list[steps]
let p_share_top_pct = 100 * (1 - share_list[steps])

* FIGURES
print handover_v n_start_spare_mv p_end_spare_mv switch_spare_mv p_share_top_pct
.endc
.end
