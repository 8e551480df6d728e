SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
KIT ?= sky130_fd_sc_hd
CORNER ?= tt_025C_1v80
CELLS ?= cells/first.txt
BUILD ?= build

cells := $(shell cat $(CELLS))
galeak_sources := bin/galeak $(wildcard lib/galeak/*.tcl) decks/leakage.sp corners/$(CORNER).tcl
tables := $(addprefix $(BUILD)/$(CORNER)/,$(addsuffix /states.csv,$(cells)))
library := $(BUILD)/lib/$(CORNER)/$(KIT)__$(CORNER)_galeak.lib

.PHONY: all lib jobs test unit yosys signoff benchmark clean

all: lib

lib: $(library)

jobs: $(tables)

$(BUILD)/$(CORNER)/%/states.csv: $(galeak_sources)
	bin/galeak characterise $(CORNER) $* -kit $(KIT) -build $(BUILD)

$(library): $(tables) $(CELLS)
	bin/galeak liberty $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -output $@

test: lib
	tclsh tests/all.tcl
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/galeak.toml

benchmark:
	tests/benchmark.sh $(CORNER) $(CELLS)

clean:
	rm -rf $(BUILD)
