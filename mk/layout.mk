# Drawn core: the GDS from the layout script, and the small plot of it in doc/

PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/meerkat_opamp.gds

.PHONY: layout layout-plot
layout: $(GDS)

$(GDS): layout/meerkat_opamp.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/meerkat_opamp.py -rd output=$@

# doc/layout.png is committed; this target remakes it from the GDS
layout-plot: $(GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/layout.png
