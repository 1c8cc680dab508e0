noise_shares: input-referred noise of each element of r2r_opamp at 1 kHz and 100 kHz, common mode 0.75 V

.param cm=0.75
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vinp inp 0 {cm} ac 1
xdut vdd 0 inp inn out r2r_opamp
rl out mid {rload}
cl out mid {cload}

* Feedback path as in the noise bench, holding the output at mid-supply
vhold inn out {cm - vdd/2}

.control
* The last argument asks for every element's contribution. The spectrum is
* the plot made before the integrated noise.
noise v(out) vinp dec 1 1k 100k 1
setplot previous

* benches/noise_shares.py reads the contributions from this file, which is
* written before the figures join the plot
set filetype=ascii
write noise_shares.raw
let cm_v = @vinp[dc]
let vn_1k_nv = inoise_spectrum[0] * 1e9
let vn_100k_nv = inoise_spectrum[2] * 1e9
print cm_v vn_1k_nv vn_100k_nv
.endc
.end
