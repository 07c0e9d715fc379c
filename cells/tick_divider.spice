.subckt tick_divider vdd vss vref tap_lo tap_hi

* STRING
* 58 equal units keep the taps ratiometric across res corners and temperature, 4/58 of vdd apart.
* 4/58 centres the LSB in its window over the supply, temperature and passive crossings, with the
* whole circuit's route capacitance on q and qb.
* 1.75 um at 2.2 um wide is about 390 ohm a unit, 80 uA in the string at tt.
* vref sits two units from each tap, so each tap sees about 0.8 kohm to the decoupled vref and
* settles to 1% well inside the 9.5 ns from inj to start at ss, with no capacitor of its own.
XR1 vdd upper1 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR2 upper1 upper2 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR3 upper2 upper3 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR4 upper3 upper4 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR5 upper4 upper5 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR6 upper5 upper6 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR7 upper6 upper7 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR8 upper7 upper8 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR9 upper8 upper9 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR10 upper9 upper10 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR11 upper10 upper11 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR12 upper11 upper12 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR13 upper12 upper13 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR14 upper13 upper14 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR15 upper14 upper15 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR16 upper15 upper16 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR17 upper16 upper17 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR18 upper17 upper18 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR19 upper18 upper19 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR20 upper19 upper20 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR21 upper20 upper21 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR22 upper21 upper22 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR23 upper22 upper23 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR24 upper23 upper24 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR25 upper24 upper25 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR26 upper25 upper26 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR27 upper26 tap_hi vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR28 tap_hi mid_hi vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR29 mid_hi vref vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR30 vref mid_lo vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR31 mid_lo tap_lo vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR32 tap_lo lower26 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR33 lower26 lower25 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR34 lower25 lower24 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR35 lower24 lower23 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR36 lower23 lower22 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR37 lower22 lower21 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR38 lower21 lower20 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR39 lower20 lower19 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR40 lower19 lower18 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR41 lower18 lower17 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR42 lower17 lower16 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR43 lower16 lower15 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR44 lower15 lower14 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR45 lower14 lower13 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR46 lower13 lower12 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR47 lower12 lower11 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR48 lower11 lower10 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR49 lower10 lower9 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR50 lower9 lower8 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR51 lower8 lower7 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR52 lower7 lower6 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR53 lower6 lower5 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR54 lower5 lower4 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR55 lower4 lower3 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR56 lower3 lower2 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR57 lower2 lower1 vss sky130_fd_pr__res_high_po w=2.2 l=1.75
XR58 lower1 vss vss sky130_fd_pr__res_high_po w=2.2 l=1.75

* VREF DECOUPLING
* 3.2 pF holds vref through the reset charge of q, qb and both floating nodes
XCref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends tick_divider
