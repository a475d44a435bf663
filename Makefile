# mikshape build and benches

CONFIG := signoff/mikshape.toml
CORNER ?= tt
BENCHES := amp_dc amp_loop amp_settle amp_offset comparator_offset noise bias_startup sample_boost aperture decision conversions dc_codes model

.PHONY: all test signoff tone even-tone conversions-mismatch $(BENCHES)

all: ctrl-vvp layout

include tb/ctrl.mk
include layout/layout.mk
include crossings/crossings.mk

# one bench at one corner
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the tone at the typical corner, printing its codes and the model's
tone: all
	signoff sim $(CONFIG) conversions --corner tt
	@grep -E "sample at|model at" build/signoff/mikshape.sim.conversions/spec/conversions/tt/command.log

test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/cdac1_array.toml
	signoff run $(CONFIG)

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
