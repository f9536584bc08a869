SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl-test signoff test channel crossings pending clean

all: build

# SEQUENCER FOR CO-SIMULATION
build: build/ermine_seq

build/ermine_seq: rtl/ermine_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

rtl-test: build
	sh tests/rtl/run.sh

# SIGN-OFF ON EVERY CONFIGURATION
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open rows and unbuilt parts (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'

test: rtl-test signoff pending

# MAIN JOB: ONE FRAME OF THE CHANNEL AT TYPICAL
channel: build
	$(SIGNOFF) sim signoff/ermine.toml channel --corner tt

# CROSSED CORNERS, OUTSIDE CI
crossings: build
	sh crossings/run.sh

clean:
	rm -rf build
