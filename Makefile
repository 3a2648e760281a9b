# Sukvane make targets

CONFIG := signoff/sukvane.toml
CORNER ?= tt
SIM := build/signoff/sukvane.sim
DEPS := build/pydeps

# Python packages live inside the clone
export PYTHONPATH := $(CURDIR)/$(DEPS):$(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export PATH := $(CURDIR)/$(DEPS)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mplconfig

.PHONY: all deps test loop vco step pfd pump range div filter model logic tables signoff plots clean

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

# Model against the transistor loop on a 1 ns reference step
step: deps
	signoff sim $(CONFIG) step --corner $(CORNER) -j 1
	python3 scripts/plot_step.py $(SIM).step/spec/step/$(CORNER)/step_response.npz --output build/step_$(CORNER).png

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
plots: loop vco step
	cp build/lock_tt.png doc/plots/lock_tt.png
	cp build/tuning_tt.png doc/plots/tuning_tt.png
	cp build/step_tt.png doc/plots/step_tt.png

clean:
	rm -rf build
