# oursplitloopadc build and checks

SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_SIM := signoff sim signoff/adc.toml

# the included logic rules come first, so the main job is named as the default here
.DEFAULT_GOAL := all
-include rtl/logic.mk

.PHONY: all test modulator signoff recovery tolerance noise quantizer clean

# main job: the modulator at the typical corner, +0.25 FS
all: modulator

modulator: logic-so model-bin layout
	$(SIGNOFF_SIM) modulator_dc --corner tt --at dc_fs=0.25
	@grep -h "^codes" build/signoff/adc.sim.modulator_dc/spec/modulator_dc/*/run.log | head -n 4

test: logic-so model-bin spectrum-test model-test measurement-test layout cells-rebuilt signoff

signoff: logic-so model-bin layout cells-rebuilt
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	    echo "== pending items"; cat signoff/pending; \
	done; exit $$status

# real-number model with its testbench, and the spectral code's tests
MODEL_SOURCES := model/oursplitloopadc_model.sv model/model_tb.sv rtl/adc_logic.sv
MODEL_BIN := build/model/obj/model_tb

.PHONY: model-bin spectrum-test model-test measurement-test
model-bin: $(MODEL_BIN)

# Verilator would unroll the model's matrix loops into 14 MB of C++ and take 8 minutes
$(MODEL_BIN): $(MODEL_SOURCES)
	rm -rf build/model/obj
	mkdir -p build/model
	verilator --binary --timing -O3 --unroll-count 1 --unroll-stmts 1 --top-module model_tb \
	    -Mdir build/model/obj -o model_tb -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O2 \
	    $(MODEL_SOURCES) > build/model/build.log 2>&1 || { tail -20 build/model/build.log; exit 1; }

spectrum-test:
	python3 -m unittest discover -s tests/spectrum

model-test: model-bin
	python3 -m unittest discover -s tests/model

# the ngspice decks' own measurements on signals with known answers
measurement-test:
	python3 -m unittest discover -s tests/measurements

# datasheet curves from the model at the typical corner: SNDR against jitter for the split and the
# conventional loop, SNDR against level, the -3 dBFS spectrum
.PHONY: curves
curves: model-bin
	$(SIGNOFF_SIM) model_curves --corner tt --out build/curves
	@cat build/curves/spec/model_curves/tt/curves.csv

# datasheet plots from the curves run and a bias start-up run at the four corners (matplotlib
# comes from PyPI; neither target runs in CI)
.PHONY: plots
plots: curves
	$(SIGNOFF_SIM) bias_startup --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/plots/bias
	python3 doc/plots.py build/curves build/plots/bias

# railed integrators at the low-RC corner, the four sign combinations of x1 and x2, zero input
recovery: logic-so layout
	$(SIGNOFF_SIM) modulator_railed --corner ff_cold --at dc_fs=0 --at rail=1,-1 --at x2sign=1,-1
	@grep -h "^codes" build/signoff/adc.sim.modulator_railed/spec/modulator_railed/*/run.log

# transistor spectrum at ss_cold: a coherent -3 dBFS tone at 5625 Hz, 4096 codes after 64 to
# settle, and the model on the same stimulus with jitter and noise off (about 2.5 CPU-hours on
# one core; outside CI)
.PHONY: tone-spectrum
tone-spectrum: logic-so model-bin layout
	$(SIGNOFF_SIM) modulator_tone --corner ss_cold --at dc_fs=0 --out build/tone
	@grep -h "^transistor_\|^model_\|^tone_hz" build/tone/spec/modulator_tone/*/post.log

# the DC run at ss_cold and +0.25 FS run on for 256 codes past its window, whose mean must match
# the settled mean; the window and settled means are printed from the codes
.PHONY: settled
settled: logic-so layout
	$(SIGNOFF_SIM) modulator_dc_long --corner ss_cold --at dc_fs=0.25 --at extra=256 --out build/settled
	python3 scripts/settled_mean.py build/settled/spec/modulator_dc_long/*/run.log

# power-up: supplies ramped over 10 us, reset released 25 us after the start, at the slow and fast corners
.PHONY: powerup
powerup: logic-so layout
	$(SIGNOFF_SIM) modulator_powerup --corner ss_cold,ff_cold --at dc_fs=0,0.25 -j 2
	@grep -H "^codes\|^mean_error_pct\|^rail_clocks\|^ota1_pair_min" build/signoff/adc.sim.modulator_powerup/spec/modulator_powerup/*/run.log

# solver tolerance: the DC run at tt and ff_cold with reltol 1e-4 instead of 2e-3
tolerance: logic-so model-bin layout
	$(SIGNOFF_SIM) modulator_dc --corner tt,ff_cold --at dc_fs=0.25 --at solver_reltol=1e-4
	@grep -h "^reltol\|^mean_code\|^mean_error" build/signoff/adc.sim.modulator_dc/spec/modulator_dc/*/run.log

# first integrator noise with its DAC, sinks and bias, every corner
noise:
	$(SIGNOFF_SIM) int1_noise --corner tt,ss_cold,ss_hot,ff_cold

# comparator offset over ten mismatch samples, quantizer thresholds and summing-node pole
quantizer:
	$(SIGNOFF_SIM) comparator --corner tt --samples 10
	$(SIGNOFF_SIM) quantizer --corner tt,ss_cold,ss_hot,ff_cold

# offsets and one modulator DC run over fixed-seed mismatch samples, typical corner
.PHONY: mismatch
mismatch: logic-so model-bin layout
	$(SIGNOFF_SIM) comparator ota1_offset --corner tt --samples 10 -j 2 --out build/mismatch/offsets
	$(SIGNOFF_SIM) modulator_dc --corner tt --samples 2 --at dc_fs=0.25 -j 2 --out build/mismatch/modulator
	@grep -H "^mean_error_pct" build/mismatch/modulator/spec/modulator_dc/*/run.log

# block benches at the crossings of benches/crossed_corners.toml, outside CI
CROSSED := ss_lowrc,ff_hot,sf_hot,sf_cold,fs_hot,fs_cold,tt_highrc,tt_lowrc
CROSSED_BENCHES := ota1_loop ota2_loop comparator quantizer int1_noise bias_loop bias_startup dac_mismatch
.PHONY: crossed
crossed:
	@signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j 2 --out build/crossed; \
	    status=$$?; python3 scripts/crossed_table.py build/crossed/spec/values.csv; exit $$status

# the generated DAC cells written again, for signoff's rebuilt check
.PHONY: cells-rebuilt
cells-rebuilt:
	python3 scripts/gen_dac_cells.py build/cells

# main DAC array layout, drawn by Magic with the kit's device generators
.PHONY: layout
layout:
	mkdir -p build/layout && rm -f build/layout/main_dac_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/main_dac_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/main_dac_array.gds || (cat build/layout/magic.log; exit 1)

clean:
	rm -rf build
