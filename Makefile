PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op noise_rf noise_lf zback ripple ramp pdrelease slowramp stability stability_release
BENCH ?= op
CORNER ?= tt

.PHONY: setup typical sim tests signoff test lock crossings

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

typical:
	@for bench in $(BENCHES); do signoff sim signoff/kembias.toml $$bench --corner tt --samples 0 || exit 1; done

sim:
	signoff sim signoff/kembias.toml $(BENCH) --corner $(CORNER)

tests:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: tests signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

crossings:
	$(PYTHON) bench/crossings.py -j 2
