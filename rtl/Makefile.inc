RTL_BUILD := build/rtl
RTL_SOURCES := rtl/integral_path.sv
LOGIC_SOURCES := $(RTL_SOURCES) rtl/feedback_counter.sv rtl/register_block.sv rtl/lynlock_logic.sv
RTL_RUNS ?= /tmp/lynlock-runs/rtl

$(RTL_BUILD)/integral_path_cosim.vvp: $(RTL_SOURCES) rtl/integral_path_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s integral_path_cosim -o $@ $^

$(RTL_BUILD)/tb_integral_path.vvp: $(RTL_SOURCES) tests/rtl/tb_integral_path.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_integral_path -o $@ $^

$(RTL_BUILD)/lynlock_logic_cosim.vvp: $(LOGIC_SOURCES) rtl/lynlock_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s lynlock_logic_cosim -o $@ $^

$(RTL_BUILD)/tb_lynlock_logic_reset.vvp: $(LOGIC_SOURCES) tests/rtl/tb_lynlock_logic_reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_lynlock_logic_reset -o $@ $^

.PHONY: rtl-cosim rtl-logic-cosim rtl-test rtl-reset-test rtl-smoke

rtl-cosim: $(RTL_BUILD)/integral_path_cosim.vvp $(RTL_BUILD)/lynlock_logic_cosim.vvp

rtl-logic-cosim: $(RTL_BUILD)/lynlock_logic_cosim.vvp

# vvp -N turns the bench's $stop on failure into exit code 1
rtl-test: $(RTL_BUILD)/tb_integral_path.vvp
	vvp -N $<

rtl-reset-test: $(RTL_BUILD)/tb_lynlock_logic_reset.vvp
	vvp -N $<

rtl-smoke: $(RTL_BUILD)/integral_path_cosim.vvp
	python3 tests/rtl/cosim_smoke.py --vvp $< --dir $(RTL_RUNS)/cosim_smoke
