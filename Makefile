# Lecmono build products
PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD    := build

.PHONY: all sequencer layout pictures test loop crossings flow sweep schematic plots datasheet clean

all: sequencer layout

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

# drawn blocks; every KLayout run keeps the PCells' temporary files apart
LAYOUT := dac trim_array monostable

layout: $(LAYOUT:%=$(BUILD)/gds/%.gds) $(BUILD)/merged/monostable.spice $(BUILD)/merged/dac.spice

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(BUILD)/gds $(BUILD)/tmp/$*
	TMPDIR=$(CURDIR)/$(BUILD)/tmp/$* klayout -b -r $< -rd output=$@ -rd trim=$(BUILD)/gds/trim_array.gds

$(BUILD)/gds/monostable.gds: $(BUILD)/gds/trim_array.gds

# the extracted monostable and DAC with their fingers merged, which the macro's transients simulate
$(BUILD)/merged/monostable.spice: $(BUILD)/gds/monostable.gds $(BUILD)/gds/trim_array.gds flow/merge_fingers.py
	signoff extract flow/extract.toml monostable
	python3 flow/merge_fingers.py $(BUILD)/extracted/monostable.spice $@

$(BUILD)/merged/dac.spice: $(BUILD)/gds/dac.gds flow/merge_fingers.py
	signoff extract flow/extract.toml dac
	python3 flow/merge_fingers.py $(BUILD)/extracted/dac.spice $@

pictures: layout
	for cell in $(LAYOUT); do klayout -b -r layout/picture.py -rd cell=$$cell; done

# the README's test command
test: sequencer
	python3 -m pytest -q tests

# the main job: the whole transistor loop at the typical corner, with its progress from the bench's log
LOOP_LOG := build/signoff/lecmono.sim.loop_dc/spec/loop_dc/tt/command.log
loop: sequencer layout
	@signoff sim signoff/lecmono.toml loop_dc --corner tt --samples 0 > $(BUILD)/loop.out 2>&1 & pid=$$!; \
	tail -F -q --pid=$$pid $(LOOP_LOG) 2>/dev/null | grep --line-buffered '^loop_dc:'; \
	wait $$pid; status=$$?; cat $(BUILD)/loop.out; exit $$status

# each block's shortest bench at the crossings the corners leave out, outside CI
crossings: sequencer layout
	python3 benches/crossings.py

# the sequencer through the stock OpenROAD flow into build/flow, about a CPU-minute
flow:
	flow/run.sh $(BUILD)/flow

# the loop model around its nominal values, outside CI
sweep:
	python3 -m model.sweep doc/sweep.rst

# the datasheet's plots in doc/ from a sign-off run's spec folder and the loop model, outside CI
# the drawn blocks' benches on their schematics, beside the extracted figures in the datasheet
schematic: sequencer layout
	mkdir -p $(BUILD)
	signoff sim signoff/lecmono.toml pulse jitter --corner tt,slow,fast --schematic --samples 0 \
		--out $(BUILD)/schematic > $(BUILD)/schematic.log 2>&1; status=$$?; tail -n 20 $(BUILD)/schematic.log; exit $$status

plots: $(BUILD)/signoff/lecmono/spec/values.csv $(BUILD)/schematic/spec/values.csv
	python3 -m model.plots $(BUILD)/signoff/lecmono/spec --schematic $(BUILD)/schematic/spec

# a whole sign-off run of each configuration, as CI makes it, when none is there (about 30 minutes
# on 8 cores for lecmono)
$(BUILD)/signoff/%/spec/values.csv: | sequencer layout
	signoff run signoff/$*.toml

$(BUILD)/schematic/spec/values.csv: | sequencer layout
	$(MAKE) schematic

# The datasheet's results table from a sign-off run and make schematic, outside CI; RUN names the run
# (RUN="the clean-clone CI run of commit 1234567"). The configurations are named one by one because
# signoff sim leaves spec folders of its own beside theirs (lecmono.sim.loop_dc from make loop).
CONFIGURATIONS := lecmono dac trim_array monostable
datasheet: $(CONFIGURATIONS:%=$(BUILD)/signoff/%/spec/values.csv) $(BUILD)/schematic/spec/values.csv
	python3 -m model.datasheet $(CONFIGURATIONS:%=$(BUILD)/signoff/%/spec) --schematic $(BUILD)/schematic/spec \
		--run "$(RUN)" --out doc/results.rst

clean:
	rm -rf $(BUILD)
