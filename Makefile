CONFIG := signoff/alfpump.toml
CORNER ?= tt
BENCHES := regulate powerdown startup doubler clkdrv cmp phase divider pdsw
CONFIGS := $(wildcard signoff/*.toml)
LAYOUTS := alfpump_doubler alfpump_clkdrv alfpump_cmp
GDS := $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUTS)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS := signoff/crossings/alfpump_crossings.toml
JOBS ?= $(shell nproc)

.PHONY: figures test unit signoff layout plots crossings $(addprefix bench-,$(BENCHES))

# Whole circuit at typical, 10 uA and no load, each row at its own load
figures: layout
	signoff sim $(CONFIG) regulate --corner tt --samples 0

# Drawn blocks
layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	$(MAGIC) $<

# Layout plots for the documents
plots: layout
	$(PYTHON_EXE) doc/plot_layout.py $(GDS)

# One bench at one corner: make bench-doubler CORNER=ff_hot
$(addprefix bench-,$(BENCHES)): bench-%: layout
	signoff sim $(if $(filter clkdrv,$*),signoff/alfpump_clkdrv.toml,$(CONFIG)) $* --corner $(CORNER) --samples 0

# Block benches at the crossings of the ranges, outside CI
crossings: layout
	@status=0; for corner in ss_cold_lowrc ff_hot_lowvdd ff_hot_highrc tt_cold_highvdd; do \
		for bench in doubler cmp phase divider pdsw startup; do \
			signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 || status=1; \
		done; \
	done; exit $$status

# Every configuration, whole
signoff: layout
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# Known-answer runs of the measurement files
unit:
	python3 tests/run_measures.py

test: unit signoff
