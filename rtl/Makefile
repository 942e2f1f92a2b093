ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build
RTL := $(ROOT)/rtl

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS := $(STDCELL)/spice/sg13g2_stdcell.spice

IVERILOG := iverilog -g2012 -Wall
# Icarus takes the kit's clock gate from a behavioural copy, since it cannot read the kit's Verilog
SIM_CELLS := $(RTL)/sim/sg13g2_lgcp_1.sv
YOSYS := yosys

.PHONY: all vvp synth test clean

all: vvp synth

vvp: $(BUILD)/rtl/sequencer.vvp

synth: $(BUILD)/synth/sequencer.v $(BUILD)/synth/sequencer.spice

test: $(BUILD)/rtl/sequencer_tb.vvp
	cd $(BUILD)/rtl && vvp -n sequencer_tb.vvp | tee sequencer_tb.log
	grep -q "^[1-9][0-9]* passed, 0 failed$$" $(BUILD)/rtl/sequencer_tb.log

# d_cosim loads the first top module it finds, so the sequencer must be the only one
$(BUILD)/rtl/sequencer.vvp: $(RTL)/sequencer.sv $(SIM_CELLS)
	mkdir -p $(@D)
	$(IVERILOG) -s sequencer -o $@ $^

$(BUILD)/rtl/sequencer_tb.vvp: $(RTL)/sequencer.sv $(SIM_CELLS) $(RTL)/sequencer_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s sequencer_tb -o $@ $^

$(BUILD)/synth/sequencer.v $(BUILD)/synth/sequencer.spice &: $(RTL)/sequencer.sv $(RTL)/synth.tcl
	mkdir -p $(BUILD)/synth
	cd $(BUILD)/synth && TMPDIR=/tmp LIBERTY=$(LIBERTY) CELLS=$(CELLS) OUT=$(BUILD)/synth RTL=$(RTL)/sequencer.sv \
		$(YOSYS) -q -l yosys.log -c $(RTL)/synth.tcl

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/synth
