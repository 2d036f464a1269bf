# ------------------------------------------------------------------
# Makefile  olive-mdll tests, sign-off and longer runs
# ------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt
RUN    ?= build/signoff/mdll
TUNING_CORNERS ?= tt ss ff
PULLIN_CORNERS ?= tt ss ff
LABEL  ?= the sign-off run in $(RUN)
FLOW_RUN  ?= build/flow
FLOW_HOME ?= /opt/orfs/flow

.PHONY: test pytest signoff pending blocks loop fits tuning pullin sheet budget layout-plot clean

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

# model fits for the logic bench, one blocks bench run a corner
fits:
	mkdir -p fits build
	for corner in tt ss ff; do \
	  MDLL_CORNER=$$corner MDLL_FIT_OUT=fits/$$corner.json SIGNOFF_DIR=build/fits/$$corner \
	    $(PYTHON) -m mdll.bench blocks > build/fits-$$corner.log || exit 1; \
	done

# ring sweep for the datasheet's tuning curves, 7 control voltages in each of 16 bands
tuning:
	mkdir -p fits build
	for corner in $(TUNING_CORNERS); do \
	  MDLL_CORNER=$$corner SIGNOFF_DIR=build/tuning/$$corner \
	    $(PYTHON) -m mdll.tuning fits/tuning_$$corner.csv > build/tuning-$$corner.log || exit 1; \
	done

# pull-in from 5% slow and 5% fast on transistors against the model, over 30 CPU-minutes a corner
pullin:
	mkdir -p build
	status=0; for corner in $(PULLIN_CORNERS); do \
	  MDLL_CORNER=$$corner SIGNOFF_DIR=build/pullin/$$corner \
	    $(PYTHON) -m mdll.pullin fits/$$corner.json > build/pullin-$$corner.log || status=1; \
	done; exit $$status

# datasheet tables and plots from a sign-off run's folder
sheet:
	$(PYTHON) -m mdll.sheet $(RUN) --label "$(LABEL)"
	$(PYTHON) -m mdll.plots $(RUN) --label "$(LABEL)"

# jitter budget tables from a sign-off run's folder and the noise decks' logs at ss and ff
budget:
	$(PYTHON) -m mdll.budget tables $(RUN) --noise ss=doc/budget_noise_ss.log --noise ff=doc/budget_noise_ff.log --label "$(LABEL)"

# routed layout for the datasheet from a flow/run.sh folder, with the LEF files the flow read
layout-plot:
	lefs=$$(cd $(FLOW_RUN) && MAKEFLAGS= make -s --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_RUN))/orfs \
	    print-TECH_LEF print-SC_LEF print-ADDITIONAL_LEFS) || exit 1; \
	$(PYTHON) flow/layout_plot.py $(FLOW_RUN) \
	    $$(echo "$$lefs" | sed 's/^[A-Z_]*://' | xargs -n 1 printf -- '--lef %s ')

clean:
	rm -rf build spec
