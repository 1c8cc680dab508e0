margins: saturation margin VDS - VDSAT of every device in the signal path of r2r_opamp over the input common mode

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

* A pair conducts while it carries at least this share of the tail current.
.param conducting=0.1
vconducting conducting 0 {conducting}

.control
let supply = @vsup[dc]
let floor_share = @vconducting[dc]
let steps = floor(supply / @vstep[dc] + 0.5)
let cm_list = vector(steps + 1) * supply / steps
let hold_mv = 0

* Device order: mn1 mn2 mp1 mp2 mpt mps mnm2 mp3 mp4 mp5 mp6 mn3 mn4 mn5 mn6 mpo mno
let devices = 17
let margin = vector(devices) * 0
let active = vector(devices) * 0 + 1
let least = vector(devices) * 0 + 1000
let least_cm = vector(devices) * 0 - 1
let index = 0

* SWEEP
while index <= steps
  let cm_now = cm_list[index]
  let offset_now = cm_now - supply / 2
  alter vinp = $&cm_now
  alter vhold = $&offset_now
  op

  let hold_now = abs(v(out) - supply / 2) * 1e3
  if hold_now > hold_mv
    let hold_mv = hold_now
  end

  * conducting pairs
  let tail = abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8_lvt[id])
  let n_pair = abs(@m.xdut.xpair_n.xa.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xpair_n.xb.msky130_fd_pr__nfet_01v8_lvt[id])
  let p_pair = abs(@m.xdut.xpair_p.xa.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xpair_p.xb.msky130_fd_pr__pfet_01v8_lvt[id])
  if tail <= 0
    echo "Error: the tail carries no current at cm = $&cm_now V"
    quit 1
  end
  let n_on = n_pair >= floor_share * tail
  let p_on = p_pair >= floor_share * tail

  * input pairs
  let margin[0] = v(xdut.tn2) - v(xdut.sn) - abs(@m.xdut.xpair_n.xa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin[1] = v(xdut.tn1) - v(xdut.sn) - abs(@m.xdut.xpair_n.xb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin[2] = v(xdut.sp) - v(xdut.bn2) - abs(@m.xdut.xpair_p.xa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[3] = v(xdut.sp) - v(xdut.bn1) - abs(@m.xdut.xpair_p.xb.msky130_fd_pr__pfet_01v8_lvt[vdsat])

  * tail, switch and mirror
  let margin[4] = v(vdd) - v(xdut.sp) - abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[5] = v(xdut.sp) - v(xdut.nsw) - abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[6] = v(xdut.sn) - abs(@m.xdut.xmnm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])

  * summing stage
  let margin[7] = v(vdd) - v(xdut.tn1) - abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[8] = v(vdd) - v(xdut.tn2) - abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[9] = v(xdut.tn1) - v(xdut.x1) - abs(@m.xdut.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[10] = v(xdut.tn2) - v(xdut.xp) - abs(@m.xdut.xmp6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[11] = v(xdut.bn1) - abs(@m.xdut.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin[12] = v(xdut.bn2) - abs(@m.xdut.xmn4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin[13] = v(xdut.x1) - v(xdut.bn1) - abs(@m.xdut.xmn5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin[14] = v(xdut.yn) - v(xdut.bn2) - abs(@m.xdut.xmn6.msky130_fd_pr__nfet_01v8_lvt[vdsat])

  * output stage
  let margin[15] = v(vdd) - v(out) - abs(@m.xdut.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[16] = v(out) - abs(@m.xdut.xmno.msky130_fd_pr__nfet_01v8_lvt[vdsat])

  * The switch and MNM2 carry the N pair's current alone, and MNM2 sits in triode
  * with no current at the bottom of the range, so both count only while the N pair conducts.
  let active[0] = n_on
  let active[1] = n_on
  let active[2] = p_on
  let active[3] = p_on
  let active[5] = n_on
  let active[6] = n_on

  let device = 0
  while device < devices
    if active[device] & margin[device] < least[device]
      let least[device] = margin[device]
      let least_cm[device] = cm_now
    end
    let device = device + 1
  end

  destroy all
  let index = index + 1
end

* DEVICES NEVER READ
let device = 0
let unread = 0
while device < devices
  if least_cm[device] < 0
    let unread = unread + 1
  end
  let device = device + 1
end
if unread > 0
  echo "Error: $&unread devices never carry their share of the tail over the sweep"
  quit 1
end

* FIGURES
let mn1_mv = least[0] * 1e3
let mn1_cm = least_cm[0]
let mn2_mv = least[1] * 1e3
let mn2_cm = least_cm[1]
let mp1_mv = least[2] * 1e3
let mp1_cm = least_cm[2]
let mp2_mv = least[3] * 1e3
let mp2_cm = least_cm[3]
let mpt_mv = least[4] * 1e3
let mpt_cm = least_cm[4]
let mps_mv = least[5] * 1e3
let mps_cm = least_cm[5]
let mnm2_mv = least[6] * 1e3
let mnm2_cm = least_cm[6]
let mp3_mv = least[7] * 1e3
let mp3_cm = least_cm[7]
let mp4_mv = least[8] * 1e3
let mp4_cm = least_cm[8]
let mp5_mv = least[9] * 1e3
let mp5_cm = least_cm[9]
let mp6_mv = least[10] * 1e3
let mp6_cm = least_cm[10]
let mn3_mv = least[11] * 1e3
let mn3_cm = least_cm[11]
let mn4_mv = least[12] * 1e3
let mn4_cm = least_cm[12]
let mn5_mv = least[13] * 1e3
let mn5_cm = least_cm[13]
let mn6_mv = least[14] * 1e3
let mn6_cm = least_cm[14]
let mpo_mv = least[15] * 1e3
let mpo_cm = least_cm[15]
let mno_mv = least[16] * 1e3
let mno_cm = least_cm[16]
let least_mv = vecmin(least) * 1e3
print mn1_mv mn1_cm mn2_mv mn2_cm mp1_mv mp1_cm mp2_mv mp2_cm
print mpt_mv mpt_cm mps_mv mps_cm mnm2_mv mnm2_cm
print mp3_mv mp3_cm mp4_mv mp4_cm mp5_mv mp5_cm mp6_mv mp6_cm
print mn3_mv mn3_cm mn4_mv mn4_cm mn5_mv mn5_cm mn6_mv mn6_cm
print mpo_mv mpo_cm mno_mv mno_cm
print least_mv hold_mv
.endc
.end
