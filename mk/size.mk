# Sizing report of meerkat_opamp against the gm/ID targets, e.g. make size MODE=slow

PYTHON ?= .venv/bin/python
MODE ?= fast
GMID_DIR ?= build/gmid
SIZE_DIR ?= build/size

.PHONY: size
size: $(GMID_DIR)/index.csv
	PYTHONPATH=python $(PYTHON) -m meerkat.size --mode $(MODE) --gmid-root $(GMID_DIR) --run-root $(SIZE_DIR)

# The widths are read from typical tables, so the sweep is pinned to mos_tt at 27 C.
$(GMID_DIR)/index.csv:
	$(MAKE) -f mk/gmid.mk gmid PYTHON=$(PYTHON) GMID_DIR=$(GMID_DIR) CORNER=mos_tt TEMP=27
