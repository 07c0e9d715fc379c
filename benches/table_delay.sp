Inverter stage delay against size and load, for the TDC ring
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8

* RING-LIKE STAGE
* wn, wp: stage widths in um; wl: nfet width of the load inverter on each output
.subckt stage in out vdd vss wn=0.42 wp=0.84 wl=0.42
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMln tap out vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)}
XMlp tap out vdd vdd sky130_fd_pr__pfet_01v8 w={2*wl} l=0.15 ad={0.58*wl} as={0.58*wl} pd={2*(2*wl+0.29)} ps={2*(2*wl+0.29)}
.ends stage

* NAND STAGE, OTHER INPUT HIGH
* wn applies to both series nfets
.subckt nand_stage in out vdd vss wn=0.84 wp=0.84 wl=0.42
XMn1 out in mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMn2 mid vdd vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMp2 out vdd vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMln tap out vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*(wl+0.29)} ps={2*(wl+0.29)}
XMlp tap out vdd vdd sky130_fd_pr__pfet_01v8 w={2*wl} l=0.15 ad={0.58*wl} as={0.58*wl} pd={2*(2*wl+0.29)} ps={2*(2*wl+0.29)}
.ends nand_stage

* CHAIN OF EIGHT
* stages 1 and 2 shape the edge, 3 to 6 are measured, 7 and 8 load the last one like a ring
.subckt chain in vdd vss wn=0.42 wp=0.84 wl=0.42
X1 in n1 vdd vss stage wn={wn} wp={wp} wl={wl}
X2 n1 n2 vdd vss stage wn={wn} wp={wp} wl={wl}
X3 n2 n3 vdd vss stage wn={wn} wp={wp} wl={wl}
X4 n3 n4 vdd vss stage wn={wn} wp={wp} wl={wl}
X5 n4 n5 vdd vss stage wn={wn} wp={wp} wl={wl}
X6 n5 n6 vdd vss stage wn={wn} wp={wp} wl={wl}
X7 n6 n7 vdd vss stage wn={wn} wp={wp} wl={wl}
X8 n7 n8 vdd vss stage wn={wn} wp={wp} wl={wl}
.ends chain

* CHAIN WITH A NAND AS STAGE 4
.subckt nand_chain in vdd vss wnand=0.84
X1 in n1 vdd vss stage
X2 n1 n2 vdd vss stage
X3 n2 n3 vdd vss stage
X4 n3 n4 vdd vss nand_stage wn={wnand}
X5 n4 n5 vdd vss stage
X6 n5 n6 vdd vss stage
.ends nand_chain

* SUPPLY AND EDGE
Vdd vdd 0 {vdd}
Vin in_src 0 pulse(0 {vdd} 100p 100p 100p 1.4n 3n)
Xdrive in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* SIZE SWEEP, PFET TWICE THE NFET, LOAD 1 TO 4 MINIMUM GATES
Xs1l1 in vdd 0 chain wn=0.42 wp=0.84 wl=0.42
Xs1l2 in vdd 0 chain wn=0.42 wp=0.84 wl=0.84
Xs1l3 in vdd 0 chain wn=0.42 wp=0.84 wl=1.26
Xs1l4 in vdd 0 chain wn=0.42 wp=0.84 wl=1.68
Xs2l1 in vdd 0 chain wn=0.65 wp=1.3 wl=0.42
Xs2l2 in vdd 0 chain wn=0.65 wp=1.3 wl=0.84
Xs2l3 in vdd 0 chain wn=0.65 wp=1.3 wl=1.26
Xs2l4 in vdd 0 chain wn=0.65 wp=1.3 wl=1.68
Xs3l1 in vdd 0 chain wn=1 wp=2 wl=0.42
Xs3l2 in vdd 0 chain wn=1 wp=2 wl=0.84
Xs3l3 in vdd 0 chain wn=1 wp=2 wl=1.26
Xs3l4 in vdd 0 chain wn=1 wp=2 wl=1.68
Xs4l1 in vdd 0 chain wn=1.5 wp=3 wl=0.42
Xs4l2 in vdd 0 chain wn=1.5 wp=3 wl=0.84
Xs4l3 in vdd 0 chain wn=1.5 wp=3 wl=1.26
Xs4l4 in vdd 0 chain wn=1.5 wp=3 wl=1.68

* PFET RATIO AT MINIMUM SIZE, ONE LOAD GATE
Xr1 in vdd 0 chain wn=0.42 wp=0.63 wl=0.42
Xr2 in vdd 0 chain wn=0.42 wp=1.05 wl=0.42
Xr3 in vdd 0 chain wn=0.42 wp=1.26 wl=0.42

* NAND NFET WIDTH
Xn1 in vdd 0 nand_chain wnand=0.42
Xn2 in vdd 0 nand_chain wnand=0.63
Xn3 in vdd 0 nand_chain wnand=0.84

.control
set num_threads=1
tran 1p 3.2n 0 2p
let vh = 0.5*v(vdd)[0]

* stage delay over four stages, both edges; rise and fall of one stage from the middle pair
foreach chain s1l1 s1l2 s1l3 s1l4 s2l1 s2l2 s2l3 s2l4 s3l1 s3l2 s3l3 s3l4 s4l1 s4l2 s4l3 s4l4 r1 r2 r3
  meas tran four_r trig v(x{$chain}.n2) val=$&vh rise=1 targ v(x{$chain}.n6) val=$&vh rise=1
  meas tran four_f trig v(x{$chain}.n2) val=$&vh fall=1 targ v(x{$chain}.n6) val=$&vh fall=1
  meas tran one_r trig v(x{$chain}.n4) val=$&vh fall=1 targ v(x{$chain}.n5) val=$&vh rise=1
  meas tran one_f trig v(x{$chain}.n4) val=$&vh rise=1 targ v(x{$chain}.n5) val=$&vh fall=1
  let stage_ps = 1e12*(four_r + four_f)/8
  let rise_ps = 1e12*one_r
  let fall_ps = 1e12*one_f
  echo "row $chain $&stage_ps $&rise_ps $&fall_ps"
end

* the NAND's own delay against the inverter before it
foreach chain n1 n2 n3
  meas tran nand_r trig v(x{$chain}.n3) val=$&vh fall=1 targ v(x{$chain}.n4) val=$&vh rise=1
  meas tran nand_f trig v(x{$chain}.n3) val=$&vh rise=1 targ v(x{$chain}.n4) val=$&vh fall=1
  meas tran inv_r trig v(x{$chain}.n2) val=$&vh fall=1 targ v(x{$chain}.n3) val=$&vh rise=1
  meas tran inv_f trig v(x{$chain}.n2) val=$&vh rise=1 targ v(x{$chain}.n3) val=$&vh fall=1
  let nand_ps = 1e12*(nand_r + nand_f)/2
  let inv_ps = 1e12*(inv_r + inv_f)/2
  echo "nand $chain $&nand_ps $&inv_ps"
end
.endc
.end
