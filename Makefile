SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout-plot rtl-test measure-test signoff test channel records crossings pending clean

all: build

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: build/ermine_seq build/gds/rank_core.gds

# SEQUENCER FOR CO-SIMULATION

build/ermine_seq: rtl/ermine_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# DRAWN CORE
build/gds/rank_core.gds: layout/rank_core.tcl layout/wta.tcl layout/colmem.tcl cells/wta.spice
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rank_core.tcl > build/gds/rank_core.log 2>&1 || { tail -20 build/gds/rank_core.log; exit 1; }
	@test -s $@

layout-plot: build/gds/rank_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/rank_core.gds doc/rank_core_layout.png

rtl-test: build
	sh tests/rtl/run.sh

measure-test:
	python3 -m unittest discover -s tests/model -p "test_*.py"
	sh tests/flow/run.sh
	sh tests/measure/run.sh

# SIGN-OFF ON EVERY CONFIGURATION
# The configurations run side by side, each into its own log, which is printed
# once all have finished.
signoff: build
	@mkdir -p build/logs; status=0; pids=; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & pids="$$pids $$!"; \
	done; wait $$pids; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "Open rows and unbuilt parts (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'

test: rtl-test measure-test signoff pending

# MAIN JOB: ONE FRAME OF THE CHANNEL AT TYPICAL
channel: build
	$(SIGNOFF) sim signoff/ermine.toml channel --corner tt

# DATASHEET RECORDS, OUTSIDE CI
records: build
	$(SIGNOFF) sim records/records.toml error_sweep -j 3
	$(SIGNOFF) sim records/records.toml yield_op --corner slow_cold --samples 40 --at base=2,5,10,15,18.5 --at spacing=0.5,0.25 -j 8
	$(SIGNOFF) sim records/records.toml output_copy --corner slow_cold,fast_hot --samples 40 --at high=5,10,15,20 -j 8
	$(SIGNOFF) sim records/records.toml flags_mismatch --corner slow_cold,fast_hot --samples 40 -j 8
	$(SIGNOFF) sim records/records.toml matching --corner slow_cold,fast_hot --schematic
	$(SIGNOFF) sim records/records.toml reject_matching --corner slow_cold,fast_hot --schematic
	$(SIGNOFF) sim records/records.toml noise --schematic
	$(SIGNOFF) sim records/records.toml power_blocks
	python3 records/plot_curves.py

# CROSSED CORNERS, OUTSIDE CI
crossings: build
	sh crossings/run.sh

clean:
	rm -rf build
