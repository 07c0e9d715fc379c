* LATCH, ARRAYS, DIVIDER AND DETECTOR
* Routes between blocks only: the drawn latch and arrays carry their own wiring in their extracted
* netlists. met1 to met4 at about 0.12 fF/um with fringe, lengths from the floorplan of the drawn
* blocks (array 102 um by 73 um on each side of the 26 um by 34 um latch, mirrored about its axis).
.subckt tick_wires_latch vss q qb vref tap_lo tap_hi eq bias start inj stop bit
+ code7 code6 code5 code4 code3 code2 code1 code0 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0
* latch nodes: 12 um from the latch's top pins to each Cs, 8 um on to the detector, kept equal
Cw_q q vss 2.4f
Cw_qb qb vss 2.4f
* taps: along the top of both arrays, about 230 um
Cw_tap_lo tap_lo vss 28f
Cw_tap_hi tap_hi vss 28f
* vref: the arrays' pins beside the latch, the latch's bottom pin and the divider, about 110 um
Cw_vref vref vss 13f
* phases: about 100 um from the logic, and inj on to the arrays' far top corners (230 um)
Cw_eq eq vss 12f
Cw_bias bias vss 6f
Cw_start start vss 12f
Cw_inj inj vss 28f
* detector to TDC: 40 um
Cw_stop stop vss 5f
Cw_bit bit vss 5f
* code buses: 50 um a bit to the outer edge of each array
Cw_code7 code7 vss 6f
Cw_code6 code6 vss 6f
Cw_code5 code5 vss 6f
Cw_code4 code4 vss 6f
Cw_code3 code3 vss 6f
Cw_code2 code2 vss 6f
Cw_code1 code1 vss 6f
Cw_code0 code0 vss 6f
Cw_code_b7 code_b7 vss 6f
Cw_code_b6 code_b6 vss 6f
Cw_code_b5 code_b5 vss 6f
Cw_code_b4 code_b4 vss 6f
Cw_code_b3 code_b3 vss 6f
Cw_code_b2 code_b2 vss 6f
Cw_code_b1 code_b1 vss 6f
Cw_code_b0 code_b0 vss 6f
.ends tick_wires_latch

* TDC TO THE LOGIC
.subckt tick_wires_tdc vss clr fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse_a5 coarse_a4 coarse_a3 coarse_a2 coarse_a1 coarse_a0 coarse_b5 coarse_b4 coarse_b3 coarse_b2 coarse_b1 coarse_b0 done clk_buf
* clear: about 50 um from the logic
Cw_clr clr vss 6f
* TDC results to the logic: 60 um each plus a flop input
Cw_fine8 fine8 vss 9f
Cw_fine7 fine7 vss 9f
Cw_fine6 fine6 vss 9f
Cw_fine5 fine5 vss 9f
Cw_fine4 fine4 vss 9f
Cw_fine3 fine3 vss 9f
Cw_fine2 fine2 vss 9f
Cw_fine1 fine1 vss 9f
Cw_fine0 fine0 vss 9f
Cw_coarse_a5 coarse_a5 vss 9f
Cw_coarse_a4 coarse_a4 vss 9f
Cw_coarse_a3 coarse_a3 vss 9f
Cw_coarse_a2 coarse_a2 vss 9f
Cw_coarse_a1 coarse_a1 vss 9f
Cw_coarse_a0 coarse_a0 vss 9f
Cw_coarse_b5 coarse_b5 vss 9f
Cw_coarse_b4 coarse_b4 vss 9f
Cw_coarse_b3 coarse_b3 vss 9f
Cw_coarse_b2 coarse_b2 vss 9f
Cw_coarse_b1 coarse_b1 vss 9f
Cw_coarse_b0 coarse_b0 vss 9f
Cw_done done vss 9f
Cw_clk clk_buf vss 15f
.ends tick_wires_tdc
