PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
RTL := rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv
LAYOUTS := build/gds/polarity_latch.gds build/gds/zcd.gds

.PHONY: all build layout pictures plots noise unit test regulation idle reviews crossings flow clean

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

# whole circuit at the typical corner, every VIN and load of the regulation rows
regulation: build
	signoff sim signoff/taubuck.toml regulation --corner tt
	$(PYTHON) -m taubuck.cost build/signoff/taubuck.sim.regulation/spec

# idle current over the full-length record: the load comes off at the first pulse after calibration,
# while that burst still runs, so the first no-load burst comes at about 1.2 ms; the run takes about
# 1.5 ms, 800,000 points and 50 CPU minutes, with every time-out tripled (benches/idle_full.toml)
# (a budget of a million points or more reads as 1e+06, which stop after does not take)
idle: build
	signoff sim benches/idle_full.toml idle --corner tt --at full_length=1 --at points=999999
	$(PYTHON) -m taubuck.cost build/signoff/idle_full.sim.idle/spec

# whole-circuit runs of the open review items at the typical corner: some hours of CPU
REVIEWS := low_precharge light_load_calibration restart detector_stuck

reviews: build
	signoff sim benches/reviews.toml $(REVIEWS) --corner tt -j 4 --out build/signoff/reviews
	$(PYTHON) -m taubuck.cost build/signoff/reviews/spec

# block benches at every crossing corner, logs and figures in build/crossings
CROSSINGS := benches/crossings.toml
CROSSINGS_LIST = $(PYTHON) -c 'import sys, tomllib; print(" ".join(item["name"] for item in tomllib.load(open("$(CROSSINGS)", "rb"))[sys.argv[1]]))'

crossings: layout
	@rm -rf build/crossings; mkdir -p build/crossings; \
	benches=$$($(CROSSINGS_LIST) bench); corners=$$($(CROSSINGS_LIST) corner); \
	passed=0; failed=""; \
	for bench in $$benches; do \
		for corner in $$corners; do \
			at=""; \
			if [ $$bench = bias_startup ]; then at="--at tramp=1u,1m"; fi; \
			log=build/crossings/$$bench.$$corner.log; \
			if signoff sim $(CROSSINGS) $$bench --corner $$corner $$at > $$log 2>&1; then \
				status=ok; passed=$$((passed + 1)); \
			else \
				status=FAILED; failed="$$failed $$bench/$$corner"; \
			fi; \
			for run in build/signoff/crossings.sim.$$bench/spec/$$bench/*/run.log; do \
				[ -f $$run ] || continue; \
				case_name=$$(basename $$(dirname $$run)); \
				cp $$run build/crossings/$$bench.$$case_name.run.log; \
				grep -E '^[A-Za-z0-9_]+ = ' $$run | sed "s/^/$$bench $$case_name /" >> build/crossings/figures.txt; \
			done; \
			printf '%-16s %-16s %s\n' $$bench $$corner $$status; \
		done; \
	done; \
	echo; echo "crossings: $$passed runs ok, $$(echo $$failed | wc -w) failed"; \
	for run in $$failed; do echo "  failed: $$run"; done; \
	echo "figures in build/crossings/figures.txt, logs in build/crossings"; \
	[ -z "$$failed" ]

# the datasheet's curves: the model bench at tt gives the parameters, taubuck/plots.py the PNGs
plots:
	signoff sim signoff/taubuck.toml model --corner tt --out build/signoff/plots
	$(PYTHON) -m taubuck.plots build/signoff/plots/spec doc

# the comparator's input-referred noise at its trip point (.noise), for the datasheet's estimate
noise:
	signoff sim benches/noise.toml comparator_noise --out build/signoff/noise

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

clean:
	rm -rf build
