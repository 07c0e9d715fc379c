* q and qb are ports only so that a testbench can reach the latch nodes.
* The model tick_logic (d_cosim) is defined by the deck that includes this file.
.subckt tick_core vdd vss clk q qb

* ANALOG BLOCKS
Xdiv vdd vss vref tap_lo tap_hi tick_divider
Xinjq vdd vss vref tap_lo tap_hi q eq inj code7 code6 code5 code4 code3 code2 code1 code0 tick_inject
Xinjqb vdd vss vref tap_lo tap_hi qb eq inj code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 tick_inject
Xlatch vdd vss vref q qb eq bias start tick_latch
Xdet vdd vss q qb stop bit tick_detect
Xtdc vdd vss start stop clr fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a5 coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b5 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0
+ done tick_tdc

* CLOCK INPUT
Xclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_2

* WIRE LOADS
* routes between blocks, shared with the injection benches
Xwires_latch vss q qb vref tap_lo tap_hi eq bias start inj stop bit
+ code7 code6 code5 code4 code3 code2 code1 code0 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
+ tick_wires_latch
Xwires_tdc vss clr fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a5 coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b5 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done clk_buf
+ tick_wires_tdc

* LOGIC
* Inputs and outputs are one vector each, highest bit first.
Asense [clk_buf fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a5 coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0
+ coarse_b5 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done bit]
+ [d_clk d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_done d_bit] sense
Alogic [d_clk d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_done d_bit]
+ [d_eq d_bias d_start d_inj d_clr d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0] tick_logic
Adrive [d_eq d_bias d_start d_inj d_clr d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_cb7 d_cb6 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0]
+ [eq bias start inj clr code7 code6 code5 code4 code3 code2 code1 code0
+ code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0] drive
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* 100 ps edges into the blocks' own kit-cell drivers
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends tick_core
