# Array logic: the .vvp that d_cosim runs (eight columns), the synthesised array (eight columns)
# and one column's slice, and the array's logic bench and reset test
ARRAY_RTL := rtl/clock_gate.sv rtl/column_counter.sv rtl/conv_ctrl.sv rtl/array_column.sv \
	rtl/array_logic.sv
ARRAY_LIB := build/logic/sky130_fd_sc_hd__tt_025C_1v80.lib
ARRAY_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: array-logic array-logic-synth array-logic-test array-logic-bench

array-logic: build/logic/array_logic.vvp
array-logic-synth: build/logic/array_logic.spice build/logic/array_column.spice

# with the column's logic and synthesis; the reset test reads the array's netlist too
logic: array-logic
synth: array-logic-synth
logic-reset: build/logic/array_logic.syn.v

# ivlng (d_cosim) loads the .vvp with its own VPI module: a single top module, no VPI flags
build/logic/array_logic.vvp: $(ARRAY_RTL) benches/array_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s array_logic_cosim -o $@ $(ARRAY_RTL) benches/array_logic_cosim.sv

# Synthesis as flow/synth.ys does it, one top a run: $(1) the top, $(2) its parameters. The
# netlists depend on this file, which holds the script.
define array_synth_script
read_liberty -lib $(ARRAY_LIB); \
read_slang -D SYNTHESIS $(2) --top $(1) $(ARRAY_RTL); \
hierarchy -check -top $(1); \
synth -flatten -top $(1); \
dfflibmap -liberty $(ARRAY_LIB); \
abc -liberty $(ARRAY_LIB) -dont_use *lpflow* -dont_use *probe*; \
opt_clean -purge; \
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
splitnets -ports; \
setundef -zero; \
opt_clean -purge; \
check -assert; \
tee -o build/logic/$(1).stat stat -liberty $(ARRAY_LIB); \
write_verilog -noattr -noexpr -nohex -nodec build/logic/$(1).syn.v
endef

build/logic/array_logic.syn.v: $(ARRAY_RTL) $(ARRAY_LIB) array_logic.mk
	TMPDIR=/tmp yosys -q -l build/logic/array_logic.synth.log \
		-p '$(call array_synth_script,array_logic,-G N=8)'

build/logic/array_column.syn.v: $(ARRAY_RTL) $(ARRAY_LIB) array_logic.mk
	TMPDIR=/tmp yosys -q -l build/logic/array_column.synth.log \
		-p '$(call array_synth_script,array_column,)'

build/logic/array_logic.spice: build/logic/array_logic.syn.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< $(ARRAY_HD_SPICE) $@ --ports CLK RST_N START SLEEP_EN \
		X8 CMP AZ1 AZ1_B AZ2 AZ2_B RAMP_EN RAMP_RST X8_OUT SLEEP SLEEP_B TX DONE BUS BUS_OVR \
		BUS_VALID BUSY

build/logic/array_column.spice: build/logic/array_column.syn.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< $(ARRAY_HD_SPICE) $@ --ports CLK RST_N CMP DIR EN CLR \
		FLAG_CLK LOAD_CLK TOK_CLK TOK_IN TOK BUS_OUT

# The bench (512 columns, about 90 s) and the reset test of the column and the array on
# the RTL and the gates. Each script exits 0 once it has its figure, so the target reads it.
array-logic-bench:
	@mkdir -p build/logic
	set -o pipefail; bash tb/array_logic_bench.sh build/logic | tee build/logic/array_logic_bench.out
	@grep -qx "failures = 0" build/logic/array_logic_bench.out

array-logic-test: array-logic-bench logic-reset
