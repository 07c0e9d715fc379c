.subckt tick_latch vdd vss vref q qb eq bias start

* CROSS-COUPLED PAIR
* low-Vt devices, because at ss_cold the regular pfet is nearly off with vdd/2 on its gate
* 0.75 um2 nfet and 3.15 um2 pfet gate a side hold the offset sigma to 7 mV
* pfet 0.1 um over its minimum length: held with Vgs near 0, the 0.35 um pfet drained 14% of the
* injected step before start at ff, 105 C, and the longer one's higher Vt cuts that to 1.5%
* pfet 7 um wide keeps tau under 100 ps at ss and V_M at 0.48 vdd, and a wider one loads q and lowers the LSB
XMn1 q qb vssx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1 q qb vddx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.45 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMn2 qb q vssx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp2 qb q vddx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.45 ad=2.03 as=2.03 pd=14.58 ps=14.58

* VIRTUAL RAILS
* header and footer at twice the width that holds the drop under 50 mV at the peak regeneration current,
* because the narrower ones cost 6 ps of tau at ss, which the longer pair pfet cannot spare
XMhead vddx en_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfoot vssx en_late vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RAIL COLLAPSE TO VREF
* low-Vt gates: at ss_cold standard-Vt ones are nearly off with vref on both sides
XMcn1 vddx bias_int vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp1 vddx bias_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcn2 vssx bias_int vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp2 vssx bias_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EQUALISER
* low-Vt gates take q-qb from a full swing back under 1 uV in the 20 ns reset at ss_cold,
* so no bit carries into the next; 1 um keeps their charge small against 60 fF
XMen1 q eq_int qb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMep1 q eq_b qb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen2 q eq_int vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMep2 q eq_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen3 qb eq_int vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMep3 qb eq_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT DRIVERS
Xbias bias vss vss vdd vdd bias_int sky130_fd_sc_hd__buf_2
Xbiasb bias_int vss vss vdd vdd bias_b sky130_fd_sc_hd__inv_1
Xeq eq vss vss vdd vdd eq_int sky130_fd_sc_hd__buf_1
Xeqb eq_int vss vss vdd vdd eq_b sky130_fd_sc_hd__inv_1
Xstartb start vss vss vdd vdd start_b sky130_fd_sc_hd__inv_1

* START STAGE
* en waits for the buffered bias to fall, so the collapse switches open before the rails connect
* the header takes en_b one inverter ahead of the footer, so it is never later
Xen bias_int start_b vss vss vdd vdd en sky130_fd_sc_hd__nor2_1
Xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_2
Xfoot en_b vss vss vdd vdd en_late sky130_fd_sc_hd__inv_2
.ends tick_latch
