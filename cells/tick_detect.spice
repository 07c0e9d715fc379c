.subckt tick_detect vdd vss q qb stop bit

* SKEWED INVERTERS
* low-Vt nfet against a 0.5 um long pfet: threshold 0.32 vdd (0.35 at ss_cold), below the release dip
* a longer pfet lowers the threshold further but slows the output's rise, which is the edge that counts
XMn1 fall_q q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1 fall_q q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 fall_qb qb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 fall_qb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
* equal kit-cell loads on both sides keep q and qb balanced
Xstop fall_q fall_qb vss vss vdd vdd stop sky130_fd_sc_hd__or2_1
Xbit fall_qb vss vss vdd vdd bit_int sky130_fd_sc_hd__buf_1
Xbitdummy fall_q vss vss vdd vdd nc_dummy sky130_fd_sc_hd__buf_1
Xbitout bit_int vss vss vdd vdd bit sky130_fd_sc_hd__buf_1
.ends tick_detect
