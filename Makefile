PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op noise_rf noise_lf zback ripple ramp pdrelease pdpulse slowramp stability stability_release pdcurrent
BENCH ?= op
CORNER ?= tt

.PHONY: setup typical sim tests layout picture signoff test lock crossings plots linearity characteristics yield cascode pulses

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

JOBS ?= 8

# one call, so the core is extracted once for every testbench
typical: layout
	signoff sim signoff/kembias.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)

sim: layout
	signoff sim signoff/kembias.toml $(BENCH) --corner $(CORNER)

tests:
	$(PYTHON) -m pytest -q tests

# every drawn block has its own folder, because magic reads an existing cell
# instead of drawing it, and the blocks' generators may give cells one name.
# each folder starts empty. layout/abstract.tcl then writes the block's LEF view
DRAWN := $(filter-out abstract shapes,$(basename $(notdir $(wildcard layout/*.tcl))))

layout:
	rm -rf build/layout
	@for cell in $(DRAWN); do \
	    mkdir -p build/layout/$$cell; \
	    ( cd build/layout/$$cell && \
	      magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$$cell.tcl < /dev/null > magic.log 2>&1; \
	      CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/abstract.tcl < /dev/null > lef.log 2>&1; \
	      grep "^Error" magic.log lef.log && exit 1; \
	      test -f $$cell.mag -a -f $$cell.gds -a -f $$cell.lef || { tail -20 magic.log lef.log; exit 1; } ) \
	    || { echo "make layout: $$cell failed"; exit 1; }; \
	    echo "drawn: build/layout/$$cell"; \
	done

picture: layout
	$(PYTHON_EXE) layout/picture.py

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: tests signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

crossings:
	$(PYTHON) bench/crossings.py -j 2

plots: layout
	$(PYTHON) bench/datasheet.py -j 2

linearity:
	$(PYTHON) bench/linearity.py -j 2

characteristics:
	$(PYTHON) bench/characteristics.py

yield: layout
	$(PYTHON) bench/yield.py -j 2

cascode: layout
	signoff sim bench/application.toml cascode --corner tt,slow,fast,cold_fast,hot_slow -j 2

# power-down pulses from a few ns up at the slow corners, where the window's reset is slowest
PULSES := 2n,4n,6n,8n,10n,12n,14n,16n,20n,30n,50n,0.1u,0.2u,0.3u,0.5u

pulses: layout
	signoff sim signoff/kembias.toml pdpulse --corner slow,hot_slow --at width=$(PULSES) -j $(JOBS) --out build/pulses
