CONFIG := signoff/alfpump.toml
CORNER ?= tt
BENCHES := regulate powerdown startup doubler cmp phase divider pdsw
CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)

.PHONY: figures test unit signoff $(addprefix bench-,$(BENCHES))

# Whole circuit at typical, with its figures
figures:
	signoff sim $(CONFIG) regulate --corner tt --samples 0 --at iload=10e-6
	signoff sim $(CONFIG) regulate --corner tt --samples 0 --at iload=0

# One bench at one corner: make bench-doubler CORNER=ff_hot
$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

# Every configuration, whole
signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# Known-answer runs of the measurement files
unit:
	python3 tests/run_measures.py

test: unit signoff
