latch regeneration time constant from t_d about the latch's own balance point
.include build/extracted/tick_latch.spice
.include build/extracted/tick_inject.spice
.include cells/tick_divider.spice
.include cells/tick_detect.spice
* sub-mV input steps: tighter than the default tolerance
.options reltol=1e-4
.option klu
.csparam half={vdd/2}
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

* STOP LOAD
* the TDC's own stop input: its clock buffer, the ring-enable NOR's pair, and the wire to it
Xstopbuf stop 0 0 vdd vdd stop_s sky130_fd_sc_hd__clkbuf_4
XMstopn en_load stop 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstopp en_load stop enp_load vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMstopr enp_load 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCstop stop 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=1

.control
set num_threads=1
let lo = 0
let hi = 255
let near_low = 0
let near_high = 0
let step = 0

* BISECTION, THEN FIT POINTS
* the two ends and eight halvings find the balance code with coarse steps, since only the bit counts;
* then t_d is timed with 10 ps steps 2 and 24 codes beyond the two codes that bracket it
* The fit points take the trapezoidal rule, which holds tau to 0.02 ps at 10 ps steps where gear
* needs 5 ps steps (gear at 10 ps reads tau 0.3% low).
repeat 14
  if step = 0
    let code = 0
  end
  if step = 1
    let code = 255
  end
  if step gt 1
    let code = floor((lo + hi)/2)
  end
  if step = 10
    let near_low = lo
    let near_high = hi
    let code = near_low - 2
  end
  if step = 11
    let code = near_high + 2
  end
  if step = 12
    let code = near_low - 24
  end
  if step = 13
    let code = near_high + 24
  end
  if code lt 0
    let code = 0
  end
  if code gt 255
    let code = 255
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
  if step lt 10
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
  else
    option method=trap
    tran 10p 27n 0 10p
    let vd = v(q) - v(qb)
    let cm = 0.5*(v(q) + v(qb))
    let td = -1
    meas tran vd_hold find vd at=21.9n
    meas tran td trig v(start) val=$&half rise=1 targ v(stop) val=$&half rise=1
    meas tran cm_min min cm from=22n to=27n
    meas tran bit_level find v(bit) at=27n
    let decided = bit_level gt 0.5*v(vdd)[0]
    echo "point $&code $&vd_hold $&td $&cm_min $&decided"
  end
  let step = step + 1
end
.endc
.end
