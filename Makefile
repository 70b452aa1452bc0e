# =============================================================================
# Makefile : bbf design runs, tests and sign-off
# =============================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all main test signoff check blocks pending clean

all: main

# whole filter at typical: f-3dB, gain and the response plot
main:
	$(PYTHON) tools/response.py --corner $(CORNER) --plot doc/response_$(CORNER).png

# own tests of the measurement code and bench plumbing
test:
	$(PYTHON) -m pytest -q tests

# sign-off, whole, on every configuration
signoff:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# block records, outside sign-off
blocks:
	for deck in benches/block/*.sp; do \
	    $(PYTHON) tools/blocksim.py $$deck --corner $(CORNER) || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
