# oursplitloopadc build and checks

SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_SIM := signoff sim signoff/adc.toml

-include rtl/logic.mk

.PHONY: all test modulator signoff recovery noise quantizer clean

# main job: the modulator at the typical corner, +0.25 FS
all: modulator

modulator: logic-so
	$(SIGNOFF_SIM) modulator_dc --corner tt --at dc_fs=0.25
	@grep -h "^codes" build/signoff/adc.sim.modulator_dc/spec/modulator_dc/*/run.log | head -n 4

test: logic-so signoff

signoff: logic-so
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	    echo "== pending items"; cat signoff/pending; \
	done; exit $$status

# railed integrators at the low-RC corner, both signs, zero input
recovery: logic-so
	$(SIGNOFF_SIM) modulator_railed --corner ff_cold --at dc_fs=0 --at rail=1,-1
	@grep -h "^codes" build/signoff/adc.sim.modulator_railed/spec/modulator_railed/*/run.log

# first integrator noise with its DAC, sinks and bias, every corner
noise:
	$(SIGNOFF_SIM) int1_noise --corner tt,ss_cold,ss_hot,ff_cold

# comparator offset over ten mismatch samples, quantizer thresholds and summing-node pole
quantizer:
	$(SIGNOFF_SIM) comparator --corner tt --samples 10
	$(SIGNOFF_SIM) quantizer --corner tt,ss_cold,ss_hot,ff_cold

clean:
	rm -rf build
