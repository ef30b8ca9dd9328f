PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK ?= ihp-sg13g2

.PHONY: all sim test pytest signoff pending clean

all: test

sim:
	signoff sim signoff/kunra.toml ramp --corner tt
	signoff sim signoff/kunra.toml cmsweep --corner tt
	$(PYTHON) scripts/plots.py

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
