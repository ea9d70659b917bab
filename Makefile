# ---------------------------------------------------------------------------
# Makefile  haapole sign-off, benches and tests
# ---------------------------------------------------------------------------
PYTHON ?= python3
CONFIG ?= signoff/haapole.toml
BENCH  ?= func
CORNER ?= tt

.PHONY: check test signoff sim pending

# The README's test command
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
