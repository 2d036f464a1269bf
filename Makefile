# ------------------------------------------------------------------
# Makefile  olive-mdll tests, sign-off and longer runs
# ------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt
RUN    ?= build/signoff/mdll
TUNING_CORNERS ?= tt ss ff
LABEL  ?= the sign-off run in $(RUN)
FLOW_RUN  ?= build/flow
FLOW_HOME ?= /opt/orfs/flow

.PHONY: test pytest signoff pending blocks loop fits tuning sheet layout-plot wires wires-table clean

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

# datasheet tables and plots from a sign-off run's folder
sheet:
	$(PYTHON) -m mdll.sheet $(RUN) --label "$(LABEL)"
	$(PYTHON) -m mdll.plots $(RUN) --label "$(LABEL)"

# routed layout for the datasheet from a flow/run.sh folder, with the LEF files the flow read
layout-plot:
	lefs=$$(cd $(FLOW_RUN) && MAKEFLAGS= make -s --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_RUN))/orfs \
	    print-TECH_LEF print-SC_LEF print-ADDITIONAL_LEFS) || exit 1; \
	$(PYTHON) flow/layout_plot.py $(FLOW_RUN) \
	    $$(echo "$$lefs" | sed 's/^[A-Z_]*://' | xargs -n 1 printf -- '--lef %s ')

# ------------------------------------------------------------------
# Wire-load study
# ------------------------------------------------------------------
# Blocks and loop benches at each corner with every wire load doubled, by hand with MDLL_AT,
# because with one worker a bench the loop bench runs close to signoff's 60-minute time-out and
# the blocks bench to its 40. Each run keeps signoff's folder layout. A bench that fails leaves
# its log and the others still run; the target then fails.

WIRES_CORNERS ?= tt ss ff
WIRES_JOBS    ?= 1
WIRES_BASE    ?= $(RUN)
WIRES_BASE_LABEL  ?= the sign-off run in $(WIRES_BASE)
WIRES_STUDY_LABEL ?= the wire-study run in build/wires

wires:
	status=0; \
	for bench in loop blocks; do \
	  for corner in $(WIRES_CORNERS); do \
	    folder=build/wires/$${bench}_$$corner/spec/$$bench/$${corner}_wire_2.0; \
	    rm -rf build/wires/$${bench}_$$corner && mkdir -p $$folder; \
	    MDLL_CORNER=$$corner MDLL_AT=wire=2 MDLL_JOBS=$(WIRES_JOBS) SIGNOFF_DIR=$$folder \
	      $(PYTHON) -m mdll.bench $$bench > $$folder/command.log 2>&1 || status=1; \
	  done; \
	done; \
	exit $$status

# margin tables of doc/wires.rst from the base run and the study's folders
wires-table:
	$(PYTHON) -m mdll.wires --base $(WIRES_BASE) --study $(dir $(wildcard build/wires/blocks_*/spec build/wires/loop_*/spec)) \
	    --base-label "$(WIRES_BASE_LABEL)" --study-label "$(WIRES_STUDY_LABEL)" --first-section 3

clean:
	rm -rf build spec
