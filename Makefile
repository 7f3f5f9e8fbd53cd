PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
RTL := rtl/cal_ctrl.sv benches/cosim/cal_ctrl_cosim.sv

.PHONY: all build unit test regulation clean

all: regulation

build: build/cal_ctrl.vvp

build/cal_ctrl.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s cal_ctrl_cosim $(RTL)

# whole circuit at the typical corner, with a point budget large enough for the whole record
regulation: build
	signoff sim signoff/taubuck.toml regulation --corner tt --at points=1000000
	$(PYTHON) -m taubuck.cost build/signoff/taubuck.sim.regulation/spec

unit:
	$(PYTHON) -m pytest -q tests

test: build unit
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
