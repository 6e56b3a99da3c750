SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= response

.PHONY: test pytest signoff pending response sim blocks datasheet lock clean

# what CI runs
test: pytest signoff pending

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending

# whole filter at typical, mid trim code
response:
	signoff sim signoff/patgyr.toml response --corner tt

# one bench at one corner while designing
sim:
	signoff sim signoff/patgyr.toml $(BENCH) --corner $(CORNER)

# block characterisation at one corner
blocks:
	@for bench in gm_block bias_block trim_block; do \
		signoff sim signoff/patgyr.toml $$bench --corner $(CORNER) --out build/blocks/$$bench || exit 1; \
	done

# datasheet plots from the trimmed bench at the three corners
datasheet:
	@for corner in tt slow_cold fast_hot; do \
		signoff sim signoff/patgyr.toml trimmed --corner $$corner --samples 0 --out build/datasheet/$$corner || exit 1; \
	done
	python3 scripts/plot_response.py build/datasheet doc/response.png doc/trim_law.png

# refresh the locked limits from the shared tree
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
