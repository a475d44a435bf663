# Crossing corners: each block's shortest bench once, outside CI

CROSS_CORNERS := ss_cold_rclow ff_hot_lowv_rclow ff_hot_lowv_rchigh ss_hot_lowv ff_cold_highv tt_rchigh tt_rclow
CROSS_BENCHES := sample_boost comparator_offset amp_dc amp_loop amp_settle bias_startup aperture
CROSS_JOBS ?= 6
CROSS_LOGS := \
	$(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/crossings/mikshape.$(bench).$(corner).log)) \
	$(foreach corner,$(CROSS_CORNERS),build/crossings/cdac1_array.steps.$(corner).log)

.PHONY: crossings crossings-runs

crossings: all
	@rm -rf build/crossings
	@mkdir -p build/crossings
	$(MAKE) -j$(CROSS_JOBS) crossings-runs
	@echo "crossings: rows and failures"
	@grep -h -E "^row |failed|error|not measured" $(CROSS_LOGS) || true

crossings-runs: $(CROSS_LOGS)

# A run that fails still leaves its log, with the failure at its end.
build/crossings/%.log:
	@config=$(word 1,$(subst ., ,$*)); bench=$(word 2,$(subst ., ,$*)); corner=$(word 3,$(subst ., ,$*)); \
	echo "crossings: $$bench at $$corner"; \
	signoff sim crossings/$${config}_crossings.toml $$bench --corner $$corner --samples 0 \
		--out build/crossings/$* > $@ 2>&1 || echo "crossings: $$bench at $$corner failed" >> $@
