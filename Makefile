# Sukvane make targets

CONFIG := signoff/sukvane.toml
CORNER ?= tt
SIM := build/signoff/sukvane.sim
DEPS := build/pydeps

# Python packages live inside the clone
export PYTHONPATH := $(CURDIR)/$(DEPS):$(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export PATH := $(CURDIR)/$(DEPS)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mplconfig

.PHONY: all deps test loop vco pfd pump range div filter model logic tables signoff plots clean \
	band-change curve-check hold-reltol crossings crossing-model crossing-div crossing-hold

all: loop

# Install the Python packages
deps: $(DEPS)/.installed

$(DEPS)/.installed: requirements.txt
	mkdir -p $(DEPS)
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir --target $(DEPS) -r requirements.txt
	touch $@

# Unit tests of the measurements, the model and the logic helpers
test: deps
	python3 -m pytest -q

# Typical transistor loop, with the lock-transient plot
loop: deps
	signoff sim $(CONFIG) lock --corner $(CORNER) -j 1
	python3 scripts/plot_lock.py $(SIM).lock/spec/lock/$(CORNER)/loop_lock.npz --output build/lock_$(CORNER).png --title "Schematic transistor loop at $(CORNER)"

# Tuning curves of the eight bands
vco: deps
	signoff sim $(CONFIG) vco --corner $(CORNER) -j 1
	python3 scripts/plot_tuning.py $(SIM).vco/spec/vco/$(CORNER)/vco_curves.csv build/tuning_$(CORNER).png

# Block benches, the model and the logic
pfd pump range div filter model logic: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j 1

# Sizing tables from kit sweeps
tables: deps
	python3 scripts/sizing_tables.py --corner $(CORNER)

# Whole sign-off, every bench at every corner
signoff: deps
	signoff run $(CONFIG)

# Committed plots, from the typical runs
plots: loop vco
	cp build/lock_tt.png doc/plots/lock_tt.png
	cp build/tuning_tt.png doc/plots/tuning_tt.png
	cp build/step_tt.png doc/plots/step_tt.png

# Band change at both ends of the temperature range, against the settled ring
band-change: deps
	signoff sim $(CONFIG) band_change --corner ss --at temp=-40 -j 1 --out build/band_change_ss_cold
	signoff sim $(CONFIG) band_change --corner ss --at temp=125 -j 1 --out build/band_change_ss_hot
	signoff sim $(CONFIG) band_change --corner ff --at temp=-40 -j 1 --out build/band_change_ff_cold
	signoff sim $(CONFIG) band_change --corner ff --at temp=125 -j 1 --out build/band_change_ff_hot

# Stepped tuning curves against one transient a point
curve-check: deps
	signoff sim $(CONFIG) curve_check --corner $(CORNER) -j 1 --out build/curve_check_$(CORNER)

# Hold margin with a tenfold tighter reltol in every tuning deck
hold-reltol: deps
	SUKVANE_RELTOL=1e-4 signoff sim $(CONFIG) vco --corner $(CORNER) -j 1 --out build/hold_reltol_$(CORNER)

# Runs at the crossings of process, supply, temperature and passives
crossings: crossing-model crossing-div crossing-hold

crossing-model: deps
	signoff sim $(CONFIG) model --corner ss --at temp=-40 -j 1 --out build/crossing_model_ss_cold
	signoff sim $(CONFIG) model --corner ff --at temp=125 --at vdd=1.71 -j 1 --out build/crossing_model_ff_hot

crossing-div: deps
	signoff sim $(CONFIG) div --corner ss --at temp=-40 -j 1 --out build/crossing_div_ss_cold

crossing-hold: deps
	python3 scripts/crossings_config.py --output build/crossings.toml
	SUKVANE_CORNERS=build/crossings.toml signoff sim build/crossings.toml vco --corner ss_lowrc -j 1 --out build/crossing_hold_ss_lowrc
	SUKVANE_CORNERS=build/crossings.toml signoff sim build/crossings.toml vco --corner ff_highrc -j 1 --out build/crossing_hold_ff_highrc

clean:
	rm -rf build
