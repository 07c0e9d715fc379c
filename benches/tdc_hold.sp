TDC outputs held after stop, read when tick_ctrl would read them
.include cells/tick_tdc.spice
* KLU solves this deck about a quarter faster than the default sparse solver
.option klu

* TIMING
* stop 3 ns after start, a few laps in; the outputs are read 19 ns after stop, as tick_ctrl's capture
* edge comes 20 ns after start
.param t_start=4n
.param t_stop={t_start+3n}

* SUPPLY AND DRIVERS
Vdd vdd 0 {vdd}
Vstart start_in 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vdd})
Vstop stop_in 0 pwl(0 0 {t_stop} 0 {t_stop+0.1n} {vdd})
Vclr clr_in 0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0)
Xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
Xbstop stop_in 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
Xbclr clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* DEVICE
Xdut vdd 0 start stop clr fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a5 coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b5 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done
+ tick_tdc

* OUTPUT LOADS
* one unit MIM a pin, about a flop input
XCfine0 fine0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine1 fine1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine2 fine2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine3 fine3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine4 fine4 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine5 fine5 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine6 fine6 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine7 fine7 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfine8 fine8 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_a0 coarse_a0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_a1 coarse_a1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_a2 coarse_a2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_a3 coarse_a3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_a4 coarse_a4 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_a5 coarse_a5 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_b0 coarse_b0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_b1 coarse_b1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_b2 coarse_b2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_b3 coarse_b3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_b4 coarse_b4 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCcoarse_b5 coarse_b5 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCdone done 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
set num_threads=1
save v(vdd) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(coarse_a0) v(coarse_a1) v(coarse_a2) v(coarse_a3) v(coarse_a4) v(coarse_a5) v(coarse_b0) v(coarse_b1) v(coarse_b2) v(coarse_b3) v(coarse_b4) v(coarse_b5) v(done)
tran 50p 27n 0 50p

* WORST DISTANCE FROM A RAIL
* each output's distance from its nearer rail at 26 ns, 19 ns after stop, as a share of vdd
let worst = 0
foreach pin fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 coarse_a0 coarse_a1 coarse_a2 coarse_a3 coarse_a4 coarse_a5 coarse_b0 coarse_b1 coarse_b2 coarse_b3 coarse_b4 coarse_b5 done
  meas tran level find v($pin) at=26n
  let away = level
  if away gt v(vdd)[0]/2
    let away = v(vdd)[0] - away
  end
  if away gt worst
    let worst = away
  end
end
let hold_error_pct = 100*worst/v(vdd)[0]
echo "hold_error_pct = $&hold_error_pct"
.endc
.end
