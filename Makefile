# Lecmono build products
PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD    := build

.PHONY: all sequencer test loop crossings clean

all: sequencer

sequencer: $(BUILD)/sequencer.v $(BUILD)/sequencer.spice $(BUILD)/sequencer.vvp

# abc hangs with a dumb terminal and a long TMPDIR
$(BUILD)/sequencer.v $(BUILD)/sequencer.json &: rtl/sequencer.sv flow/synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp TERM=xterm LIBERTY=$(LIBERTY) BUILD=$(BUILD) yosys -q -l $(BUILD)/synth.log -c flow/synth.tcl

$(BUILD)/sequencer.spice: $(BUILD)/sequencer.json flow/to_spice.py
	python3 flow/to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

$(BUILD)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s sequencer -o $@ $< $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

# the README's test command
test: sequencer
	python3 -m pytest -q tests

# the main job: the whole transistor loop at the typical corner, with its progress from the bench's log
LOOP_LOG := build/signoff/lecmono.sim.loop_dc/spec/loop_dc/tt/command.log
loop: sequencer
	@signoff sim signoff/lecmono.toml loop_dc --corner tt --samples 0 > $(BUILD)/loop.out 2>&1 & pid=$$!; \
	tail -F -q --pid=$$pid $(LOOP_LOG) 2>/dev/null | grep --line-buffered '^loop_dc:'; \
	wait $$pid; status=$$?; cat $(BUILD)/loop.out; exit $$status

# each block's shortest bench at the crossings the corners leave out, outside CI
crossings: sequencer
	python3 benches/crossings.py

clean:
	rm -rf $(BUILD)
