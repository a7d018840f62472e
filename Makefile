BUILD   := build
PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
BENCH   ?= whole
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/heltock_dsp.sv
RTL_CL  := rtl/heltock_cl_dsp.sv

.PHONY: all rtl lint netlist layout layout-png plots transfer test sim crossings mismatch signoff clean

all: lint rtl netlist layout

# LOGIC
lint: $(BUILD)/rtl/lint.ok

$(BUILD)/rtl/lint.ok: $(RTL) $(RTL_CL)
	mkdir -p $(@D)
	verilator --lint-only -Wall $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top heltock_dsp; check -assert" -l $(BUILD)/rtl/synth.log
	verilator --lint-only -Wall $(RTL_CL)
	yosys -q -p "read_slang $(RTL_CL); synth -top heltock_cl_dsp; check -assert" -l $(BUILD)/rtl/synth_cl.log
	touch $@

rtl: $(BUILD)/rtl/heltock_cosim.vvp $(BUILD)/rtl/heltock_dsp_tb.vvp $(BUILD)/rtl/heltock_cl_cosim.vvp

$(BUILD)/rtl/heltock_cosim.vvp: benches/whole/heltock_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/rtl/heltock_dsp_tb.vvp: $(RTL) benches/logic/heltock_dsp_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/rtl/heltock_cl_cosim.vvp: benches/whole_cl/heltock_cl_cosim.sv $(RTL_CL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# NETLIST
# One flat file of the four blocks and the core, for plain ngspice runs.
netlist: $(BUILD)/spice/heltock.spice

$(BUILD)/spice/heltock.spice: spice/ring_supply.spice spice/input_buffer.spice spice/ring_pair.spice spice/sampler.spice spice/clock_tree.spice spice/heltock_core.spice
	mkdir -p $(@D)
	cat $^ > $@

# LAYOUT
# Magic draws the ring pair from the kit's device generators; the folder is
# emptied first because Magic would load and add to old cells.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/ring_pair.gds

$(BUILD)/layout/ring_pair.gds: layout/ring_pair.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring_pair.tcl < /dev/null > magic.log 2>&1
	test -s $@

layout-png: $(BUILD)/layout/ring_pair.gds
	$(PYTHON_EXE) layout/plot.py $< doc/ring_pair_layout.png

# DATASHEET PLOTS
# Tuning curves and spectrum from the model bench's runs of a signoff run,
# named in RUN (for example RUN="CI run of 1234abc").
MODEL_RUNS ?= $(BUILD)/signoff/heltock/spec/model

plots:
	$(PYTHON) -m heltock.plots $(MODEL_RUNS) "$(RUN)"

# Both modes' decimator transfer, from its equations alone.
transfer:
	$(PYTHON) -m heltock.transfer doc/signal_transfer.png

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests
	SIGNOFF_DIR=$(BUILD)/logic sh benches/logic/run_logic.sh
	grep -q "^failures = 0$$" $(BUILD)/logic/logic.log
	grep -q "^unknown_outputs = 0$$" $(BUILD)/logic/logic.log
	grep -q "^mismatches = 0$$" $(BUILD)/logic/logic.log
	SIGNOFF_DIR=$(BUILD)/logic_cl sh benches/logic_cl/run_logic_cl.sh
	grep -q "^failures = 0$$" $(BUILD)/logic_cl/logic_cl.log
	grep -q "^unknown_outputs = 0$$" $(BUILD)/logic_cl/logic_cl.log
	grep -q "^mismatches = 0$$" $(BUILD)/logic_cl/logic_cl.log

sim: rtl
	signoff sim signoff/heltock.toml $(BENCH) --corner $(CORNER)

# CROSSINGS
# Outside CI: the benches at the corners of the specification's ranges that
# the CI corners leave out, once each. The README records the result.
crossings: all
	mkdir -p $(BUILD)
	signoff sim benches/crossings/crossings.toml ring sampler buffer supply -j 4 --out $(BUILD)/crossings | tee $(BUILD)/crossings.log

# MISMATCH
# Supply rejection over 20 fixed-seed samples at tt, outside CI. A sample that
# fails the row still gets its line in the summary, so signoff's own exit status
# is ignored here; a sample that did not run leaves no figures and fails the summary.
mismatch: layout
	-signoff sim signoff/heltock.toml psr --corner tt --samples 20 -j 20 --out $(BUILD)/signoff/mismatch
	$(PYTHON) -m heltock.mismatch $(BUILD)/signoff/mismatch/spec/psr tt 20 $(BUILD)/mismatch/psr_tt.txt

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
