# rdac layout, its LVS netlist and its picture

PDK_ROOT ?= /opt/pdk
KLAYOUT_BATCH = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-png

layout: build/layout/rdac.gds

build/layout/rdac.gds: layout/rdac.py circuits/rdac.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/rdac.py

layout-png: doc/rdac_layout.png

doc/rdac_layout.png: layout/plot_rdac.py build/layout/rdac.gds
	$(KLAYOUT_BATCH) -r layout/plot_rdac.py
