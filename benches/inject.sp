injection staircase over all 256 codes with the latch held collapsed
.include build/extracted/tick_latch.spice
.include build/extracted/tick_inject.spice
.include cells/tick_divider.spice
.include cells/tick_detect.spice
.include cells/tick_wires.spice
.param period=40n
.option klu

* SUPPLY
Vdd vdd 0 {vdd}

* PHASES
* A 40 ns cycle a code: eq high for 20 ns, eq falls, and inj rises 10 ns later.
* The cycle ends 10 ns after inj, just after the moment start would rise, because the collapsed latch
* slowly discharges Vd at fast, hot corners and a later sample would not be what the latch resolves.
* The first cycle only warms up.
Veq eq_in 0 pwl(0 {vdd} 0.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd}) r=0.1n
Vinj inj_in 0 pwl(0 0 0.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0) r=0.1n
Vbias bias_in 0 pwl(0 {vdd} 1n {vdd})
Vstart start_in 0 pwl(0 0 1n 0)
Xbeq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
Xbinj inj_in 0 0 vdd vdd inj sky130_fd_sc_hd__buf_4
Xbbias bias_in 0 0 vdd vdd bias sky130_fd_sc_hd__buf_1
Xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_1

* CODE
* Bit i is a square wave of period 2^(i+1) cycles, so the code counts up once a cycle after the first.
* It moves 1 ns after eq rises, once inj has fallen inside the block, so no select line glitches.
* Each line, ~code included, has its own source and a 5 kohm series resistor, which saves the
* simulation 16 kit gates that would only drive inputs.
Vc0 code0_in 0 pwl(0 0 1.1n 0 {1*period+1n} 0 {1*period+1.1n} {vdd} {2*period+1n} {vdd} {2*period+1.1n} 0) r=1.1n td={period}
Vc1 code1_in 0 pwl(0 0 1.1n 0 {2*period+1n} 0 {2*period+1.1n} {vdd} {4*period+1n} {vdd} {4*period+1.1n} 0) r=1.1n td={period}
Vc2 code2_in 0 pwl(0 0 1.1n 0 {4*period+1n} 0 {4*period+1.1n} {vdd} {8*period+1n} {vdd} {8*period+1.1n} 0) r=1.1n td={period}
Vc3 code3_in 0 pwl(0 0 1.1n 0 {8*period+1n} 0 {8*period+1.1n} {vdd} {16*period+1n} {vdd} {16*period+1.1n} 0) r=1.1n td={period}
Vc4 code4_in 0 pwl(0 0 1.1n 0 {16*period+1n} 0 {16*period+1.1n} {vdd} {32*period+1n} {vdd} {32*period+1.1n} 0) r=1.1n td={period}
Vc5 code5_in 0 pwl(0 0 1.1n 0 {32*period+1n} 0 {32*period+1.1n} {vdd} {64*period+1n} {vdd} {64*period+1.1n} 0) r=1.1n td={period}
Vc6 code6_in 0 pwl(0 0 1.1n 0 {64*period+1n} 0 {64*period+1.1n} {vdd} {128*period+1n} {vdd} {128*period+1.1n} 0) r=1.1n td={period}
Vc7 code7_in 0 pwl(0 0 1.1n 0 {128*period+1n} 0 {128*period+1.1n} {vdd} {256*period+1n} {vdd} {256*period+1.1n} 0) r=1.1n td={period}
Vcb0 code_b0_in 0 pwl(0 {vdd} 1.1n {vdd} {1*period+1n} {vdd} {1*period+1.1n} 0 {2*period+1n} 0 {2*period+1.1n} {vdd}) r=1.1n td={period}
Vcb1 code_b1_in 0 pwl(0 {vdd} 1.1n {vdd} {2*period+1n} {vdd} {2*period+1.1n} 0 {4*period+1n} 0 {4*period+1.1n} {vdd}) r=1.1n td={period}
Vcb2 code_b2_in 0 pwl(0 {vdd} 1.1n {vdd} {4*period+1n} {vdd} {4*period+1.1n} 0 {8*period+1n} 0 {8*period+1.1n} {vdd}) r=1.1n td={period}
Vcb3 code_b3_in 0 pwl(0 {vdd} 1.1n {vdd} {8*period+1n} {vdd} {8*period+1.1n} 0 {16*period+1n} 0 {16*period+1.1n} {vdd}) r=1.1n td={period}
Vcb4 code_b4_in 0 pwl(0 {vdd} 1.1n {vdd} {16*period+1n} {vdd} {16*period+1.1n} 0 {32*period+1n} 0 {32*period+1.1n} {vdd}) r=1.1n td={period}
Vcb5 code_b5_in 0 pwl(0 {vdd} 1.1n {vdd} {32*period+1n} {vdd} {32*period+1.1n} 0 {64*period+1n} 0 {64*period+1.1n} {vdd}) r=1.1n td={period}
Vcb6 code_b6_in 0 pwl(0 {vdd} 1.1n {vdd} {64*period+1n} {vdd} {64*period+1.1n} 0 {128*period+1n} 0 {128*period+1.1n} {vdd}) r=1.1n td={period}
Vcb7 code_b7_in 0 pwl(0 {vdd} 1.1n {vdd} {128*period+1n} {vdd} {128*period+1.1n} 0 {256*period+1n} 0 {256*period+1.1n} {vdd}) r=1.1n td={period}
XRc0 code0_in code0 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc1 code1_in code1 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc2 code2_in code2 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc3 code3_in code3 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc4 code4_in code4 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc5 code5_in code5 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc6 code6_in code6 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRc7 code7_in code7 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb0 code_b0_in code_b0 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb1 code_b1_in code_b1 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb2 code_b2_in code_b2 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb3 code_b3_in code_b3 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb4 code_b4_in code_b4 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb5 code_b5_in code_b5 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb6 code_b6_in code_b6 0 sky130_fd_pr__res_high_po w=0.35 l=4
XRcb7 code_b7_in code_b7 0 sky130_fd_pr__res_high_po w=0.35 l=4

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
save q qb tap_hi tap_lo

* The step is held to 0.5 ns. Longer steps leave a false overshoot of up to 1% in the recovery of the
* taps and errors near a microvolt in Vd.
tran 0.5n 10.28u 0 0.5n

* SAMPLES
* Code k owns the cycle that starts at index 80(k+1) of the 0.5 ns grid. Vd and the tap difference are
* taken 9.5 ns after inj, where start would rise (19 steps into the inj phase). The final tap difference is
* the settled one 0.5 ns before inj, the value the taps return to once the bottom plates have their charge.
linearize v(q) v(qb) v(tap_hi) v(tap_lo)
let code = vector(256)
let vd = vector(256)
let tap_start = vector(256)
let tap_final = vector(256)
let k = 0
while k < 256
  let settled = 80*k + 139
  let sample = 80*k + 159
  let vd[k] = v(q)[sample] - v(qb)[sample]
  let tap_start[k] = v(tap_hi)[sample] - v(tap_lo)[sample]
  let tap_final[k] = v(tap_hi)[settled] - v(tap_lo)[settled]
  let k = k + 1
end

* RECORD
setscale code
set wr_singlescale
set wr_vecnames
wrdata inject_staircase.txt vd tap_start tap_final
let tap_diff_mv = tap_final[0]*1e3
echo "tap_diff_mv = $&tap_diff_mv"
.endc
.end
