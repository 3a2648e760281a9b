# Sukvane make targets

CONFIG := signoff/sukvane.toml
CORNER ?= tt
SIM := build/signoff/sukvane.sim
DEPS := build/pydeps

# Python packages live inside the clone
export PYTHONPATH := $(CURDIR)/$(DEPS):$(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
export PATH := $(CURDIR)/$(DEPS)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mplconfig

.PHONY: all deps test loop loop-acq4 vco ring pfd pump range div filter model logic tables signoff plots clean \
	gds layout-plot band-change curve-check hold-reltol crossings crossing-model crossing-div crossing-hold \
	crossing-converter phases converter lane phases-point phases-tolerance record-params flow phase-noise-plot datasheet

all: loop

# Install the Python packages
deps: $(DEPS)/.installed

$(DEPS)/.installed: requirements.txt
	mkdir -p $(DEPS)
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir --target $(DEPS) -r requirements.txt
	touch $@

# Ring core layout
gds: deps
	python3 layout/ring_core.py --output build/gds/ring_core.gds

# Committed layout plot of the ring core, from the GDS
layout-plot: gds
	python3 scripts/plot_layout.py build/gds/ring_core.gds --cell ring_core --output doc/plots/ring_core_layout.png

# Control logic through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# Unit tests of the measurements, the model and the logic helpers
test: deps
	python3 -m pytest -q

# Typical transistor loop, with the lock-transient and step plots
loop: deps
	signoff sim $(CONFIG) lock --corner $(CORNER) -j 1
	python3 scripts/plot_lock.py $(SIM).lock/spec/lock/$(CORNER)/loop_lock.npz --output build/lock_$(CORNER).png --title "Schematic transistor loop at $(CORNER)"
	python3 scripts/plot_step.py $(SIM).lock/spec/lock/$(CORNER)/step_response.npz --output build/step_$(CORNER).png

# Typical transistor loop in the divided mode, from a divided reference 2.6 periods late
loop-acq4: deps
	signoff sim $(CONFIG) lock_acq4 --corner $(CORNER) -j 1

# Loop parameters for the logic bench's cases, with every band that a one-count move reaches
record-params: deps
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/record_$(CORNER)

# Tuning curves of the sixteen bands
vco: deps
	signoff sim $(CONFIG) vco --corner $(CORNER) -j 1
	python3 scripts/plot_tuning.py $(SIM).vco/spec/vco/$(CORNER)/vco_curves.csv build/tuning_$(CORNER).png

# Bands 0 and 15 of the ring core alone
ring: deps
	signoff sim signoff/ring_core.toml ring --corner $(CORNER) -j 1

# Block benches, the model and the logic
pfd pump range div filter model logic phases converter lane: deps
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

# Sign-off table of the datasheet, from a finished run of both configurations at COMMIT
COMMIT ?= $(shell git rev-parse --short HEAD)
RUNS ?= build/signoff

datasheet:
	python3 scripts/datasheet.py --commit $(COMMIT) --run $(RUNS)/sukvane --run $(RUNS)/ring_core

# Committed phase noise plot, from the model bench's jitter estimate at tt
# The model bench exits non-zero while a jitter row is missed, so the plot reads its file regardless.
phase-noise-plot: deps
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/model_jitter_tt; \
	python3 scripts/plot_phase_noise.py build/model_jitter_tt/spec/model/tt/phase_noise_tt.csv --output doc/plots/phase_noise_tt.png

# Band change at both ends of the temperature range, against the settled ring
band-change: deps
	status=0; \
	for run in "ss -40 ss_cold" "ss 125 ss_hot" "ff -40 ff_cold" "ff 125 ff_hot"; do \
	    set -- $$run; \
	    signoff sim $(CONFIG) band_change --corner $$1 --at temp=$$2 -j 1 --out build/band_change_$$3 || status=1; \
	done; exit $$status

# Stepped tuning curves against one transient a point
curve-check: deps
	signoff sim $(CONFIG) curve_check --corner $(CORNER) -j 1 --out build/curve_check_$(CORNER)

# Hold margin with a tenfold tighter reltol in every tuning deck
hold-reltol: deps
	SUKVANE_RELTOL=1e-4 signoff sim $(CONFIG) vco --corner $(CORNER) -j 1 --out build/hold_reltol_$(CORNER)

# Runs at the crossings of process, supply, temperature and passives
crossings: crossing-model crossing-div crossing-hold crossing-converter

crossing-model: deps
	status=0; \
	signoff sim $(CONFIG) model --corner ss --at temp=-40 -j 1 --out build/crossing_model_ss_cold || status=1; \
	signoff sim $(CONFIG) model --corner ff --at temp=125 --at vdd=1.71 -j 1 --out build/crossing_model_ff_hot || status=1; \
	exit $$status

crossing-div: deps
	signoff sim $(CONFIG) div --corner ss --at temp=-40 -j 1 --out build/crossing_div_ss_cold

crossing-hold: deps
	python3 scripts/crossings_config.py --output build/crossings.toml
	status=0; \
	for corner in ss_lowrc ff_highrc; do \
	    SUKVANE_CORNERS=build/crossings.toml signoff sim build/crossings.toml vco --corner $$corner -j 1 \
	        --out build/crossing_hold_$$corner || status=1; \
	done; exit $$status

crossing-converter: deps
	status=0; \
	signoff sim $(CONFIG) converter --corner ss --at temp=-40 -j 1 --out build/crossing_converter_ss_cold || status=1; \
	signoff sim $(CONFIG) converter --corner ff --at temp=125 --at vdd=1.71 -j 1 --out build/crossing_converter_ff_hot || status=1; \
	exit $$status

# Band and vctrl of the phases bench from the vco bench's search at each corner
# The vco bench exits non-zero while a design row is open, so the script checks for the curves instead.
phases-point: deps
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) vco --corner $$corner -j 1 --out build/phases_point_$$corner; \
	done; \
	python3 scripts/phases_point.py 'build/phases_point_{corner}/spec/vco/{corner}'

# Phases bench figures at tighter reltol and time step, on its first mismatch sample at tt
phases-tolerance: deps
	signoff sim $(CONFIG) phases --corner tt -j 1 --out build/phases_tolerance_run; \
	python3 scripts/phases_tolerance.py build/phases_tolerance_run/spec/phases/tt_sample_1
