* r2r_opamp: written by jurna.sizer in the run make netlist at commit c6a9dd7a7e20, 2026-12-25 02:33 UTC
.subckt r2r_opamp VDD VSS INP INN OUT
Xpair_n INP INN tn2 tn1 sn VSS pair_n
Xpair_p INP INN bn2 bn1 sp VDD pair_p
XMB1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=3
XMB2 vbp vbn nr VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=12
XMB3 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=4
XMB4 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=4
XMS1 vbp ns vbn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=1
XMS2 ns vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 m=1
XMS3 ns vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=4
XMPT sp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=64
XMPS nsw vsw sp sp sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=80
XMNM1 nsw nsw VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=16
XMNM2 sn nsw VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=16
XMP3 tn1 x1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 m=157
XMP4 tn2 x1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 m=157
XMP5 x1 vbpc tn1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=111
XMP6 xp vbpc tn2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=111
XMN3 bn1 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=42
XMN4 bn2 vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=42
XMN5 y1 vbnc bn1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=20
XMN6 yn vbnc bn2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 m=20
XMPF y1 vbabp x1 x1 sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=17
XMNF x1 vbabn y1 VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.8 m=5
XMPAB yn vbabp xp xp sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=17
XMNAB xp vbabn yn VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.8 m=5
XMPO OUT xp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=16
XMNO OUT yn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=8
XMPD1 nd1 nd1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=2
XMPD2 vbabp vbabp nd1 nd1 sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=13
XMNDS vbabp vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=12
XMND1 nd2 nd2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XMND2 vbabn vbabn nd2 VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.8 m=4
XMPDS vbabn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=16
XMFVBNC vbnc vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=12
XMNCB vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=1
XMFVBPC vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=3
XMPCB vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=1
XMFVSW vsw vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=9
XMSW vsw vsw VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 m=2
XR1 nr VSS VSS sky130_fd_pr__res_high_po W=1.41 L=259.21
XCM1 OUT tn2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=4
XCM2 OUT bn2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=4
.ends r2r_opamp
