RTL := rtl/pilot_ring_control.sv rtl/pilot_ring_control_cosim.sv
COSIM := build/cosim/pilot_ring_control.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all cosim python convert test pytest signoff datasheet layout logic-flow crossed threshold-shift clean

all: cosim python

cosim: $(COSIM)

# vlnggen names the library after its first .v source. Ours are .sv, so it writes a
# bare .so, which is renamed here.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module pilot_ring_control_cosim \
		$(addprefix ../../,$(RTL)) </dev/null
	mv build/cosim/.so $@

python: build/python.stamp

build/python.stamp: pyproject.toml $(wildcard python/pilot_ring/*.py)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test,plot]'
	mkdir -p build && touch $@

# the stage's main job: the whole stage converting at one corner
convert: all
	signoff sim signoff/pilot_ring.toml convert --corner $(CORNER)

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q

# The configurations run side by side: the first prints as it goes, the others into logs
# that are printed when all have ended. The ring amplifier's runs fit beside the stage's
# longest benches.
FIRST_CONFIG := $(firstword $(CONFIGS))
OTHER_CONFIGS := $(filter-out $(FIRST_CONFIG),$(CONFIGS))

signoff: all layout
	mkdir -p build/logs
	pids=""; for config in $(OTHER_CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; status=0; signoff run $(FIRST_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# The datasheet's table and plots, from the folder of a full signoff run (make test
# leaves one in build/signoff/pilot_ring), named by RUN_LABEL.
SIGNOFF_RUN ?= build/signoff/pilot_ring
RUN_LABEL ?= signoff run on commit $(shell git rev-parse --short HEAD)

datasheet: python layout
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) --label "$(RUN_LABEL)"
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/gds/ring_amplifier.gds doc/ring_amplifier_layout.png

# Magic reports a script error and still exits 0, so the GDS is checked
layout:
	rm -f build/gds/ring_amplifier.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/ring_amplifier.tcl </dev/null
	test -s build/gds/ring_amplifier.gds

# The control logic through the stock OpenROAD flow, into build/flow
logic-flow:
	scripts/logic_flow.sh build/flow

clean:
	rm -rf build

# Crossed corners, outside CI: each block's shortest bench at every corner of
# sweeps/crossed.toml, one run at a time. The figures go to build/crossed/.
CROSSED_CORNERS := sf_cold fs_cold sf_hot fs_hot ss_cold_rc_low ss_hot_rc_low ff_hot_rc_high ff_hot_low_supply
CROSSED_BENCHES := loop clock threshold mismatch

crossed: all
	mkdir -p build/crossed
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
		signoff sim sweeps/crossed.toml $$bench --corner $$corner --samples 0 \
			--out build/crossed/$$bench.$$corner > build/crossed/$$bench.$$corner.log 2>&1 \
			|| echo "$$bench at $$corner failed" >> build/crossed/failures.txt; \
	done; done

# The comparators' common-mode shift, outside CI: the threshold testbench's nominal run
# at each corner, the only run that also bisects at VCM - 25 mV and VCM + 25 mV.
SPEC_CORNERS := tt ss_cold ss_hot ff_hot

threshold-shift: all
	mkdir -p build/threshold-shift
	for corner in $(SPEC_CORNERS); do \
		signoff sim signoff/pilot_ring.toml threshold --corner $$corner --samples 0 \
			--out build/threshold-shift/$$corner > build/threshold-shift/$$corner.log 2>&1 \
			|| exit 1; \
	done
	grep -H "^shift_\|^tap_recovery_ns\|^decision_ns" build/threshold-shift/*/spec/threshold/*/run.log
