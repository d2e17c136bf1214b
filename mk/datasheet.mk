# Datasheet: the figures that no row gates, on the extracted core at every corner and the offset
# at three common modes on mismatch samples at tt, then doc/datasheet.md and its plots from these
# runs, the last make signoff and the long record

DATASHEET_BENCHES := supply noise rejection cload kick steps pulses swingload

.PHONY: datasheet datasheet-runs
datasheet-runs: venv layout
	mkdir -p build/datasheet
	for bench in $(DATASHEET_BENCHES); do \
		signoff sim -j $$(nproc) signoff/extra/datasheet.toml $$bench > build/datasheet/$$bench.txt || exit 1; \
	done
	signoff sim -j $$(nproc) signoff/extra/datasheet.toml offsetcm --corner tt --samples 50 > build/datasheet/offsetcm.txt

datasheet: datasheet-runs long-record
	PYTHONPATH=python $(PYTHON) -m meerkat.datasheet
