# Two-step ADC core
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff convert clock ramp clean

all: test

# Unit tests of the measurement package
unit:
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration; prints the pending list at the end
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

# The whole converter at typical: 16 conversions and their code errors
convert:
	signoff sim signoff/twostep.toml convert --corner tt

clock:
	signoff sim signoff/twostep.toml clock --corner tt

ramp:
	signoff sim signoff/twostep.toml ramp --corner tt

clean:
	rm -rf build spec
