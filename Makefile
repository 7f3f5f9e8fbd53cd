PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
RTL := rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv
LAYOUTS := build/gds/polarity_latch.gds build/gds/zcd.gds

.PHONY: all build layout pictures plots datasheet noise unit test regulation idle reviews crossings flow clean

all: regulation

build: build/cal_ctrl.vvp layout build/extracted/zcd_merged.spice

build/cal_ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s cal_ctrl_cosim $(RTL)

# drawn blocks, from the kit's PCells
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/rows.py
	$(KLAYOUT_PYTHON) $< $@

# Magic's extraction of the detector, its trim units merged as the schematic's devices
build/extracted/zcd_merged.spice: build/gds/zcd.gds spice/zcd.spice taubuck/merge.py
	signoff extract signoff/zcd.toml zcd
	$(PYTHON) -m taubuck.merge build/extracted/zcd.spice $@

# committed pictures of the drawn blocks
pictures: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
		$(KLAYOUT_PYTHON) layout/snapshot.py $$gds doc/$$(basename $$gds .gds).png || exit 1; \
	done

# whole circuit at the typical corner: 6.5 kohm at 3.0 V, the load steps at both VIN ends and
# 150 uA, without the mismatch samples
regulation: build
	signoff sim signoff/taubuck.toml regulation --corner tt --samples 0 -j 4
	$(PYTHON) -m taubuck.cost build/signoff/taubuck.sim.regulation/spec

# idle current over the full-length record: the load comes off at the first pulse after calibration,
# while that burst still runs, so the first no-load burst comes at about 1.2 ms; the run takes about
# 1.5 ms and 800,000 points, with every time-out tripled (configs/idle_full.toml)
# (a budget of a million points or more reads as 1e+06, which stop after does not take)
idle: build
	signoff sim configs/idle_full.toml idle --corner tt --at full_length=1 --at points=999999
	$(PYTHON) -m taubuck.cost build/signoff/idle_full.sim.idle/spec

# whole-circuit runs of the open review items at the typical corner, some 600,000 points
REVIEWS := low_precharge light_load_calibration restart detector_stuck

reviews: build
	signoff sim configs/reviews.toml $(REVIEWS) --corner tt -j 4 --out build/signoff/reviews
	$(PYTHON) -m taubuck.cost build/signoff/reviews/spec

# block benches at every crossing corner, and at sign-off's three for comparison
CROSSING_BENCHES := bias comparator zcd polarity_latch zcd_carry latch_flip ontime pulse_rails
CROSSING_CORNERS := tt,ss_cold,ff_hot,ss_cold_3v3,ff_hot_2v0,ss_hot,ff_cold,ff_passives_wcs,ss_passives_bcs

crossings: layout
	signoff sim configs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out build/signoff/crossings
	signoff sim configs/crossings.toml bias_startup --corner $(CROSSING_CORNERS) --at tramp=1u,1m -j 4 --out build/signoff/crossings_bias_startup

# the datasheet's curves: the model bench at tt gives the parameters, taubuck/plots.py the PNGs
plots:
	signoff sim signoff/taubuck.toml model --corner tt --out build/signoff/plots
	$(PYTHON) -m taubuck.plots build/signoff/plots/spec doc

# the datasheet's table of rows from a run's values, which the table names as RUN (RUN="run W4")
VALUES ?= build/signoff/taubuck/spec/values.csv
RUN ?= $(VALUES)

datasheet:
	$(PYTHON) -m taubuck.datasheet $(VALUES) "$(RUN)" doc/datasheet_rows.rst

# the comparator's input-referred noise at its trip point (.noise), for the datasheet's estimate
noise:
	signoff sim configs/noise.toml comparator_noise --out build/signoff/noise

# calibration logic through the stock OpenROAD flow, its runs and reports in build/flow
flow:
	SIGNOFF_DIR= $(PYTHON) flow/run.py

unit:
	$(PYTHON) -m pytest -q tests

test: build unit
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	$(PYTHON) -m taubuck.cost $(patsubst signoff/%.toml,build/signoff/%/spec,$(CONFIGS))

clean:
	rm -rf build
