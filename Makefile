PYTHON ?= python3
CONFIG := signoff/aubclk.toml

.PHONY: setup build test lock tuning gmid signoff

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

build: setup
	$(PYTHON) gmid/sweep.py --out build/gmid
	$(PYTHON) gmid/sweep.py --compare build/gmid gmid/tables

test: setup
	$(PYTHON) -m pytest -q tests

lock: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m bench.plot_lock

tuning: setup
	signoff sim $(CONFIG) osc --corner tt
	$(PYTHON) -m bench.plot_tuning

gmid:
	$(PYTHON) gmid/sweep.py --out gmid/tables

signoff:
	signoff run $(CONFIG)
