PYTHON ?= python3
# a python with the klayout module, for the layout picture
PYTHON_EXE ?= python3
CONFIG := signoff/aubclk.toml

.PHONY: setup build layout layout-plot test lock full-loop loop-states drift tuning gmid signoff flow registers

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

build: setup
	$(PYTHON) gmid/sweep.py --out build/gmid
	$(PYTHON) gmid/sweep.py --compare build/gmid gmid/tables

# the drawn tank, never committed
layout: setup
	$(PYTHON) layout/tank.py --out build/layout/tank.gds

# the picture in doc/plots, with KLayout's Python module
layout-plot: layout
	$(PYTHON_EXE) plots/layout.py build/layout/tank.gds doc/plots/tank_layout.png

test: setup
	$(PYTHON) -m pytest -q tests

# the C bring-up routine as a shared library, with the flags of the logic bench's own build
.PHONY: sw
sw:
	$(PYTHON) -m tb.bringup build/sw

# signoff sim exits 1 while a loop row is pending, so the plot is drawn whenever the run left its data
lock: layout
	rm -f build/signoff/aubclk.sim.loop/spec/loop/tt/loop_phase.csv
	signoff sim $(CONFIG) loop --corner tt || echo "signoff sim exited $$?: see the rows above"
	$(PYTHON) -m plots.lock

# the whole transistor loop for 1.4 us at tt, outside CI because it takes 35 to 45 minutes
full-loop: layout
	rm -f build/full_loop/spec/loop/tt/loop_phase.csv
	signoff sim bench/full_loop.toml loop --corner tt --out build/full_loop || echo "signoff sim exited $$?: see the rows above"
	$(PYTHON) -m plots.lock --folder build/full_loop/spec/loop/tt --out build/full_loop/lock_full_tt.png

# the transistor run at tt from two divider start states, after the centre settling run, outside CI
loop-states: layout
	signoff sim bench/full_loop.toml states --corner tt --out build/loop_states

# the drift bench at one corner, CORNER=tt by default
CORNER ?= tt
drift: layout
	signoff sim $(CONFIG) drift --corner $(CORNER) --out build/drift-$(CORNER)

# the plot is drawn whenever the run left its tuning data, even with a row missed or pending
tuning: layout
	rm -f build/signoff/aubclk.sim.osc/spec/osc/tt/tuning.csv
	signoff sim $(CONFIG) osc --corner tt || echo "signoff sim exited $$?: see the rows above"
	$(PYTHON) -m plots.tuning

# buffer and divider by default; BENCHES="osc pump" adds other blocks, JOBS=3 runs three at once
.PHONY: crossings
crossings: layout
	$(PYTHON) crossings/run.py $(if $(JOBS),--jobs $(JOBS)) $(BENCHES)

gmid:
	$(PYTHON) gmid/sweep.py --out gmid/tables

# the logic through the OpenROAD flow into build/flow, timed at the slow and fast corners
flow: setup
	$(PYTHON) -m flow.run

# the register package, the bench's map, the C header and the datasheet's table from rtl/registers.toml
registers:
	$(PYTHON) rtl/registers.py

signoff: layout
	signoff run $(CONFIG)

# the model bench's fits at tt, ss and ff into tests/cases, and the common trim table for model/trim.py;
# make -j2 fits runs two corners at once
FITS := tt ss ff
.PHONY: fits $(addprefix fit-,$(FITS))
fits: $(addprefix fit-,$(FITS))
	$(PYTHON) -c "from model.loop import REFERENCES_HZ, common_table; from model.params import LoopParams; \
	print('TRIM_TABLE =', common_table([LoopParams.from_json(f'tests/cases/loop_params_{c}.json') for c in '$(FITS)'.split()], REFERENCES_HZ))"

$(addprefix fit-,$(FITS)): fit-%: layout
	rm -f build/fits/$*/spec/model/$*/loop_params.json
	signoff sim $(CONFIG) model --corner $* --out build/fits/$* || echo "signoff sim exited $$?: see the rows above"
	cp build/fits/$*/spec/model/$*/loop_params.json tests/cases/loop_params_$*.json

.PHONY: noise
noise: layout
	-signoff sim $(CONFIG) model --corner tt --out build/noise
	$(PYTHON) -m plots.noise build/noise/spec/model/tt/phase_noise.txt doc/plots/phase_noise_tt.png
