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

.PHONY: test pytest signoff pending blocks loop acquire fits loop-fits tuning crossings pullin sheet budget layout-plot wires wires-table clean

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

acquire:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m mdll.acquire bench

# model fits for the logic, loop and acquire benches, one blocks bench run a corner, the three
# corners at once, then the loop fits beside them
fits:
	mkdir -p fits build
	status=0; \
	for corner in tt ss ff; do \
	  ( rm -rf build/fits/$$corner; \
	    MDLL_CORNER=$$corner MDLL_FIT_OUT=fits/$$corner.json SIGNOFF_DIR=build/fits/$$corner/blocks \
	      $(PYTHON) -m mdll.bench blocks > build/fits-$$corner.log ) & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	exit $$status
	$(MAKE) loop-fits

# the loop run's parameters from the logic's calibration on each corner's fit, the three corners
# at once
loop-fits:
	mkdir -p build
	status=0; \
	for corner in tt ss ff; do \
	  ( rm -rf build/fits/$$corner/loop; \
	    MDLL_CORNER=$$corner MDLL_FIT_OUT=fits/$$corner.json SIGNOFF_DIR=build/fits/$$corner/loop \
	      $(PYTHON) -m mdll.bench loop-start > build/fits-loop-$$corner.log ) & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	exit $$status

# ring sweep for the datasheet's tuning curves, 7 control voltages in each of 16 bands
tuning:
	mkdir -p fits build
	for corner in $(TUNING_CORNERS); do \
	  MDLL_CORNER=$$corner SIGNOFF_DIR=build/tuning/$$corner \
	    $(PYTHON) -m mdll.tuning fits/tuning_$$corner.csv > build/tuning-$$corner.log || exit 1; \
	done

# every block's shortest bench at the crossings of the specification's ranges, with ring_top
# through signoff at the same conditions; make -k runs them all when one fails
CROSSINGS ?= slow_cold fast_hot_low ss_low_passives ff_high_passives
CROSSING_slow_cold        = ss  temp=-40  vdd=0.665
CROSSING_fast_hot_low     = ff  temp=125  vdd=0.665
CROSSING_ss_low_passives  = ss  rfactor=0.85  cfactor=0.90
CROSSING_ff_high_passives = ff  rfactor=1.15  cfactor=1.10
# the corners themselves, for the margins that the crossings move
CROSSING_tt = tt
CROSSING_ss = ss
CROSSING_ff = ff

crossings: $(addprefix crossing-,$(CROSSINGS))

# signoff will not set rfactor for ring_top, whose deck never names it, so the passives
# crossings leave that run out
crossing-%:
	mkdir -p build/crossings/$*
	$(if $(filter rfactor=%,$(CROSSING_$*)),true,signoff sim signoff/mdll.toml ring_top \
	    --corner $(firstword $(CROSSING_$*)) $(addprefix --at ,$(wordlist 2,9,$(CROSSING_$*))) \
	    --out build/crossings/$*/signoff -j 1 > build/crossings/$*-ring_top.log)
	MDLL_CORNER=$(firstword $(CROSSING_$*)) MDLL_AT="$(wordlist 2,9,$(CROSSING_$*))" \
	    SIGNOFF_DIR=build/crossings/$* $(PYTHON) -m mdll.crossings > build/crossings/$*.log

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

# jitter budget tables from a sign-off run's folder and the noise decks' logs at ss and ff;
# BUDGET_STUDY names a wire-load study's folder (build/wires) to compare at wire = 2
BUDGET_STUDY ?=
budget:
	$(PYTHON) -m mdll.budget tables $(RUN) --noise ss=doc/budget_noise_ss.log --noise ff=doc/budget_noise_ff.log \
	    $(if $(BUDGET_STUDY),--wire2 $(BUDGET_STUDY)) --label "$(LABEL)"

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
# Blocks, loop and acquire benches at each corner and the mismatch bench at tt and ss with every
# wire load doubled, by hand with MDLL_AT. The blocks bench writes the corner's fit at wire = 2 and
# the logic's calibration on it writes the loop run's parameters into it, as 'make fits' does; the
# loop, acquire and mismatch benches of that corner then run on that fit, as the logic's search and
# calibration would run on the slowed ring. Every bench runs its own decks. Each run keeps
# signoff's folder layout. A bench that fails leaves its log and the others still run; the target
# then fails.

WIRES_CORNERS ?= tt ss ff
WIRES_MISMATCH_CORNERS ?= tt ss
WIRES_JOBS    ?= 2
WIRES_BASE    ?= $(RUN)
WIRES_BASE_LABEL  ?= the sign-off run in $(WIRES_BASE)
WIRES_STUDY_LABEL ?= the wire-study run in build/wires
WIRES_OPTIONS ?=
WIRES_RUN = MDLL_CORNER=$$corner MDLL_AT=wire=2 MDLL_JOBS=$(WIRES_JOBS)

wires:
	rm -rf build/wires && mkdir -p build/wires/fits
	status=0; \
	study() { bench=$$1; corner=$$2; shift 2; fit=$(CURDIR)/build/wires/fits/$$corner.json; \
	  folder=build/wires/$${bench}_$$corner/spec/$$bench/$${corner}_wire_2.0; mkdir -p $$folder; \
	  case $$bench in blocks|start) own=MDLL_FIT_OUT=$$fit;; *) own=MDLL_FIT=$$fit;; esac; \
	  env $(WIRES_RUN) SIGNOFF_DIR=$$folder $$own $(PYTHON) -m "$$@" > $$folder/command.log 2>&1; }; \
	for corner in $(WIRES_CORNERS); do \
	  ( study blocks $$corner mdll.bench blocks || exit 1; \
	    study start $$corner mdll.bench loop-start || exit 1; \
	    study loop $$corner mdll.bench loop & loop=$$!; \
	    study acquire $$corner mdll.acquire bench & acquire=$$!; \
	    case " $(WIRES_MISMATCH_CORNERS) " in *" $$corner "*) study mismatch $$corner mdll.mismatch || exit 1;; esac; \
	    wait $$loop && wait $$acquire ) & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	exit $$status

# margin tables of doc/wires.rst from the base run and the study's folders of the four benches.
# WIRES_OPTIONS names the runs that were not made or stopped early (--no-run, --partial,
# --no-figure), and a bench without a folder fails the target unless it is named there.
WIRES_FOLDERS = $(foreach corner,$(WIRES_CORNERS),$(foreach bench,blocks loop acquire,build/wires/$(bench)_$(corner))) \
	$(foreach corner,$(WIRES_MISMATCH_CORNERS),build/wires/mismatch_$(corner))

wires-table:
	$(PYTHON) -m mdll.wires --base $(WIRES_BASE) --study $(wildcard $(WIRES_FOLDERS)) \
	    --base-label "$(WIRES_BASE_LABEL)" --study-label "$(WIRES_STUDY_LABEL)" --first-section 3 $(WIRES_OPTIONS)

clean:
	rm -rf build spec
