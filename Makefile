# Flindra: one Makefile for set-up, sign-off steps, grading and tests.
#   make grade                 grade the lab-1 reference solution
#   make grade LAB=lab3        grade the lab-3 reference (fl_tspc_div2_x1)
#   make grade LAB=lab1 SUBMISSION=path/to/script.py
#   make test                  the test suite
#   make drc|lvs|pex|sim CELL=fl_schm_inv_x1   (or CELL=fl_tspc_div2_x1)
#   make compare               fl_tspc_div2_x1 beside the kit's sg13g2_dfrbp_1 on the divider
#                              bench: writes labs/lab3/compare.yaml
#   make compare-lab4          fl_div23_x1 beside the 2/3 function from kit cells on the lab-4
#                              bench: writes labs/lab4/compare.yaml
#   make sheets                render the labs' task sheets (labs/<lab>/sheet.md) from spec.yaml
#   make block                 the routed block (OpenROAD place and route, OpenSTA, merged GDS,
#                              kit DRC and LVS) into runs/block: docs/block.md
#   make views                 LEF, Liberty, Verilog and datasheets of the central cells, into
#                              runs/views (VIEWS_INSTALL=1 copies them over the committed files)

PYTHON_BOOT ?= python3.11
VENV        := .venv
PY          := $(VENV)/bin/python
LAB         ?= lab1
SUBMISSION  ?=
CELL        ?= fl_schm_inv_x1
RUN         ?= runs/$(CELL)
# PDK_ROOT comes from the machine (the kit lies under $(PDK_ROOT)/ihp-sg13g2)
export PDK_ROOT
export OMP_NUM_THREADS := 1

.PHONY: venv grade test drc lvs pex sim column sheets compare compare-lab4 views block clean

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip==23.2.1
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

grade: venv
	$(PY) -m flindra grade $(LAB) $(SUBMISSION)

test: venv
	$(PY) -m pytest -q tests

column: venv
	$(PY) -m flindra column $(CELL) $(RUN)/column

drc: venv
	$(PY) -m flindra drc $(CELL) $(RUN)/drc

lvs: venv
	$(PY) -m flindra lvs $(CELL) $(RUN)/lvs

pex: venv
	$(PY) -m flindra pex $(CELL) $(RUN)/pex

sim: venv
	$(PY) -m flindra sim $(CELL) $(RUN)/sim

sheets: venv
	$(PY) -m flindra.sheets

VIEWS_INSTALL ?=
views: venv
	$(PY) -m flindra.views runs/views $(if $(VIEWS_INSTALL),--install)

block: venv
	rm -rf runs/block
	$(PY) -m flindra.block runs/block

compare: venv
	$(PY) -m flindra.compare runs/compare labs/lab3/compare.yaml

compare-lab4: venv
	$(PY) -m flindra.compare_prescaler runs/compare_lab4 labs/lab4/compare.yaml

clean:
	rm -rf runs
