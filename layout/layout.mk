# Drawn cells, their LVS netlists and their pictures

PDK_ROOT ?= /opt/pdk
KLAYOUT_BATCH = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-png

layout: build/layout/rdac.gds build/layout/cdac.gds build/layout/preamp.gds build/layout/latch.gds

build/layout/rdac.gds: layout/rdac.py circuits/rdac.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/rdac.py

build/layout/cdac.gds: layout/cdac.py circuits/cdac.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/cdac.py

# one script draws both comparator cells
build/layout/preamp.gds build/layout/latch.gds &: layout/comparator.py circuits/preamp.spice circuits/latch.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/comparator.py

layout-png: doc/rdac_layout.png doc/cdac_layout.png doc/comparator_layout.png

doc/rdac_layout.png: layout/plot_rdac.py build/layout/rdac.gds
	$(KLAYOUT_BATCH) -r layout/plot_rdac.py

doc/cdac_layout.png: layout/plot_cdac.py build/layout/cdac.gds
	$(KLAYOUT_BATCH) -r layout/plot_cdac.py

doc/comparator_layout.png: layout/plot_comparator.py build/layout/preamp.gds build/layout/latch.gds
	$(KLAYOUT_BATCH) -r layout/plot_comparator.py
