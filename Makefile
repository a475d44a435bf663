# mikshape build and benches

CONFIG := signoff/mikshape.toml
CORNER ?= tt
BENCHES := amp_dc amp_loop amp_settle comparator_offset noise bias_startup sample_boost conversions dc_codes

.PHONY: all test signoff tone $(BENCHES)

all: ctrl-vvp layout

include tb/ctrl.mk
include layout/layout.mk

# one bench at one corner
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the tone at the typical corner, printing its codes
tone: all
	signoff sim $(CONFIG) conversions --corner tt
	@grep "sample at" build/signoff/mikshape.sim.conversions/spec/conversions/tt/command.log

test: all
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
