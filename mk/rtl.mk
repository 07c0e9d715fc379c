# LOGIC
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
NGSPICE  ?= ngspice

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/tick_ctrl.sv
RING_STAGES ?= 9
RTL_RINGS   := $(RING_STAGES) 11 17

.PHONY: rtl rtl-bench rtl-synth rtl-smoke rtl-check

rtl: $(RTL_BUILD)/tick_main

$(RTL_BUILD)/tick_main: benches/main_top.sv $(RTL_SOURCES) mk/rtl.mk Makefile
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Pmain_top.N=$(RING_STAGES) -o $@ benches/main_top.sv $(RTL_SOURCES)

# The smoke deck is written for an 11-stage ring.
$(RTL_BUILD)/smoke/tick_main: benches/main_top.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Pmain_top.N=11 -o $@ $^

$(RTL_BUILD)/tick_ctrl_tb_%: tests/rtl/tick_ctrl_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Ptick_ctrl_tb.N=$* -o $@ $^

# The bench exits non-zero on any failure.
rtl-bench: $(addprefix $(RTL_BUILD)/tick_ctrl_tb_,$(RTL_RINGS))
	@for bench in $^; do echo "$$bench"; $(VVP) -n $$bench || exit 1; done

rtl-synth:
	$(YOSYS) -q -p "read_slang $(RTL_SOURCES); synth -top tick_ctrl; check -assert"

# ngspice lowercases model strings, so the deck names tick_main relative to its run folder.
rtl-smoke: $(RTL_BUILD)/smoke/tick_main
	cd $(RTL_BUILD)/smoke && rm -f records.txt && $(NGSPICE) -b $(CURDIR)/benches/cosim_smoke.sp

rtl-check: rtl-bench rtl-synth
