# Verilog-A model and its long record

OPENVAF ?= openvaf
OSDI := build/model/meerkat_opamp.osdi

.PHONY: model long-record
model: $(OSDI)

$(OSDI): model/meerkat_opamp.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# the model alone, with the parameters of the last make signoff; writes doc/long_record.rst
long-record: venv model
	PYTHONPATH=python $(PYTHON) -m meerkat.longrecord --osdi $(OSDI)
