PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op noise_rf noise_lf zback ripple ramp pdrelease slowramp stability stability_release pdcurrent
BENCH ?= op
CORNER ?= tt

.PHONY: setup typical sim tests layout picture signoff test lock crossings plots linearity characteristics yield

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

# magic reads an existing cell instead of drawing it, so the folder starts empty
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kembias_core.tcl < /dev/null > magic.log 2>&1; \
	grep -q "^Error" magic.log && { grep "^Error" magic.log; exit 1; }; \
	test -f kembias_core.mag -a -f kembias_core.gds || { tail -20 magic.log; exit 1; }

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
