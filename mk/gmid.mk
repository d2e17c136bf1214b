# gm/ID tables of the sg13_hv devices, e.g. make gmid CORNER=ss TEMP=-40 GMID_DIR=build/gmid_ss_cold

PYTHON ?= .venv/bin/python
CORNER ?= mos_tt
GMID_DIR ?= build/gmid
GMID_JOBS ?= 2

# Many shells export TEMP as a scratch folder, so only a TEMP given on the make command line counts.
ifneq ($(origin TEMP),command line)
TEMP := 27
endif

.PHONY: gmid
gmid:
	PYTHONPATH=python $(PYTHON) -m meerkat.gmid build --root $(GMID_DIR) --corner $(CORNER) --temp $(TEMP) --jobs $(GMID_JOBS)
