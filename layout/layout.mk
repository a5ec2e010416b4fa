# Drawn cells, their LVS netlists and their pictures

PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes and removes fixed file names in the temporary folder as it
# loads, so two layouts built at once (a planted fault's rebuild beside another) each get a
# temporary folder of their own.
KLAYOUT_BATCH = mkdir -p $(abspath build/tmp/$(@F)) && TMPDIR=$(abspath build/tmp/$(@F)) \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

DRAWN_CELLS := rdac cdac preamp latch bias

.PHONY: layout extracted layout-png

layout: $(foreach cell,$(DRAWN_CELLS),build/layout/$(cell).gds)

# netlists that the sign-off simulates: Magic's extraction with each transistor's fingers merged
extracted: $(foreach cell,$(DRAWN_CELLS),build/extracted/$(cell).merged.spice)

build/extracted/%.spice: build/layout/%.gds circuits/%.spice layout/extraction.toml
	signoff extract layout/extraction.toml $*

build/extracted/%.merged.spice: build/extracted/%.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

.SECONDARY: $(foreach cell,$(DRAWN_CELLS),build/extracted/$(cell).spice)

build/layout/rdac.gds: layout/rdac.py layout/helpers.py circuits/rdac.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/rdac.py

build/layout/cdac.gds: layout/cdac.py layout/helpers.py circuits/cdac.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/cdac.py

# one script draws both comparator cells
build/layout/preamp.gds build/layout/latch.gds &: layout/comparator.py layout/helpers.py circuits/preamp.spice circuits/latch.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/comparator.py

build/layout/bias.gds: layout/bias.py layout/helpers.py circuits/bias.spice
	@mkdir -p build/layout
	$(KLAYOUT_BATCH) -r layout/bias.py

layout-png: doc/rdac_layout.png doc/cdac_layout.png doc/comparator_layout.png doc/bias_layout.png

doc/rdac_layout.png: layout/plot_rdac.py layout/plot_helpers.py build/layout/rdac.gds
	$(KLAYOUT_BATCH) -r layout/plot_rdac.py

doc/cdac_layout.png: layout/plot_cdac.py layout/plot_helpers.py build/layout/cdac.gds
	$(KLAYOUT_BATCH) -r layout/plot_cdac.py

doc/comparator_layout.png: layout/plot_comparator.py layout/plot_helpers.py build/layout/preamp.gds build/layout/latch.gds
	$(KLAYOUT_BATCH) -r layout/plot_comparator.py

doc/bias_layout.png: layout/plot_bias.py layout/plot_helpers.py build/layout/bias.gds
	$(KLAYOUT_BATCH) -r layout/plot_bias.py
