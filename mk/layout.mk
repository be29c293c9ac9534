LAYOUT_BUILD := $(BUILD)/layout
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plots extracted
all: layout

layout: $(LAYOUT_BUILD)/ota.gds $(LAYOUT_BUILD)/cmfb.gds

# the script writes both cells; it deletes them on an error, which is how a failure shows
$(LAYOUT_BUILD)/ota.gds $(LAYOUT_BUILD)/cmfb.gds &: layout/ota_cmfb.tcl
	@mkdir -p $(LAYOUT_BUILD)
	LAYOUT_DIR=$(LAYOUT_BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_cmfb.tcl \
	  < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $(LAYOUT_BUILD)/ota.gds && test -s $(LAYOUT_BUILD)/cmfb.gds \
	  || { grep -v '^ *Generating' $(LAYOUT_BUILD)/magic.log | tail -20; exit 1; }

# pictures for the documents, drawn with KLayout's python module
PYTHON_EXE ?= python3
layout-plots: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_BUILD) doc/plots

# extracted netlists for the modulator's benches, with each drawn transistor's fingers merged
EXTRACTED := build/extracted
all: extracted

extracted: $(EXTRACTED)/ota_merged.spice $(EXTRACTED)/cmfb_merged.spice

$(EXTRACTED)/ota.spice $(EXTRACTED)/cmfb.spice &: $(LAYOUT_BUILD)/ota.gds $(LAYOUT_BUILD)/cmfb.gds signoff/ota.toml
	signoff extract signoff/ota.toml ota cmfb

$(EXTRACTED)/%_merged.spice: $(EXTRACTED)/%.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@
