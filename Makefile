# =============================================================================
# Makefile  build and run targets of kazclk
# =============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/kazclk.toml

.PHONY: setup test unit signoff runtime loop locked model logic loop-full plot-lock plot-tie plot-tuning plot-noise plot-spur dither-tie block rtl-check crossings power clean

setup:
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

# Python tests, the RTL testbenches, then the whole sign-off
test: unit rtl-check signoff

unit:
	$(PYTHON) -m pytest -q tests

# The output and the CPU time of every process it ran are kept for CI's summary
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.out; status=$$?; times > build/signoff.times; exit $$status

# CPU time of the last sign-off and the wall time of each bench against its time-out
runtime:
	$(PYTHON) -m kazclk.runtime build/signoff/kazclk $(CONFIG) build/signoff.times

# Settling run at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Block benches at the corner crossings, outside CI
crossings:
	signoff run benches/crossings.toml -j 3

# Whole deck at 900 MHz started in lock, with the logic's share
power:
	signoff sim $(CONFIG) power --corner tt

# Block fits and the phase-domain model at one corner
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# Reset test and the closed-loop cases of the logic around the model
logic:
	signoff sim $(CONFIG) logic

# Lock transient of the settling run at tt, redrawn from its cycle file
plot-lock:
	$(PYTHON) -m kazclk.plots build/signoff/kazclk.sim.loop/spec/loop/tt doc/plots/lock_transient_tt.png tt

# Run on transistors alone, started in lock
locked:
	signoff sim $(CONFIG) locked --corner $(CORNER)

# TIE of the locked run at tt, redrawn from its closed-run files; REVISION names the run's revision
LOCKED_TT = build/signoff/kazclk.sim.locked/spec/locked/tt

plot-tie:
	$(PYTHON) -m kazclk.tieplot $(LOCKED_TT)/closed doc/plots/tie_locked_tt.png tt \
	    $(shell sed -n 's/^trip_ps = //p' $(LOCKED_TT)/command.log) $(REVISION)

# Tuning curves of every band at the three corners, from the last sign-off run
plot-tuning:
	$(PYTHON) -m kazclk.tuningplot build/signoff/kazclk/spec/tuning doc/plots/tuning_curves.png

# Phase noise by source and the low-bit jitter, from the last model bench at tt
MODEL_TT = build/signoff/kazclk/spec/model/tt

plot-noise:
	$(PYTHON) -m kazclk.noiseplot $(MODEL_TT)/phase_noise.json doc/plots/phase_noise_tt.png

plot-spur:
	$(PYTHON) -m kazclk.spurplot $(MODEL_TT)/model_parameters.json doc/plots/low_bit_jitter_tt.png

# TIE of the open ring under the dither alone at every corner, from the last sign-off run
dither-tie:
	set -o pipefail; for corner in tt ss ff; do \
	    $(PYTHON) -m kazclk.spur --dither build/signoff/kazclk/spec/model/$$corner/model_parameters.json \
	        | sed "s/^/$$corner /" | grep -v "_low_bits_[0-9]" || exit 1; \
	done

# Whole transistor loop from a phase step, about an hour of one core
loop-full:
	KAZCLK_LOOP_RUN=full signoff sim $(CONFIG) loop --corner $(CORNER)

# One block bench at one corner, e.g. make block BENCH=ring CORNER=ss
block:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

rtl-check:
	bash rtl/tb/run.sh

clean:
	rm -rf build
