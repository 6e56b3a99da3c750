SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= response

.PHONY: test pytest signoff pending response sim lock montecarlo clean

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

# refresh the locked limits from the shared tree
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
