PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS_CROSSED := ss_cold_passives_fast,ss_hot_res_low,ff_hot_low_supply,ff_cold_passives_slow,sf,fs

export PDK ?= ihp-sg13g2

.PHONY: all setup layout layout-png rtl logic flow model model-records modes-matrix offset-split datasheet sim crossings test pytest signoff pending clean

all: test

# the distribution's tools and the Python packages of requirements.txt
setup:
	PYTHON=$(PYTHON) bash scripts/setup.sh

layout:
	$(PYTHON) layout/kunra_input.py

layout-png: layout
	$(PYTHON) layout/plot.py

rtl:
	$(PYTHON) rtl/netlist.py

logic:
	$(PYTHON) rtl/logic.py

flow:
	$(PYTHON) flow/flow.py

model: build/model/kunra.osdi

build/model/kunra.osdi: model/kunra.va
	mkdir -p build/model
	openvaf model/kunra.va -o $@

model-records: layout rtl
	signoff sim model/records.toml model_step --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/model/records

# every code change at transistor level, three decks at four corners; one core a
# deck where the machine has them (MATRIX_JOBS=12), or fewer at a time
MATRIX_JOBS ?= 4
modes-matrix: layout rtl
	signoff sim records/modes_matrix.toml matrix_low matrix_mid matrix_high \
		--corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j $(MATRIX_JOBS) --out build/matrix

# offset sigma of each device group alone, 200 samples at ss_cold, from the schematics
offset-split:
	$(PYTHON) scripts/offset_split.py --corner ss_cold --samples 200 --jobs 4 > records/offset_split.txt
	cat records/offset_split.txt

# benches of the datasheet that no row holds, then the tables from them and the last signoff run
datasheet: layout rtl
	signoff sim signoff/kunra.toml step noise psrr swing --corner tt,ss_hot,ss_cold,ff_cold --out build/datasheet
	$(PYTHON) scripts/datasheet.py

sim: setup
	$(MAKE) layout rtl
	signoff sim signoff/kunra.toml ramp --corner tt
	signoff sim signoff/kunra.toml cmsweep --corner tt
	signoff sim signoff/kunra.toml loop --corner tt
	signoff sim signoff/kunra.toml step --corner tt
	signoff sim signoff/kunra.toml noise --corner tt
	signoff sim signoff/kunra.toml psrr --corner tt
	$(PYTHON) scripts/plots.py

crossings: layout
	signoff sim crossings/kunra_cross.toml loop stage shifted latch powerup copy follower method \
		--corner $(CORNERS_CROSSED) --samples 0 --out build/crossings
	signoff sim crossings/kunra_input_cross.toml inputgm \
		--corner $(CORNERS_CROSSED) --samples 0 --out build/crossings_input

test: setup
	$(MAKE) pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# signoff runs two benches at a time, as on the two-core machine that CI may land
# on and for which its budget of 100 CPU-minutes is set: with more ngspice runs
# at once on a larger machine each one takes more CPU time, up to 1.7 times
# (design notes, section CPU time of CI)
JOBS ?= 2
signoff: layout rtl model
	@for config in $(CONFIGS); do \
		echo "signoff run -j $(JOBS) $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
