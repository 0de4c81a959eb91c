# guepard-drive: the main job (make sim) and the tests (make test).
# Tools the project needs: ngspice (45, with the OSDI PSP models of the kit), the IHP
# SG13G2 kit under PDK_ROOT, python3 with venv (numpy, pytest, matplotlib and klayout go
# into build/venv: make setup), and signoff, the project's sign-off command.

# Debian's python3 refuses a system-wide pip (PEP 668), so the packages live in a venv
# whose bin leads PATH: the configurations call a bare python3.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/guepard.toml
SIM_DIR := build/signoff/guepard.sim.function/spec/function/typical

.PHONY: all setup sim test unit signoff gds layout latchup model-sweep trim-logic datasheet-plots clean

# drawn cells: layout/CELL.tcl in Magic, EXTBlock added, extracted by signoff, fingers
# merged into build/layout/CELL.merged.spice (the view that the benches simulate)
LAYOUT_CELLS := gd_sense_src gd_sense_snk gd_cmp gd_dac gd_tsd
CONFIGS := signoff/guepard.toml signoff/core.toml signoff/sense_rc.toml
KLAYOUT_PYTHON ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: sim

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The whole circuit as a follower through an overload at the typical corner, and a plot
# of OUT and the output current (doc/function_typical.png).
sim: setup layout
	signoff sim $(CONFIG) function --corner typical
	$(PYTHON) tools/plot_function.py $(SIM_DIR)/function_wave.txt doc/function_typical.png

# The tests: the measurement code and the cells' own checks, the layout and its latch-up
# ties, then the sign-off of every configuration, whole.
test: unit layout latchup signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the drawn cells' GDS alone (Magic, then EXTBlock over each rppd)
gds: setup
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  echo "gds $$cell"; \
	  rm -f build/layout/$$cell.gds; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/$$cell.tcl > $$cell.magic.log 2>&1 < /dev/null) || exit 1; \
	  test -s build/layout/$$cell.gds || { tail build/layout/$$cell.magic.log; exit 1; }; \
	  $(KLAYOUT_PYTHON) tools/add_extblock.py build/layout/$$cell.gds || exit 1; \
	done

layout: gds
	@for cell in $(LAYOUT_CELLS); do \
	  echo "extract $$cell"; \
	  rm -f build/layout/$$cell.merged.spice; \
	  signoff extract -D view= signoff/core.toml $$cell || exit 1; \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice \
	    build/layout/$$cell.merged.spice || exit 1; \
	done

# LU.b read point by point: every part of N+Activ outside NWell within 20 um of a
# substrate tie (the kit's deck passes a diffusion that reaches a tie anywhere)
latchup: layout
	$(PYTHON) -m meas.latchup $(LAYOUT_CELLS:%=build/layout/%.gds)

# records too long for CI, committed under runs/ and doc/
model-sweep: layout
	signoff sim $(CONFIG) model --corner typical --out build/model-typical
	$(PYTHON) model/sweep.py build/model-typical/spec/model/typical 3.3 runs doc

trim-logic: layout
	mkdir -p build/trim-logic
	signoff sim $(CONFIG) trim_logic --corner typical --samples 0 -j 1 \
	  --out build/trim-logic/logic > build/trim-logic/logic.txt
	signoff sim $(CONFIG) trim --corner typical --samples 0 -j 1 \
	  --out build/trim-logic/trim > build/trim-logic/trim.txt
	$(PYTHON) tools/record_trim_logic.py build/trim-logic/logic.txt build/trim-logic/trim.txt \
	  runs/trim-logic.md

datasheet-plots: layout
	signoff sim $(CONFIG) trim --corner typical --samples 0 --out build/ds/trim
	signoff sim $(CONFIG) step --corner typical --out build/ds/step
	signoff sim $(CONFIG) pm --corner typical --out build/ds/pm
	signoff sim $(CONFIG) flow --corner typical --out build/ds/flow
	$(PYTHON) tools/plot_datasheet.py build/ds/trim/spec/trim/typical \
	  build/ds/step/spec/step/typical_cl_1n build/ds/pm/spec/pm/typical_cl_1n_rl_1k \
	  build/ds/flow/spec/flow/typical doc
	for corner in typical slow_cold fast_hot; do \
	  signoff sim $(CONFIG) blk_tsd --corner $$corner --out build/ds/tsd_$$corner || exit 1; \
	done
	$(PYTHON) tools/plot_tsd.py doc/tsd_hysteresis.png \
	  "gd_tsd with gd_bias (blk_tsd), extracted gd_tsd; PSP models extrapolated above 125 C" \
	  typical build/ds/tsd_typical/spec/blk_tsd/typical \
	  slow_cold build/ds/tsd_slow_cold/spec/blk_tsd/slow_cold \
	  fast_hot build/ds/tsd_fast_hot/spec/blk_tsd/fast_hot

clean:
	rm -rf build
