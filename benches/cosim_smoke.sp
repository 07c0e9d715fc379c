* d_cosim port map of main_top through bridges and kit inverters
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* CLOCK
* 50 MHz from an inverter cell, so the first rising edge is at 5 ns
vclk clk_n 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xclk clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

* TDC AND LATCH INPUTS
* Static words that differ under any reversal: fine is position 3 (thermometer
* 00000000111), coarse_a 5, coarse_b 9, done 1 and bit 0, so td decodes to 2N*9+3 = 201.
aadc [clk
+ 0 0 0 0 0 0 0 0 vdd vdd vdd
+ 0 0 0 vdd 0 vdd
+ 0 0 vdd 0 0 vdd
+ vdd 0]
+ [d_clk
+ d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_done d_bit] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
* Both vectors are MSB first: the first node of a vector is its highest bit.
atick [d_clk
+ d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_done d_bit]
+ [d_eq d_bias d_start d_inj d_clr
+ d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0] tick_logic
* The path is relative to the run folder, because ngspice lowercases model strings.
.model tick_logic d_cosim simulation="ivlng" sim_args=["tick_main"] delay=100p

* OUTPUT BRIDGES AND LOADS
adac [d_eq d_bias d_start d_inj d_clr
+ d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ [eq bias start inj clr
+ c7 c6 c5 c4 c3 c2 c1 c0
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xeq eq 0 0 vdd vdd eq_n sky130_fd_sc_hd__inv_1
xbias bias 0 0 vdd vdd bias_n sky130_fd_sc_hd__inv_1
xstart start 0 0 vdd vdd start_n sky130_fd_sc_hd__inv_1
xinj inj 0 0 vdd vdd inj_n sky130_fd_sc_hd__inv_1
xclr clr 0 0 vdd vdd clr_n sky130_fd_sc_hd__inv_1
xc7 c7 0 0 vdd vdd c7_n sky130_fd_sc_hd__inv_1
xc6 c6 0 0 vdd vdd c6_n sky130_fd_sc_hd__inv_1
xc5 c5 0 0 vdd vdd c5_n sky130_fd_sc_hd__inv_1
xc4 c4 0 0 vdd vdd c4_n sky130_fd_sc_hd__inv_1
xc3 c3 0 0 vdd vdd c3_n sky130_fd_sc_hd__inv_1
xc2 c2 0 0 vdd vdd c2_n sky130_fd_sc_hd__inv_1
xc1 c1 0 0 vdd vdd c1_n sky130_fd_sc_hd__inv_1
xc0 c0 0 0 vdd vdd c0_n sky130_fd_sc_hd__inv_1
xcb7 cb7 0 0 vdd vdd cb7_n sky130_fd_sc_hd__inv_1
xcb6 cb6 0 0 vdd vdd cb6_n sky130_fd_sc_hd__inv_1
xcb5 cb5 0 0 vdd vdd cb5_n sky130_fd_sc_hd__inv_1
xcb4 cb4 0 0 vdd vdd cb4_n sky130_fd_sc_hd__inv_1
xcb3 cb3 0 0 vdd vdd cb3_n sky130_fd_sc_hd__inv_1
xcb2 cb2 0 0 vdd vdd cb2_n sky130_fd_sc_hd__inv_1
xcb1 cb1 0 0 vdd vdd cb1_n sky130_fd_sc_hd__inv_1
xcb0 cb0 0 0 vdd vdd cb0_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd clk eq eq_n inj c7 c6 c5 c4 c3 c2 c1 c0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
tran 20p 1u

* CODES
* Bit k is in its resolve phase from 165 + 80k ns, and its code is round(255 k / 95).
let half = v(vdd)[0] / 2
let k = 0
while k < 5
  let at = 175n + 80n * k
  let value = 0
  let inverse = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(c$bit) at=$&at
    meas tran level_b find v(cb$bit) at=$&at
    let value = value + weight * (level gt half)
    let inverse = inverse + weight * (level_b gt half)
    let weight = weight * 2
  end
  echo "code_bit$&k = $&value"
  echo "code_b_bit$&k = $&inverse"
  let k = k + 1
end

* EDGES
* eq rises at the reset edge of bit 1 (posedge 11, 205 ns), inj one half clock after eq falls.
meas tran clk_rise when v(clk)=half rise=11
meas tran eq_rise when v(eq)=half rise=2
meas tran eq_n_fall when v(eq_n)=half fall=2
meas tran eq_fall when v(eq)=half fall=2
meas tran inj_rise when v(inj)=half rise=2
let eq_delay_ps = (eq_rise - clk_rise) * 1e12
let inverter_ps = (eq_n_fall - eq_rise) * 1e12
let inj_after_eq_ns = (inj_rise - eq_fall) * 1e9
echo "eq_delay_ps = $&eq_delay_ps"
echo "inverter_ps = $&inverter_ps"
echo "inj_after_eq_ns = $&inj_after_eq_ns"

shell cat records.txt
.endc
.end
