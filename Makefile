# Romad: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run test check signoff sim clean

all: check

# whole circuit at typical: the function bench
run:
	$(SIGNOFF) sim signoff/romad.toml function --corner tt

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing: make sim BENCH=loop CORNER=ss_cold
BENCH ?= function
CORNER ?= tt
sim:
	$(SIGNOFF) sim signoff/romad.toml $(BENCH) --corner $(CORNER)

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build .pytest_cache
