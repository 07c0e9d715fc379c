.subckt tick_inject vdd vss vref tap_lo tap_hi out eq inj code7 code6 code5 code4 code3 code2 code1 code0

* INPUT DRIVERS
* sel and sel_b gate the bottom-plate switches of each bit, high only while inj and code are both high.
* Size-1 cells move even bit 7's 70 fF of gate in about 1 ns at ss, -40 C, well before start.
Xnand7 code7 inj vss vss vdd vdd sel_b7 sky130_fd_sc_hd__nand2_1
Xinv7 sel_b7 vss vss vdd vdd sel7 sky130_fd_sc_hd__inv_1
Xnand6 code6 inj vss vss vdd vdd sel_b6 sky130_fd_sc_hd__nand2_1
Xinv6 sel_b6 vss vss vdd vdd sel6 sky130_fd_sc_hd__inv_1
Xnand5 code5 inj vss vss vdd vdd sel_b5 sky130_fd_sc_hd__nand2_1
Xinv5 sel_b5 vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_1
Xnand4 code4 inj vss vss vdd vdd sel_b4 sky130_fd_sc_hd__nand2_1
Xinv4 sel_b4 vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_1
Xnand3 code3 inj vss vss vdd vdd sel_b3 sky130_fd_sc_hd__nand2_1
Xinv3 sel_b3 vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1
Xnand2 code2 inj vss vss vdd vdd sel_b2 sky130_fd_sc_hd__nand2_1
Xinv2 sel_b2 vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
Xnand1 code1 inj vss vss vdd vdd sel_b1 sky130_fd_sc_hd__nand2_1
Xinv1 sel_b1 vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
Xnand0 code0 inj vss vss vdd vdd sel_b0 sky130_fd_sc_hd__nand2_1
Xinv0 sel_b0 vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_1
Xeqb eq vss vss vdd vdd eq_b sky130_fd_sc_hd__inv_1
Xeqd eq_b vss vss vdd vdd eq_d sky130_fd_sc_hd__inv_1

* BOTTOM-PLATE SWITCHES
* Low-Vt transmission gates, because standard-Vt gates reach megohms at mid-rail at ss, 1.62 V, -40 C.
* Widths follow the group's capacitance down to bit 4, and are twice what the units alone need, because
* the drawn bottom-plate wiring adds 30% to bit 7 and up to 3.4 times the units' own capacitance to bits 3 to 0.
* bit 7: 24 um for 128 units
XMhn7 bot7 sel7 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMhp7 bot7 sel_b7 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMln7 bot7 sel_b7 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMlp7 bot7 sel7 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* bit 6: 12 um for 64 units
XMhn6 bot6 sel6 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMhp6 bot6 sel_b6 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMln6 bot6 sel_b6 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMlp6 bot6 sel6 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* bit 5: 6 um for 32 units
XMhn5 bot5 sel5 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMhp5 bot5 sel_b5 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMln5 bot5 sel_b5 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp5 bot5 sel5 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* bit 4: 3 um for 16 units
XMhn4 bot4 sel4 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMhp4 bot4 sel_b4 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMln4 bot4 sel_b4 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlp4 bot4 sel4 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bit 3: 1.5 um
XMhn3 bot3 sel3 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMhp3 bot3 sel_b3 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMln3 bot3 sel_b3 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMlp3 bot3 sel3 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* bit 2: 1.5 um
XMhn2 bot2 sel2 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMhp2 bot2 sel_b2 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMln2 bot2 sel_b2 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMlp2 bot2 sel2 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* bit 1: 1.5 um
XMhn1 bot1 sel1 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMhp1 bot1 sel_b1 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMln1 bot1 sel_b1 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMlp1 bot1 sel1 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* bit 0: 1.5 um
XMhn0 bot0 sel0 tap_hi vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMhp0 bot0 sel_b0 tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMln0 bot0 sel_b0 tap_lo vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMlp0 bot0 sel0 tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* RESET OF THE FLOATING NODE
* 8 um puts the time constant of about 0.9 pF under 3 ns at ss, -40 C, so no residue of the last bit
* survives the 20 ns reset
XMrn f eq_d vref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrp f eq_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SERIES COUPLING CAPACITOR
* 30 fF is above the node capacitance of the collapsed latch and the detector (about 20 fF), so the
* coupling ratio sits near 0.6 and moves less with the cap corner than it would at 0.5.
* The bottom plate goes on f, so its parasitic loads f and not q.
XCs out f sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75

* TERMINATION UNIT
XCt f tap_lo sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 7, 128 UNITS
XC7_0 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_1 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_2 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_3 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_4 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_5 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_6 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_7 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_8 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_9 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_10 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_11 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_12 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_13 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_14 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_15 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_16 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_17 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_18 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_19 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_20 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_21 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_22 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_23 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_24 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_25 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_26 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_27 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_28 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_29 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_30 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_31 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_32 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_33 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_34 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_35 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_36 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_37 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_38 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_39 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_40 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_41 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_42 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_43 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_44 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_45 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_46 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_47 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_48 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_49 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_50 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_51 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_52 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_53 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_54 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_55 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_56 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_57 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_58 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_59 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_60 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_61 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_62 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_63 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_64 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_65 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_66 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_67 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_68 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_69 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_70 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_71 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_72 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_73 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_74 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_75 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_76 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_77 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_78 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_79 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_80 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_81 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_82 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_83 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_84 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_85 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_86 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_87 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_88 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_89 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_90 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_91 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_92 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_93 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_94 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_95 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_96 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_97 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_98 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_99 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_100 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_101 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_102 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_103 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_104 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_105 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_106 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_107 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_108 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_109 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_110 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_111 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_112 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_113 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_114 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_115 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_116 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_117 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_118 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_119 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_120 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_121 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_122 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_123 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_124 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_125 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_126 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_127 f bot7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 6, 64 UNITS
XC6_0 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_1 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_2 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_3 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_4 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_5 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_6 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_7 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_8 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_9 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_10 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_11 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_12 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_13 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_14 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_15 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_16 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_17 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_18 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_19 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_20 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_21 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_22 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_23 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_24 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_25 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_26 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_27 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_28 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_29 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_30 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_31 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_32 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_33 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_34 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_35 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_36 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_37 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_38 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_39 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_40 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_41 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_42 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_43 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_44 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_45 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_46 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_47 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_48 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_49 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_50 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_51 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_52 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_53 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_54 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_55 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_56 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_57 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_58 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_59 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_60 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_61 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_62 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_63 f bot6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 5, 32 UNITS
XC5_0 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_1 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_2 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_3 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_4 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_5 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_6 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_7 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_8 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_9 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_10 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_11 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_12 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_13 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_14 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_15 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_16 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_17 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_18 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_19 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_20 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_21 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_22 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_23 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_24 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_25 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_26 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_27 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_28 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_29 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_30 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_31 f bot5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 4, 16 UNITS
XC4_0 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_1 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_2 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_3 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_4 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_5 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_6 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_7 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_8 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_9 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_10 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_11 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_12 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_13 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_14 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_15 f bot4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 3, 8 UNITS
XC3_0 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_1 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_2 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_3 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_4 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_5 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_6 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_7 f bot3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 2, 4 UNITS
XC2_0 f bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_1 f bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_2 f bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_3 f bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 1, 2 UNITS
XC1_0 f bot1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_1 f bot1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* BIT 0, 1 UNIT
XC0_0 f bot0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends tick_inject
