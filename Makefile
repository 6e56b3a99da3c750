SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= response

# python of the model and the benches, made on first use
VENV := .venv
PYTHON_PACKAGES := numpy scipy matplotlib pytest klayout
SYSTEM_PYTHON ?= /usr/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: test venv pytest layout rules signoff pending response sim blocks crossings edge-tone montecarlo large-signal \
	datasheet lock clean

# what CI runs
test: pytest rules signoff pending

$(VENV)/ready:
	@$(SYSTEM_PYTHON) -c 'import ensurepip, venv' 2>/dev/null || \
		{ echo "make: $(SYSTEM_PYTHON) cannot make a venv; install python3-venv (apt-get install python3-venv)" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	@touch $@

venv: $(VENV)/ready

pytest: venv
	python3 -m pytest -q tests

signoff: venv layout
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# gyrator core layout: Magic draws and flattens it, then EXTBlock goes over the 40 rppd bodies
layout: build/layout/gyrator.gds

build/layout/gyrator.gds: layout/gyrator.tcl layout/extblock.py layout/gyrator_lvs.py \
		cells/gyrator.spice cells/gm.spice cells/cmfb.spice | venv
	python3 layout/gyrator_lvs.py
	mkdir -p build/layout
	rm -f build/layout/gyrator_magic.gds build/layout/gyrator.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/gyrator.tcl </dev/null >build/layout/magic.log
	python3 layout/extblock.py build/layout/gyrator_magic.gds build/layout/gyrator.gds --bodies 40

# own measurement of LU.b and the wide-line spacing on the drawn core
rules: layout
	python3 layout/rules.py build/layout/gyrator.gds

pending:
	@test -f signoff/pending || { echo "make: signoff/pending is missing" >&2; exit 1; }
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending || echo "(no open rows)"

# whole filter at typical, mid trim code
response: venv layout
	signoff sim signoff/patgyr.toml response --corner tt

# one bench at one corner while designing
sim: venv layout
	signoff sim signoff/patgyr.toml $(BENCH) --corner $(CORNER)

# block characterisation at one corner
blocks: venv
	@for bench in gm_block bias_block trim_block; do \
		signoff sim signoff/patgyr.toml $$bench --corner $(CORNER) --out build/blocks/$(CORNER)/$$bench || exit 1; \
	done

# shortest bench of each block at the crossings of the specified ranges, outside CI
# every run is kept with its command, output and exit status, so a failure is recorded and the loop goes on
CROSSING_CONFIG := benches/crossings.toml
CROSSING_BENCHES := gm_block cmfb bias_block startup startup_enable trim_block
CROSSING_RUNS := $(foreach crossing,slow_cold fast_hot_vdd_1.08 fast_hot_passives_wcs slow_cold_passives_bcs,\
	$(addprefix $(crossing)/,$(CROSSING_BENCHES))) fast_hot_passives_wcs/trimmed slow_cold_passives_bcs/trimmed

crossings: venv layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	@printf '%s\n' $(CROSSING_RUNS) > build/crossings/runs
	@for run in $(CROSSING_RUNS); do \
		crossing=$${run%/*}; bench=$${run#*/}; \
		case $$crossing in \
			fast_hot_vdd_1.08) corner="--corner fast_hot --at vdd=1.08";; \
			*) corner="--corner $$crossing";; \
		esac; \
		mkdir -p build/crossings/$$run; \
		command="signoff sim $(CROSSING_CONFIG) $$bench $$corner --samples 0 -j 1 --out build/crossings/$$run/sim"; \
		echo "$$command" | tee build/crossings/$$run/command; \
		$$command > build/crossings/$$run/output 2>&1; echo $$? > build/crossings/$$run/status; \
	done
	python3 scripts/crossings_record.py $(CROSSING_CONFIG) build/crossings doc/crossings.rst

# one transient at 7 kHz and 100 mV near the band edge, at the trimmed code
edge-tone: venv layout
	signoff sim signoff/patgyr.toml edge_tone --corner fast_hot --out build/edge_tone

# model records, too long for CI; each writes its record and plot even when a figure misses, then fails
RECORDS := build/records
SIGNOFF_VALUES := build/signoff/patgyr/spec/values.csv

montecarlo: venv layout
	@test -f $(SIGNOFF_VALUES) || { echo "make: $(SIGNOFF_VALUES) missing; the comparison needs the mismatch samples of a full sign-off run (make signoff)" >&2; exit 1; }
	@for corner in tt slow_cold fast_hot; do \
		signoff sim signoff/patgyr.toml trimmed --corner $$corner --samples 0 --out $(RECORDS)/trimmed_$$corner || exit 1; \
	done
	signoff sim signoff/patgyr.toml gm_mismatch --corner tt --samples 2 --out $(RECORDS)/mismatch
	python3 scripts/montecarlo_record.py --samples 1000 \
		$(foreach corner,tt slow_cold fast_hot,--table $(corner)=$(RECORDS)/trimmed_$(corner)/spec/trimmed/$(corner)/model_table.json) \
		--sigmas $(RECORDS)/mismatch/spec/gm_mismatch/tt_sample_1/command.log \
		--transistor-values $(SIGNOFF_VALUES) --csv doc/records/montecarlo.csv --plot doc/montecarlo.png

# large-signal gain and HD3 against frequency, and THD against amplitude, at fast_hot
LARGE_SIGNAL := $(RECORDS)/large_signal/spec

large-signal: venv layout
	signoff sim signoff/patgyr.toml thd edge_tone noise --corner fast_hot --samples 0 --out $(RECORDS)/large_signal
	python3 scripts/large_signal_record.py frequency --curves $(LARGE_SIGNAL)/thd/fast_hot/curves.json \
		--log-1k $(LARGE_SIGNAL)/thd/fast_hot/command.log --log-7k $(LARGE_SIGNAL)/edge_tone/fast_hot/command.log \
		--csv doc/records/large_signal_frequency.csv --plot doc/large_signal_frequency.png
	python3 scripts/large_signal_record.py amplitude --curves $(LARGE_SIGNAL)/thd/fast_hot/curves.json \
		--log-thd $(LARGE_SIGNAL)/thd/fast_hot/command.log --log-noise $(LARGE_SIGNAL)/noise/fast_hot/command.log \
		--csv doc/records/thd_amplitude.csv --plot doc/thd_amplitude.png

# datasheet plots: response, trim law and noise at the three corners, THD spectrum at fast_hot
datasheet: venv layout
	rm -rf build/datasheet
	signoff sim signoff/patgyr.toml trimmed noise thd --corner tt,slow_cold,fast_hot --samples 0 --out build/datasheet
	python3 scripts/plot_datasheet.py build/datasheet doc

# refresh the locked limits from the shared tree
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
