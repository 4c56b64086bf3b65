# Reuna
SIGNOFF := signoff
CONFIG := signoff/reuna.toml
CORNER ?= tt
RUNS := build/signoff/reuna.sim

.PHONY: all loop loop-full blocks noise params plots test unit signoff behavioural pending clean

all: loop blocks plots

# closed loop at one corner: settling on the fitted oscillator, ten cycles on transistors
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out $(RUNS).loop

# whole settling run on transistors
loop-full:
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER) --out $(RUNS).loop_full

# tuning, loop model, noise budget and cold start
blocks:
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER) --out $(RUNS).blocks

noise:
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER) --out $(RUNS).noise
	python3 model/loop.py plot build/noise/phase_noise_$(CORNER).txt doc/phase_noise_$(CORNER).png

# model parameters of every corner, from bench blocks
params:
	$(SIGNOFF) sim $(CONFIG) blocks --corner tt,ss_hot,ff_cold --out $(RUNS).params
	for corner in tt ss_hot ff_cold; do cp $(RUNS).params/spec/blocks/$$corner/params.txt model/rnm/params/$$corner.txt; done

plots:
	python3 bench/plots.py

# behavioural loop, the basis of a two-run path
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/loop_behavioural.sp > run.log
	python3 bench/pll_measure.py build/behavioural/loop_behavioural.txt 1.8

test: unit signoff pending

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
