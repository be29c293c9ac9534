PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
CELL_NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all cells test modulator clean
all: cells

cells: $(CELL_NETLISTS)

# an empty HOME has no ~/.xschem, without which parallel netlisting runs can exit with no output
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

-include mk/*.mk

# the main job: the modulator digitizing a tone at alpha 0, typical corner
modulator: all
	signoff sim signoff/modulator.toml tone_a0 --corner tt_1v20_27c

# the project's tests: estimators, then every check of every configuration
test: all
	python3 -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
