* stand-in for the noise_shares bench: an ideal amplifier behind two input resistors
.subckt r2r_opamp VDD VSS INP INN OUT
rp INP np 1k
rn INN nn 4k
eamp OUT VSS np nn 1e6
.ends r2r_opamp
