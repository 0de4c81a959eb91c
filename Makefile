# guepard-drive: the main job (make sim) and the tests (make test).
# Tools the project needs: ngspice (45, with the OSDI PSP models of the kit), the IHP
# SG13G2 kit under PDK_ROOT, python3 with numpy (and pytest, matplotlib: make setup), and
# signoff, the project's sign-off command.

PYTHON ?= python3
CONFIG := signoff/guepard.toml
SIM_DIR := build/signoff/guepard.sim.function/spec/function/typical

.PHONY: all setup sim test unit signoff signoff-typical clean

all: sim

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The whole circuit as a follower through an overload at the typical corner, and a plot
# of OUT and the output current (doc/function_typical.png).
sim: setup
	signoff sim $(CONFIG) function --corner typical
	$(PYTHON) tools/plot_function.py $(SIM_DIR)/function_wave.txt doc/function_typical.png

# The tests: the measurement code and the cells' own checks, then the sign-off, whole.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
