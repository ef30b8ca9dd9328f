PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS_CROSSED := ss_cold_passives_fast,ss_hot_res_low,ff_hot_low_supply,ff_cold_passives_slow,sf,fs

export PDK ?= ihp-sg13g2

.PHONY: all layout layout-png sim crossings test pytest signoff pending clean

all: test

layout:
	$(PYTHON) layout/kunra_input.py

layout-png: layout
	$(PYTHON) layout/plot.py

sim: layout
	signoff sim signoff/kunra.toml ramp --corner tt
	signoff sim signoff/kunra.toml cmsweep --corner tt
	$(PYTHON) scripts/plots.py

crossings: layout
	signoff sim crossings/kunra_cross.toml loop stage shifted latch powerup copy follower \
		--corner $(CORNERS_CROSSED) --samples 0 --out build/crossings
	signoff sim crossings/kunra_input_cross.toml inputgm \
		--corner $(CORNERS_CROSSED) --samples 0 --out build/crossings_input

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
