latch regeneration time constant from t_d at two input steps
.include cells/tick_latch.spice
.include cells/tick_inject.spice
.include cells/tick_divider.spice
.include cells/tick_detect.spice
* sub-mV input steps: tighter than the default tolerance
.options reltol=1e-4
.param c7=1 c6=0 c5=0 c4=0 c3=0 c2=0 c1=1 c0=0
.csparam half={vdd/2}
.csparam detector_v={0.3*vdd}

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
Vc7 c7_in 0 {c7*vdd}
Vc6 c6_in 0 {c6*vdd}
Vc5 c5_in 0 {c5*vdd}
Vc4 c4_in 0 {c4*vdd}
Vc3 c3_in 0 {c3*vdd}
Vc2 c2_in 0 {c2*vdd}
Vc1 c1_in 0 {c1*vdd}
Vc0 c0_in 0 {c0*vdd}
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
* the TDC's stop input as the detector's load
Xstopload stop 0 0 vdd vdd stop_load sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1
* code 130 (about 1 mV at q-qb), then code 150 (about 10 mV)
tran 5p 30n 0 5p
let vd = v(q) - v(qb)
meas tran dv_small find vd at=21.9n
meas tran td_small trig v(start) val=$&half rise=1 targ v(stop) val=$&half rise=1
let cm = 0.5*(v(q) + v(qb))
meas tran cm_min min cm from=22n to=28n
alterparam c4 = 1
alterparam c2 = 1
reset
tran 5p 30n 0 5p
let vd = v(q) - v(qb)
meas tran dv_large find vd at=21.9n
meas tran td_large trig v(start) val=$&half rise=1 targ v(stop) val=$&half rise=1
let tau_ps = 1e12*(tran1.td_small - td_large)/ln(dv_large/tran1.dv_small)
let cm_min_v = tran1.cm_min
echo "tau_ps = $&tau_ps"
echo "cm_min_v = $&cm_min_v"
.endc
.end
