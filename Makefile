# ------------------------------------------------------------------
# Makefile  olive-mdll tests, sign-off and longer runs
# ------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt

.PHONY: test pytest signoff pending blocks loop crossings study-wires plots clean

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/mdll.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ------------------------------------------------------------------
# Single benches by hand
# ------------------------------------------------------------------

blocks:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m mdll.bench blocks

loop:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m mdll.bench loop

clean:
	rm -rf build spec
