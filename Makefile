CONFIG := signoff/alfpump.toml
CORNER ?= tt
BENCHES := regulate powerdown startup modes doubler clkdrv cmp phase divider pdsw
CONFIGS := $(wildcard signoff/*.toml)
LAYOUTS := alfpump_doubler alfpump_clkdrv alfpump_cmp
GDS := $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUTS)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS := signoff/crossings/alfpump_crossings.toml
JOBS ?= $(shell nproc)
SEQUENCER := build/sequencer/alfpump_sequencer
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TYPICAL_LIB := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DONT_USE := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

.PHONY: figures test unit signoff layout sequencer sequencer-bench flow plots crossings modes model-params model-sweep model-duty datasheet-plots $(addprefix bench-,$(BENCHES))

# Whole circuit at typical, 10 uA and no load, each row at its own load
figures: layout sequencer
	signoff sim $(CONFIG) regulate --corner tt --samples 0

# Drawn blocks
layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	$(MAGIC) $<

# Sequencer from the RTL
# The synthesised netlist runs at transistor level in the whole circuit, and Icarus
# runs the RTL through d_cosim in the start-up bench. The mapping leaves out the
# lpflow and probe cells, which the stock flow does not place.
sequencer: $(SEQUENCER).spice $(SEQUENCER).vvp

$(SEQUENCER).json: rtl/alfpump_sequencer.sv
	mkdir -p $(@D)
	yosys -q -l $(SEQUENCER).yosys.log -p "read_slang $<; synth -top alfpump_sequencer -flatten; \
		dfflibmap $(DONT_USE) -liberty $(TYPICAL_LIB); opt; abc $(DONT_USE) -liberty $(TYPICAL_LIB); \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean -purge; read_liberty -lib $(TYPICAL_LIB); stat; write_json $@"

$(SEQUENCER).spice: $(SEQUENCER).json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice alfpump_sequencer $@

$(SEQUENCER).vvp: rtl/alfpump_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Layout plots for the documents
plots: layout
	$(PYTHON_EXE) doc/plot_layout.py $(GDS)

# One bench at one corner: make bench-doubler CORNER=ff_hot
$(addprefix bench-,$(BENCHES)): bench-%: layout sequencer
	signoff sim $(if $(filter clkdrv,$*),signoff/alfpump_clkdrv.toml,$(if $(filter modes,$*),$(MODES),$(CONFIG))) $* --corner $(CORNER) --samples 0

# Block benches at the crossings of the ranges, outside CI
crossings: layout sequencer
	@status=0; for corner in ss_cold_lowrc ff_hot_lowvdd ff_hot_highrc tt_cold_highvdd; do \
		for bench in doubler cmp phase divider pdsw startup; do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || status=1; \
		done; \
	done; exit $$status

# Mode changes of the whole circuit, outside CI (doc/modes.md)
MODES := signoff/crossings/alfpump_modes.toml

modes: layout sequencer
	signoff run -j $(JOBS) $(MODES)

# Every configuration, whole
# The configurations run side by side, so the drawn blocks' short runs fill the
# cores that the long whole-circuit runs leave idle. Each log is printed whole.
signoff: layout sequencer
	@mkdir -p build/logs; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		( signoff run -j $(JOBS) $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Sequencer bench around the model, and its reset test
sequencer-bench:
	benches/sequencer.sh

# Sequencer through the stock flow, slow and fast
flow:
	flow/run.sh

# MODEL RECORDS OUTSIDE CI
# The parameters come from the model bench at one corner; the sweep and the
# duty-cycled runs read them from its run folder.
MODEL_CORNER ?= ss_cold_lowrc
MODEL_LOAD ?= 10e-6
MODEL_CORNERS := signoff/crossings/alfpump_model_corners.toml
MODEL_PARAMS = build/signoff/alfpump_model_corners.sim.model/spec/model/$(MODEL_CORNER)
MODEL_SOURCES := model/alfpump_model.sv rtl/alfpump_sequencer.sv

model-params: layout
	signoff sim $(MODEL_CORNERS) model --corner $(MODEL_CORNER)

# Load sweep, thresholds at their 3 sigma limits
model-sweep:
	mkdir -p build/model/$(MODEL_CORNER)
	iverilog -g2012 -I $(MODEL_PARAMS) -o build/model/$(MODEL_CORNER)/sweep.vvp $(MODEL_SOURCES) benches/model_sweep.sv
	vvp -n build/model/$(MODEL_CORNER)/sweep.vvp > build/model/$(MODEL_CORNER)/sweep.txt; status=$$?; \
		cat build/model/$(MODEL_CORNER)/sweep.txt; exit $$status

# Wake-up every millisecond
model-duty:
	mkdir -p build/model/$(MODEL_CORNER)
	iverilog -g2012 -Pmodel_duty.I_LOAD=$(MODEL_LOAD) -I $(MODEL_PARAMS) -o build/model/$(MODEL_CORNER)/duty.vvp \
		$(MODEL_SOURCES) benches/model_duty.sv
	vvp -n build/model/$(MODEL_CORNER)/duty.vvp > build/model/$(MODEL_CORNER)/duty.txt; status=$$?; \
		cat build/model/$(MODEL_CORNER)/duty.txt; exit $$status

# Datasheet curves at tt: the regulate deck that figures leaves at 10 uA, run
# again at six loads
datasheet-plots: figures
	python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib
	build/venv/bin/python doc/plot_datasheet.py

# Known-answer runs of the measurement files
unit:
	python3 tests/run_measures.py

test: unit signoff
