.subckt r2r_opamp vdd vss inp inn out
.param vth=1.2 taubias=3u live=1 iq=100u ileak=1n gmo=10m glitch=0 glitchat=50u

* BIAS
* The bias level nb steps up once VDD passes vth and follows with its own time constant.
* A dead bias (live=0) never leaves 0, in the operating point as in the transient.
bon on vss v = {live} * 0.5 * (1 + tanh((v(vdd, vss) - {vth}) / 20m))
rb on nb {taubias * 1e12}
cb nb vss 1p

* SUPPLY CURRENT
* The glitch is a late pulse of supply current, centred on glitchat and 1 us wide.
bsupply vdd vss i = {ileak} + {iq} * v(nb, vss) + {glitch} * exp(-pow((time - {glitchat}) / 1u, 2))

* OUTPUT STAGE
* A transconductor drives OUT toward INP in proportion to the bias. The output current
* returns to VSS, so it never shows in the supply current.
bout vss out i = {gmo} * v(nb, vss) * v(inp, inn)
.ends r2r_opamp
