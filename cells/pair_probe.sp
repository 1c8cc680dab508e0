Input-pair probe: gm/ID against drain current of one 2 um finger at tt, 27 C
* Run from the project root: ngspice -b cells/pair_probe.sp
* Bias as the gm/ID letter's point: |VDS| = 0.6 V, |VSB| = 0.2 V.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vg g 0 0.5
vdn dn 0 0.8
vsn sn 0 0.2
xn05 dn g sn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
vdn1 dn1 0 0.8
xn1 dn1 g sn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
vdn2 dn2 0 0.8
xn2 dn2 g sn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2

* PMOS mirrored about ground: gate at -v(g), source -0.2 V, drain -0.8 V, body 0 V
eg gp 0 g 0 -1
vsp sp 0 -0.2
vdp dp 0 -0.8
xp05 dp gp sp 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
vdp1 dp1 0 -0.8
xp1 dp1 gp sp 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=1
vdp2 dp2 0 -0.8
xp2 dp2 gp sp 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=2

.control
dc vg 0.3 1.1 0.005
let vgs = v(g) - 0.2
let in05 = -i(vdn)
let in1 = -i(vdn1)
let in2 = -i(vdn2)
let ip05 = i(vdp)
let ip1 = i(vdp1)
let ip2 = i(vdp2)
let gn05 = deriv(in05) / in05
let gn1 = deriv(in1) / in1
let gn2 = deriv(in2) / in2
let gp05 = deriv(ip05) / ip05
let gp1 = deriv(ip1) / ip1
let gp2 = deriv(ip2) / ip2
wrdata build/probe/pair_probe.txt vgs in05 gn05 in1 gn1 in2 gn2 ip05 gp05 ip1 gp1 ip2 gp2
.endc
.end
