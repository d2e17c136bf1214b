# meerkat-drive

PYTHON := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test signoff pending clean

all: test

venv: .venv/.stamp

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

include mk/gmid.mk
include mk/size.mk
include mk/layout.mk
include mk/crossed.mk
include mk/model.mk
include mk/datasheet.mk

test: venv
	$(PYTHON) -m pytest tests -q

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: venv layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $$(nproc) $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf build
