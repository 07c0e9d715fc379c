TDC bin from a free-running lap, and the decoded code with stop swept over the laps where t_d lies
* KLU solves this deck about a quarter faster than the default sparse solver
.option klu

* CYCLE TIMING
* lap is the ring period, set from the first run before the sweep
.param lap=1.5n
.param t_clear={2*lap+1n}
.param t_start={t_clear+1.5n}
.param settle={lap+1n}
.param cycle={t_start+4*lap+settle}
.csparam half={vdd/2}

* SUPPLY AND DRIVERS
Vdd vdd 0 {vdd}
* stop repeats a quarter bin (lap/72) slower than start, so each cycle places it a quarter bin later, from 1.25 to
* 3 laps after start (22.5 to 54 units, past the dead time, both counters' steps and the longest t_d of the
* whole circuit). It falls just after start, so the ring never restarts before the read, and before the next
* clr, because a stop falling after the clear would clock counter B.
Vstart start_in 0 pulse(0 {vdd} {t_start} 100p 100p {cycle-t_start} {cycle})
Vstop stop_in 0 pulse(0 {vdd} {t_start+1.25*lap} 100p 100p {2.75*lap+settle+0.4n} {cycle+lap/72})
Vclr clr_in 0 pulse(0 {vdd} {t_clear} 100p 100p 1n {cycle})
Xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
Xbstop stop_in 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
Xbclr clr_in 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2

* DEVICE
Xdut vdd 0 start stop clr fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a5 coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b5 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done
+ tick_tdc

* OUTPUT LOADS
* the whole circuit's wire loads, 60 um to the logic and a flop input on every pin
Cw_fine0 fine0 0 9f
Cw_fine1 fine1 0 9f
Cw_fine2 fine2 0 9f
Cw_fine3 fine3 0 9f
Cw_fine4 fine4 0 9f
Cw_fine5 fine5 0 9f
Cw_fine6 fine6 0 9f
Cw_fine7 fine7 0 9f
Cw_fine8 fine8 0 9f
Cw_coarse_a0 coarse_a0 0 9f
Cw_coarse_a1 coarse_a1 0 9f
Cw_coarse_a2 coarse_a2 0 9f
Cw_coarse_a3 coarse_a3 0 9f
Cw_coarse_a4 coarse_a4 0 9f
Cw_coarse_a5 coarse_a5 0 9f
Cw_coarse_b0 coarse_b0 0 9f
Cw_coarse_b1 coarse_b1 0 9f
Cw_coarse_b2 coarse_b2 0 9f
Cw_coarse_b3 coarse_b3 0 9f
Cw_coarse_b4 coarse_b4 0 9f
Cw_coarse_b5 coarse_b5 0 9f
Cw_done done 0 9f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FREE-RUNNING LAP
* rising crossings of tap 0 from 0.5 ns after start to the first stop, interpolated between samples
save v(xdut.x0) v(vdd)
tran 10p 8.5n 0 10p
let vh = 0.5*v(vdd)
let n = length(time)
let v0 = v(xdut.x0)[0,n-2]
let v1 = v(xdut.x0)[1,n-1]
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let up = (v0 lt vh[0,n-2]) * (v1 ge vh[0,n-2]) * (t0 gt 6n)
let slope = up*(v1 - v0) + (1 - up)
let cross = t0 + (vh[0,n-2] - v0)*(t1 - t0)/slope
let first = vecmin(up*cross + (1 - up))
let last = vecmax(up*cross)
let laps = mean(up)*length(up) - 1
let period = (last - first)/laps
let bin_ps = 1e12*period/18
let range_ns = 1e9*64*period
echo "bin_ps = $&bin_ps"
echo "range_ns = $&range_ns"

* STOP SWEEP
* 14N steps, read once a cycle just before start falls; cycle here is the .param cycle at the measured lap.
* The first cycle's start-to-stop time at the pins gives the skew of the two drivers for the decode origin.
alterparam lap = $&period
reset
let cycle = 7*period + 3.5e-9
let stop_time = 126*cycle + 0.05e-9
save v(start) v(stop) v(vdd) v(done) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8)
+ v(coarse_a0) v(coarse_a1) v(coarse_a2) v(coarse_a3) v(coarse_a4) v(coarse_a5)
+ v(coarse_b0) v(coarse_b1) v(coarse_b2) v(coarse_b3) v(coarse_b4) v(coarse_b5)
tran $&cycle $&stop_time
meas tran pin_delay trig v(start) val=$&half rise=1 targ v(stop) val=$&half rise=1
let lap_time = tran1.period
echo "timing $&lap_time $&pin_delay"
linearize v(vdd) v(done) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8)
+ v(coarse_a0) v(coarse_a1) v(coarse_a2) v(coarse_a3) v(coarse_a4) v(coarse_a5)
+ v(coarse_b0) v(coarse_b1) v(coarse_b2) v(coarse_b3) v(coarse_b4) v(coarse_b5)
wrdata tdc_sweep.txt v(vdd) v(done) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8)
+ v(coarse_a0) v(coarse_a1) v(coarse_a2) v(coarse_a3) v(coarse_a4) v(coarse_a5)
+ v(coarse_b0) v(coarse_b1) v(coarse_b2) v(coarse_b3) v(coarse_b4) v(coarse_b5)
.endc
.end
