# Sukvane make targets

CONFIG := signoff/sukvane.toml
CORNER ?= tt
SIM := build/signoff/sukvane.sim

.PHONY: all test loop vco pfd pump range tables signoff plots clean

all: loop

# Unit tests of the measurements
test:
	python3 -m pytest -q

# Typical transistor loop, with the lock-transient plot
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	python3 scripts/plot_lock.py $(SIM).loop/spec/loop/$(CORNER)/loop_lock.npz --output build/lock_$(CORNER).png --title "Schematic transistor loop at $(CORNER)"

# Tuning curves of the eight bands
vco:
	signoff sim $(CONFIG) vco --corner $(CORNER)
	python3 scripts/plot_tuning.py $(SIM).vco/spec/vco/$(CORNER)/vco_curves.csv build/tuning_$(CORNER).png

# Block benches
pfd pump range:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Sizing tables from kit sweeps
tables:
	python3 scripts/sizing_tables.py --corner $(CORNER)

# Whole sign-off, every bench at every corner
signoff:
	signoff run $(CONFIG)

# Committed plots, from the typical runs
plots: loop vco
	cp build/lock_tt.png doc/plots/lock_tt.png
	cp build/tuning_tt.png doc/plots/tuning_tt.png

clean:
	rm -rf build
