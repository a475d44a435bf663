# mikshape build and benches

CONFIG := signoff/mikshape.toml
CORNER ?= tt
BENCHES := amp_dc amp_loop amp_settle amp_offset comparator_offset noise bias_startup sample_boost aperture decision conversions dc_codes model

.PHONY: all help test signoff tone even-tone conversions-mismatch $(BENCHES)

all: ctrl-vvp layout cells

include tb/ctrl.mk
include tb/cells.mk
include layout/layout.mk
include crossings/crossings.mk

# Each bench and corner keeps its own folder, so a run at another corner, or at a mistyped
# one, leaves every earlier run in place.
RUNS := build/runs

# one bench at one corner
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(RUNS)/$@.$(CORNER)

# the tone at the typical corner, printing its progress, then its codes and the model's
tone: all
	@log=$(RUNS)/conversions.tt/spec/conversions/tt/command.log; began=$$(date +%s); \
	echo "tone: the top level takes about 25 min at tt on a quiet machine; progress every minute"; \
	signoff sim $(CONFIG) conversions --corner tt --out $(RUNS)/conversions.tt & sim=$$!; \
	while kill -0 $$sim 2>/dev/null; do sleep 60; tail -n 1 $$log 2>/dev/null; done; \
	wait $$sim; status=$$?; \
	grep -E "sample at|model at" $$log; \
	echo "tone: took $$(( ($$(date +%s) - began) / 60 )) min"; exit $$status

help:
	@echo "make all                  build the logic, the drawn array and the standard cells"
	@echo "make test                 the model's, the measurements' and the logic's tests"
	@echo "make tone                 the -1 dBFS tone at 3fs/8 through the top level at tt"
	@echo "make BENCH CORNER=C       one bench at one corner (tt, ss_cold, ff_hot), into $(RUNS)/BENCH.C"
	@echo "make signoff              signoff run on every configuration in signoff/"
	@echo "make crossings            each block's shortest bench at the crossing corners"
	@echo "make conversions-mismatch the tone at tt on five fixed-seed mismatch samples"
	@echo "make even-tone            a tone near fs/4 at tt with DWA_MODE high"
	@echo "make layout               the drawn array's GDS"
	@echo "benches: $(BENCHES)"

test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests

signoff: all
	@for config in $$(ls signoff/*.toml | grep -v limits.toml); do signoff run $$config || exit 1; done

# the tone at tt on five fixed-seed mismatch samples, outside CI
# The model runs without mismatch, so model_agreement may miss on a sample and signoff sim
# exit non-zero. The codes decide here: the grep fails when a sample printed no max_error_lsb.
conversions-mismatch: all
	-signoff sim $(CONFIG) conversions --corner tt --samples 5 --out build/conversions_mismatch
	@for run in tt tt_sample_1 tt_sample_2 tt_sample_3 tt_sample_4 tt_sample_5; do \
		grep -H "max_error_lsb" build/conversions_mismatch/spec/conversions/$$run/command.log || exit 1; \
	done

# the even mode at tt on a tone near fs/4, outside CI
# The tone runs through the conversions bench with DWA_MODE high, in its own folder.
even-tone: all
	signoff sim runs/even_mode.toml even_tone --corner tt --out build/even_tone
