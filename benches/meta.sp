metastable point by bisection on the injection code
.include cells/tick_core.spice
* sub-mV input steps: tighter than the default tolerance
.options reltol=1e-4
.option klu
.csparam supply={vdd}

* SUPPLY AND PHASE DRIVERS
Vdd vdd 0 {vdd}
Vbias bias_in 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
Veq eq_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vinj inj_in 0 pwl(0 0 12n 0 12.1n {vdd})
Vstart start_in 0 pwl(0 0 22n 0 22.1n {vdd})
Xbbias bias_in 0 0 vdd vdd bias sky130_fd_sc_hd__buf_2
Xbeq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
Xbinj inj_in 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2
Xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* CODE DRIVERS
Vc7 c7_in 0 0
Vc6 c6_in 0 0
Vc5 c5_in 0 0
Vc4 c4_in 0 0
Vc3 c3_in 0 0
Vc2 c2_in 0 0
Vc1 c1_in 0 0
Vc0 c0_in 0 0
Xbc7 c7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
Xbc6 c6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
Xbc5 c5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
Xbc4 c4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
Xbc3 c3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
Xbc2 c2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
Xbc1 c1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
Xbc0 c0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
Xic7 c7_in 0 0 vdd vdd code_b7 sky130_fd_sc_hd__inv_1
Xic6 c6_in 0 0 vdd vdd code_b6 sky130_fd_sc_hd__inv_1
Xic5 c5_in 0 0 vdd vdd code_b5 sky130_fd_sc_hd__inv_1
Xic4 c4_in 0 0 vdd vdd code_b4 sky130_fd_sc_hd__inv_1
Xic3 c3_in 0 0 vdd vdd code_b3 sky130_fd_sc_hd__inv_1
Xic2 c2_in 0 0 vdd vdd code_b2 sky130_fd_sc_hd__inv_1
Xic1 c1_in 0 0 vdd vdd code_b1 sky130_fd_sc_hd__inv_1
Xic0 c0_in 0 0 vdd vdd code_b0 sky130_fd_sc_hd__inv_1

* ANALOG PATH
Xdiv vdd 0 vref tap_lo tap_hi tick_divider
Xinjq vdd 0 vref tap_lo tap_hi q eq inj code7 code6 code5 code4 code3 code2 code1 code0 tick_inject
Xinjqb vdd 0 vref tap_lo tap_hi qb eq inj code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 tick_inject
Xlatch vdd 0 vref q qb eq bias start tick_latch
Xdet vdd 0 q qb stop bit tick_detect

.control
* the operating point settles the reset phase, so eq falls at 2 ns and the bit cycle's 10 ns spacing follows
set num_threads=1
let lo = 0
let hi = 255
let step = 0
* the two ends first, then eight halvings
repeat 10
  if step = 0
    let code = 0
  else
    if step = 1
      let code = 255
    else
      let code = floor((lo + hi)/2)
    end
  end
  let rest = code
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
  * alter needs no reload of the circuit, which alterparam would cost every run
  alter vc7 = $&b7*supply
  alter vc6 = $&b6*supply
  alter vc5 = $&b5*supply
  alter vc4 = $&b4*supply
  alter vc3 = $&b3*supply
  alter vc2 = $&b2*supply
  alter vc1 = $&b1*supply
  alter vc0 = $&b0*supply
  tran 10p 28n 0 50p
  let vd = v(q) - v(qb)
  meas tran vd_hold find vd at=21.9n
  meas tran bit_level find v(bit) at=28n
  let decided = bit_level gt 0.5*v(vdd)[0]
  echo "step $&code $&vd_hold $&decided"
  if step gt 1
    if decided
      let hi = code
    else
      let lo = code
    end
  end
  let step = step + 1
end
.endc
.end
