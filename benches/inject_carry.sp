injection steps at the major carries with the latch held collapsed
.include build/extracted/tick_latch.spice
.include build/extracted/tick_inject.spice
.include cells/tick_divider.spice
.include cells/tick_detect.spice
.include cells/tick_wires.spice
.option klu
.csparam supply={vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* PHASES
* The operating point holds the reset phase, eq falls at 2 ns and inj rises 10 ns later, as in the bit cycle.
Veq eq_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vinj inj_in 0 pwl(0 0 12n 0 12.1n {vdd})
Vbias bias_in 0 {vdd}
Vstart start_in 0 0
Xbeq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
Xbinj inj_in 0 0 vdd vdd inj sky130_fd_sc_hd__buf_4
Xbbias bias_in 0 0 vdd vdd bias sky130_fd_sc_hd__buf_1
Xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

* CODE
* Each line, ~code included, has its own level and a 5 kohm series resistor in place of a kit gate.
Vc7 code7_in 0 0
Vc6 code6_in 0 0
Vc5 code5_in 0 0
Vc4 code4_in 0 0
Vc3 code3_in 0 0
Vc2 code2_in 0 0
Vc1 code1_in 0 0
Vc0 code0_in 0 0
Vcb7 code_b7_in 0 {vdd}
Vcb6 code_b6_in 0 {vdd}
Vcb5 code_b5_in 0 {vdd}
Vcb4 code_b4_in 0 {vdd}
Vcb3 code_b3_in 0 {vdd}
Vcb2 code_b2_in 0 {vdd}
Vcb1 code_b1_in 0 {vdd}
Vcb0 code_b0_in 0 {vdd}
XRc7 code7_in code7 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc6 code6_in code6 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc5 code5_in code5 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc4 code4_in code4 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc3 code3_in code3 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc2 code2_in code2 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc1 code1_in code1 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc0 code0_in code0 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb7 code_b7_in code_b7 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb6 code_b6_in code_b6 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb5 code_b5_in code_b5 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb4 code_b4_in code_b4 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb3 code_b3_in code_b3 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb2 code_b2_in code_b2 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb1 code_b1_in code_b1 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb0 code_b0_in code_b0 0 sky130_fd_pr__res_high_po w=0.35 l=4

* BLOCKS
Xdivider vdd 0 vref tap_lo tap_hi tick_divider
Xinject_q vdd 0 vref tap_lo tap_hi q eq inj code7 code6 code5 code4 code3 code2 code1 code0 tick_inject
Xinject_qb vdd 0 vref tap_lo tap_hi qb eq inj code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 tick_inject
Xlatch vdd 0 vref q qb eq bias start tick_latch
Xdetect vdd 0 q qb stop bit tick_detect

* WIRE LOADS
* the whole circuit's routes between these blocks
Xwires 0 q qb vref tap_lo tap_hi eq bias start inj stop bit
+ code7 code6 code5 code4 code3 code2 code1 code0 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ tick_wires_latch

.control
set num_threads=1
save q qb

* CODES
* The two ends set the LSB, then both sides of the carries of bits 5, 6 and 7, bit 6 also with bit 7 set.
* Each code is its own bit cycle from the operating point, so no code inherits the last one's charge.
foreach code 0 255 31 32 63 64 127 128 191 192
  let rest = $code
  let b7 = floor(rest/128)
  let rest = rest - 128*b7
  let b6 = floor(rest/64)
  let rest = rest - 64*b6
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  * alter needs no reload of the circuit, which alterparam would cost every code
  alter vc7 = $&b7*supply
  alter vcb7 = (1 - $&b7)*supply
  alter vc6 = $&b6*supply
  alter vcb6 = (1 - $&b6)*supply
  alter vc5 = $&b5*supply
  alter vcb5 = (1 - $&b5)*supply
  alter vc4 = $&b4*supply
  alter vcb4 = (1 - $&b4)*supply
  alter vc3 = $&b3*supply
  alter vcb3 = (1 - $&b3)*supply
  alter vc2 = $&b2*supply
  alter vcb2 = (1 - $&b2)*supply
  alter vc1 = $&b1*supply
  alter vcb1 = (1 - $&b1)*supply
  alter vc0 = $&b0*supply
  alter vcb0 = (1 - $&b0)*supply

  * Vd is taken 9.5 ns after inj, where start would rise, with the 0.5 ns step of the staircase
  tran 0.5n 22n 0 0.5n
  let vd = v(q) - v(qb)
  meas tran vd_held find vd at=21.5n
  echo "carry $code $&vd_held"
end
.endc
.end
