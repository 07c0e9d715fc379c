.subckt tick_divider vdd vss vref tap_lo tap_hi

* STRING
* 40 equal units keep the taps ratiometric across res corners and temperature.
* 2.7 um at 1.41 um wide is about 900 ohm a unit, 50 uA in the string at tt.
* vref splits the two middle units, so each tap sees about 0.9 kohm to the decoupled vref and
* settles in a few ns without a capacitor of its own.
XR1 vdd upper1 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR5 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR6 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR7 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR8 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR9 upper8 upper9 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR10 upper9 upper10 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR11 upper10 upper11 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR12 upper11 upper12 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR13 upper12 upper13 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR14 upper13 upper14 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR15 upper14 upper15 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR16 upper15 upper16 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR17 upper16 upper17 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR18 upper17 upper18 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR19 upper18 tap_hi vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR20 tap_hi vref vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR21 vref tap_lo vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR22 tap_lo lower18 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR23 lower18 lower17 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR24 lower17 lower16 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR25 lower16 lower15 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR26 lower15 lower14 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR27 lower14 lower13 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR28 lower13 lower12 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR29 lower12 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR30 lower11 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR31 lower10 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR32 lower9 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR33 lower8 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR34 lower7 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR35 lower6 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR36 lower5 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR37 lower4 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR38 lower3 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR39 lower2 lower1 vss sky130_fd_pr__res_high_po w=1.41 l=2.7
XR40 lower1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.7

* VREF DECOUPLING
* 3.2 pF holds vref through the reset charge of q, qb and both floating nodes
XCref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends tick_divider
