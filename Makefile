# Reuna
SIGNOFF := signoff
CONFIG := signoff/reuna.toml
CORNER ?= tt

.PHONY: all loop loop-full osc plots test unit signoff behavioural pending clean

all: loop osc plots

# closed loop at one corner: settling on the fitted oscillator, ten cycles on transistors
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# whole settling run on transistors, about 45 minutes a corner
loop-full:
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER)

# tuning curves
osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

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
