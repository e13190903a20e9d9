# kusolar build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SYSTEM_RUN := build/signoff/kusolar.sim.system/spec/system/tt
DEPS := build/python-deps.stamp

# Keep matplotlib's cache out of HOME, which may be empty
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all system test unit signoff deps dark-start crossings vout-spread clean

all: system

# Install the Python packages that the scripts import
deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# Run the system testbench at tt and plot it
# A row that the run misses is listed in signoff/pending and judged by make test, so only a
# run that leaves no waveform stops the plot.
system: $(DEPS)
	rm -f $(SYSTEM_RUN)/system.txt
	-$(SIGNOFF) sim signoff/kusolar.toml system --corner tt
	$(PYTHON) benches/plot_system.py $(SYSTEM_RUN)/system.txt doc/system_tt.png

# Write the dark start state after any change to a cell
dark-start: $(DEPS)
	$(PYTHON) benches/dark_start.py build/dark_start benches/dark_start.inc

# Run the shortest testbench of each block at the crossings of the specification's ranges
# The runs sit outside CI. Each prints its rows, and a missed row does not stop the others.
CROSSING_BENCHES := vref refloop loop divider_ac zeroload monitor crossing darkleak testpad
# Only these take VIN, so only they run at the VIN crossing
CROSSING_VIN_BENCHES := loop divider_ac zeroload monitor testpad
CROSSINGS := ss_cold:temp=70 ff_hot:temp=0 ff_hot:vdd=1.1

crossings: $(DEPS)
	mkdir -p build/crossings
	@status=0; : > build/crossings/summary.txt; \
	for crossing in $(CROSSINGS); do \
		corner=$${crossing%%:*}; setting=$${crossing#*:}; \
		benches="$(CROSSING_BENCHES)"; \
		case $$setting in vdd=*) benches="$(CROSSING_VIN_BENCHES)";; esac; \
		log=build/crossings/$$corner-$$setting.log; \
		echo "signoff sim at $$corner, $$setting (log in $$log)"; \
		$(SIGNOFF) sim signoff/kusolar.toml $$benches --corner $$corner \
			--at $$setting --samples 2 --out build/crossings/$$corner-$$setting > $$log 2>&1; \
		grep '^row ' $$log | sed "s/^/$$corner $$setting: /" | tee -a build/crossings/summary.txt; \
		if grep -q 'SIGNOFF ERROR' $$log || ! grep -q '^row ' $$log; then \
			echo "crossings: the run at $$corner, $$setting gave no rows"; status=1; \
		fi; \
	done; \
	exit $$status

# Print the mismatch contributions to VOUT at 10 uA, one device moved by one sigma at a time
# The runs sit outside CI. Mismatch samples of the regulation testbench can cross-check the total.
vout-spread: $(DEPS)
	$(PYTHON) benches/vout_spread.py build/vout_spread

test: unit signoff

unit: $(DEPS)
	$(PYTHON) -m pytest -v tests

# Judge every configuration, then show what is still open
signoff: $(DEPS)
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
