# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of cassar
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GROUPS  := measure trim model cosim logic rules crossings flow signoff

.PHONY: all cdac test convert crossings logic-power-spice check-sampler check-logic check-model model-test measure-speed plots clean $(addprefix test-,$(GROUPS))

all: cdac cosim cosim12 layout model flow

include rtl/Makefile.inc
include layout/Makefile.inc
include model/Makefile.inc
include flow/Makefile.inc

# ============================================================================
# Array netlist
# ============================================================================

cdac: circuit/cdac.spice circuit/cdac12.spice

circuit/cdac.spice: circuit/cdac.tcl
	tclsh circuit/cdac.tcl $@

circuit/cdac12.spice: circuit/cdac12.tcl
	tclsh circuit/cdac12.tcl $@

# ============================================================================
# Tests
# ============================================================================

# Every group runs even when an earlier one fails; the last line counts groups.
test: all
	@passed=0; failed=0; \
	for group in $(GROUPS); do \
	    if $(MAKE) --no-print-directory test-$$group; then \
	        passed=$$((passed + 1)); \
	    else \
	        failed=$$((failed + 1)); echo "FAILED: test-$$group"; \
	    fi; \
	done; \
	echo "$$passed passed, $$failed failed"; \
	test $$failed -eq 0

test-measure:
	tclsh tests/test_measure.tcl

test-trim:
	python3 tests/test_trim.py

test-model: model
	python3 tests/test_model.py

test-crossings:
	tclsh tests/test_crossings.tcl

test-cosim: cosim-test

test-logic: logic-test model-test

# The model's record harness rejects bad parameters and inputs
model-test: $(MODEL_VVP)
	sh tests/logic/model_inputs.sh

test-flow:
	tclsh tests/test_flowcheck.tcl
	python3 tests/test_gatepower.py
	python3 tests/test_gatespice.py

test-rules: rules-test rules

# The verdict is the last line; SIGNOFF FAIL and ERROR exit non-zero. With
# four cores or more the configurations run side by side, each into its
# log, which is printed once all have ended, and each on half the cores, so
# that the two converters' benches do not crowd the machine past its cores
# and into their time-outs; with fewer cores they run in turn.
test-signoff: all
	@echo "pending rows:"; sed 's/^/  /' signoff/pending
	@status=0; \
	if [ "$$(nproc)" -ge 4 ]; then \
	    rm -f build/signoff-*.code; \
	    for config in $(CONFIGS); do \
	        name=$$(basename $$config .toml); \
	        ( signoff run -j $$(( $$(nproc) / 2 )) $$config > build/signoff-$$name.log 2>&1; \
	          echo $$? > build/signoff-$$name.code ) & \
	    done; \
	    wait; \
	    for config in $(CONFIGS); do \
	        name=$$(basename $$config .toml); \
	        cat build/signoff-$$name.log; \
	        test "$$(cat build/signoff-$$name.code 2>/dev/null)" = 0 || status=1; \
	        tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	    done; \
	else \
	    for config in $(CONFIGS); do \
	        name=$$(basename $$config .toml); \
	        signoff run $$config | tee build/signoff-$$name.log; \
	        code=$${PIPESTATUS[0]}; \
	        tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	        test $$code -eq 0 || status=1; \
	    done; \
	fi; \
	exit $$status

# Speed of the 1024-point windowed spectrum, recorded and not judged
measure-speed:
	@mkdir -p build
	@echo 'source scripts/measure.tcl; for {set i 0} {$$i < 1024} {incr i} {lappend record [expr {0.3 * sin(2 * acos(-1) * 215 * $$i / 1024.0)}]}; puts "1024-point windowed spectrum: [expr {round([lindex [time {measure::spectrum $$record blackman} 10] 0])}] us a run"' \
	    | tclsh | tee build/measure-speed.txt

# Sampler row alone, for the planted sampler fault
check-sampler:
	@signoff sim signoff/cassar.toml sampler --corner slow_cold | tee build/check-sampler.log
	@grep -q '^row sampler_sfdr, met' build/check-sampler.log || \
	    { grep -q '^row sampler_sfdr, missed' build/check-sampler.log && echo "sampler_sfdr is not met"; exit 1; }

# Logic rows alone, for the planted logic fault
check-logic:
	@mkdir -p build
	@signoff sim signoff/cassar.toml logic --out build/check-logic | tee build/check-logic.log
	@grep -q '^row logic_bench, met' build/check-logic.log || \
	    { grep -q '^row logic_bench, missed' build/check-logic.log && echo "logic_bench is not met"; exit 1; }

# Model bench alone at tt, for the planted array fault. The tool runs at
# least two mismatch draws. The array netlist is written again first, since
# the fault patches its generator.
check-model: layout model
	tclsh circuit/cdac.tcl circuit/cdac.spice
	@signoff sim signoff/cassar.toml model --corner tt --samples 2 -j 1 --out build/check-model | tee build/check-model.log
	@if grep -q '^row model_sndr, met' build/check-model.log; then :; \
	elif grep -q '^row model_sndr, missed' build/check-model.log; then echo "model_sndr is not met"; exit 1; \
	else echo "the model bench gave no model_sndr"; exit 2; fi

# ============================================================================
# Whole converter at typical
# ============================================================================

# The sine run needs the array netlist, the d_cosim library and the drawn
# comparator, and neither the model nor the routed SAR control
convert: cdac cosim layout
	signoff sim signoff/cassar.toml sine --corner tt
	@echo "codes:"; tr '\n' ' ' < build/signoff/cassar.sim.sine/spec/sine/tt/codes.txt; echo

# ============================================================================
# Block benches at the corner crossings
# ============================================================================

# Not part of test or CI: about 11 CPU-min, two simulations at a time
crossings: cdac
	tclsh scripts/crossings.tcl

# ============================================================================
# Routed SAR control at transistor level
# ============================================================================

# Not part of test or CI: about 20 CPU-min on one core. It replays the inputs
# and the window of the last power bench run at tt, which must exist and must
# have run on the same routed netlist:
#   signoff sim signoff/cassar.toml power --corner tt
# writes them below build/signoff/cassar.sim.power/spec/power/tt. Another run
# is named with POWER_RUN=folder.
POWER_RUN     ?= build/signoff/cassar.sim.power/spec/power/tt
GATESPICE_DIR ?= build/gatespice/spice

logic-power-spice: flow
	@test -f $(POWER_RUN)/power_0/logic_inputs.txt || \
	    { echo "no power bench run in $(POWER_RUN): run signoff sim signoff/cassar.toml power --corner tt"; exit 1; }
	python3 scripts/gatespice.py --netlist $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	    --inputs $(POWER_RUN)/power_0/logic_inputs.txt \
	    --start "$$(sed -n 's/^window_start_s = //p' $(POWER_RUN)/power_0/power_0.log)" \
	    --stop "$$(sed -n 's/^window_stop_s = //p' $(POWER_RUN)/power_0/power_0.log)" \
	    --out $(GATESPICE_DIR)
	@sed -n 's/^logic_uw = /OpenSTA logic_uw of the power bench = /p' $(POWER_RUN)/command.log

# ============================================================================
# Datasheet plots
# ============================================================================

# From the model and wave benches at tt, run here, and the convert runs of
# the last whole sign-off run (make test), which must exist. matplotlib is
# not on the machine image, so it goes into a venv under build/.
PLOT_ENV := build/plotenv

$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q matplotlib numpy

plots: all $(PLOT_ENV)/bin/python
	@test -d build/signoff/cassar/spec/convert || { echo "no convert runs: run make test first"; exit 1; }
	signoff sim signoff/cassar.toml model --corner tt --samples 2 -j 1 --out build/plots/model
	signoff sim signoff/cassar.toml wave --corner tt --out build/plots/wave
	$(PLOT_ENV)/bin/python scripts/plots.py --model-codes build/plots/model/spec/model/tt_sample_1/codes.txt \
	    --levels build/signoff/cassar/spec/convert --wave build/plots/wave/spec/wave/tt/wave_0/wave.txt
	$(MAKE) layout-png

clean:
	rm -rf build
