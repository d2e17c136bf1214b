# Drawn core: the GDS from the layout script, and the small plot of it in doc/

PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/meerkat_opamp.gds

.PHONY: layout layout-plot tie-reach
layout: $(GDS)

$(GDS): layout/meerkat_opamp.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/meerkat_opamp.py -rd output=$@

# doc/layout.png is committed; this target remakes it from the GDS
layout-plot: $(GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/layout.png

# LU.b for every part of N+ active, which the kit deck's form of the rule does not judge
# (layout/tie_reach.py says why)
tie-reach: $(GDS)
	$(KLAYOUT) -b -r layout/tie_reach.py -rd gds=$(GDS)
