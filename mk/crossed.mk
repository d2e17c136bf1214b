# Crossed corners outside CI: each bench that needs no mismatch, at every corner of
# signoff/extra/crossed.toml, on the extracted core; the printed figures go to build/crossed/

CROSSED_BENCHES := loop wakeup swing function

.PHONY: crossed
crossed: venv layout
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do \
		signoff sim signoff/extra/crossed.toml $$bench > build/crossed/$$bench.txt || exit 1; \
	done
	cat build/crossed/*.txt
