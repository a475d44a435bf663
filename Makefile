# mikshape build and benches

CONFIG := signoff/mikshape.toml
CORNER ?= tt
BENCHES := amp_dc amp_loop amp_settle comparator_offset noise bias_startup sample_boost conversions dc_codes

.PHONY: all test signoff tone $(BENCHES)

all: ctrl-vvp

include tb/ctrl.mk

# one bench at one corner
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the tone at the typical corner, printing its codes
tone: conversions

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
