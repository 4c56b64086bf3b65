# Reuna
SIGNOFF := signoff
CONFIG := signoff/reuna.toml
CORNER ?= tt
RUNS := build/signoff/reuna.sim

.PHONY: all setup loop loop-full blocks noise params plots missed test unit signoff cpu behavioural pending clean layout bank-picture crossings datasheet

all: setup loop blocks plots missed

# the Python packages that the benches and tests import
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# A missed row does not stop make, so the plots are drawn whatever the rows give. A bench that could not
# run leaves its rows "not measured" (or none at all) in its table, and stops make.
RAN = awk -F'|' 'NR > 2 { rows++; if ($$9 ~ /not measured/) { print "  " $$2 "not measured"; bad++ } } \
	END { exit !(rows > 0 && bad == 0) }'

# closed loop at one corner: settling on the fitted oscillator, ten cycles on transistors
loop: layout
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out $(RUNS).loop || true
	@$(RAN) $(RUNS).loop/spec/table.md || { echo "bench loop could not run"; exit 1; }

# whole settling run on transistors
loop-full: layout
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER) --out $(RUNS).loop_full

# tuning, loop model, noise budget and cold start
blocks: layout
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER) --out $(RUNS).blocks || true
	@$(RAN) $(RUNS).blocks/spec/table.md || { echo "bench blocks could not run"; exit 1; }

noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER) --out $(RUNS).noise
	python3 model/loop.py plot build/noise/phase_noise_$(CORNER).txt doc/phase_noise_$(CORNER).png

# model parameters of every corner, from bench blocks
params: layout
	$(SIGNOFF) sim $(CONFIG) blocks --corner tt,ss_hot,ff_cold --out $(RUNS).params
	for corner in tt ss_hot ff_cold; do cp $(RUNS).params/spec/blocks/$$corner/params.txt model/rnm/params/$$corner.txt; done

plots:
	python3 bench/plots.py

# rows that the loop and blocks runs missed
missed:
	@echo "rows missed at $(CORNER):"
	@grep -h '| missed' $(RUNS).loop/spec/table.md $(RUNS).blocks/spec/table.md || echo "  none"

# behavioural loop, the basis of a two-run path
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../bench/loop_behavioural.sp > run.log
	python3 bench/pll_measure.py build/behavioural/loop_behavioural.txt 1.8

# drawn bank from the kit's generators, and its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	mkdir -p build/layout
	rm -f build/layout/bank.gds
	cd build/layout && { magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bank.tcl < /dev/null > magic.log 2>&1; status=$$?; grep -e '^bank:' -e 'Error' magic.log; test $$status -eq 0 && test -s bank.gds; }

bank-picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/bank.gds doc/bank_layout.png

test: setup unit signoff cpu pending

unit:
	python3 -m pytest -q tests

signoff: layout
	$(SIGNOFF) run signoff/bank.toml
	$(SIGNOFF) run $(CONFIG)

# CPU-minutes of every spec run against the plan's budget lines
cpu:
	python3 bench/cpu_report.py build/signoff/reuna/spec

# crossed corners, outside CI: each block's shortest bench, the drawn bank and the loop model
crossings: CROSSINGS := slow_cold,fast_hot_low,slow_passives_low,fast_passives_high
crossings: layout
	status=0; \
	$(SIGNOFF) sim bench/crossings_bank.toml bank --corner $(CROSSINGS) -j 3 --out build/crossings/bank || status=1; \
	$(SIGNOFF) sim bench/crossings.toml bias osc ampdet cml_div2 div16 pfd cp buffer --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings/benches || status=1; \
	$(SIGNOFF) sim bench/crossings.toml blocks --corner $(CROSSINGS) -j 1 --out build/crossings/model || status=1; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build

# datasheet from the last sign-off run
RUN_NAME ?= the last signoff run in build/signoff of commit $(shell git rev-parse --short HEAD)
datasheet:
	python3 doc/datasheet.py build/signoff "$(RUN_NAME)"
