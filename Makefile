# kusolar build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SYSTEM_RUN := build/signoff/kusolar.sim.system/spec/system/tt

.PHONY: all system test unit signoff clean

all: system

# Run the system testbench at tt and plot it
system:
	$(SIGNOFF) sim signoff/kusolar.toml system --corner tt
	$(PYTHON) benches/plot_system.py $(SYSTEM_RUN)/system.txt doc/system_tt.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

# Judge every configuration, then show what is still open
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
