.subckt r2r_opamp vdd vss inp inn out
.param gmrise=100u gmfall=100u c1=10p r1=1e10 irise=1 ifall=1 r2=1 c2=1e-18 vos=0 headhigh=40m headlow=30m rout=1

* FIRST STAGE
* gm switches with INP about mid-supply, so the high level after a rising step and the low
* level after a falling one each have their own loop. The current limits set the slew rates.
bgm gm vss v = {gmfall} + ({gmrise} - {gmfall}) * 0.5 * (1 + tanh((v(inp, vss) - 0.5 * v(vdd, vss)) / 10m))
b1 vss n1 i = min(max(v(gm, vss) * (v(inp, inn) + {vos}), -{ifall}), {irise})
c1 n1 vss {c1}
r1 n1 vss {r1}

* SECOND POLE
e2 n2a vss n1 vss 1
r2 n2a n2 {r2}
c2 n2 vss {c2}

* OUTPUT STAGE
bout drive vss v = min(max(v(n2, vss), {headlow}), v(vdd, vss) - {headhigh})
rout drive out {rout}
.ends r2r_opamp
