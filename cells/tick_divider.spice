.subckt tick_divider vdd vss vref tap_lo tap_hi

* STRING
* 42 equal units keep the taps ratiometric across res corners and temperature, 2/42 of vdd apart.
* 2.5 um at 1.41 um wide is about 860 ohm a unit, 50 uA in the string at tt.
* vref splits the two middle units, so each tap sees about 0.8 kohm to the decoupled vref and
* settles in a few ns without a capacitor of its own.
XR1 vdd upper1 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR5 upper4 upper5 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR6 upper5 upper6 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR7 upper6 upper7 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR8 upper7 upper8 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR9 upper8 upper9 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR10 upper9 upper10 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR11 upper10 upper11 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR12 upper11 upper12 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR13 upper12 upper13 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR14 upper13 upper14 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR15 upper14 upper15 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR16 upper15 upper16 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR17 upper16 upper17 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR18 upper17 upper18 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR19 upper18 upper19 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR20 upper19 tap_hi vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR21 tap_hi vref vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR22 vref tap_lo vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR23 tap_lo lower19 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR24 lower19 lower18 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR25 lower18 lower17 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR26 lower17 lower16 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR27 lower16 lower15 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR28 lower15 lower14 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR29 lower14 lower13 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR30 lower13 lower12 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR31 lower12 lower11 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR32 lower11 lower10 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR33 lower10 lower9 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR34 lower9 lower8 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR35 lower8 lower7 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR36 lower7 lower6 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR37 lower6 lower5 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR38 lower5 lower4 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR39 lower4 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR40 lower3 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR41 lower2 lower1 vss sky130_fd_pr__res_high_po w=1.41 l=2.5
XR42 lower1 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.5

* VREF DECOUPLING
* 3.2 pF holds vref through the reset charge of q, qb and both floating nodes
XCref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref3 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCref4 vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends tick_divider
