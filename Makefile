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
report_folder := $(BUILD)/reports/$(CORNER)
reports := $(report_folder)/findings.md $(report_folder)/shipped.md $(report_folder)/replay.md \
	$(report_folder)/consumers.md

.PHONY: all lib jobs replay reports report peer test benchmark clean

all: lib

lib: $(library)

jobs: $(tables)

$(BUILD)/$(CORNER)/%/states.csv: $(galeak_sources)
	bin/galeak characterise $(CORNER) $* -kit $(KIT) -build $(BUILD)

$(library): $(tables) $(CELLS)
	bin/galeak liberty $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -output $@

# the stack-order runs of findings go to build/CORNER/CELL/reorder
$(report_folder)/findings.md: $(library) $(galeak_sources)
	bin/galeak findings $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -library $(library) -output $@

$(report_folder)/shipped.md: $(library) $(galeak_sources)
	bin/galeak compare $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -library $(library) -output $@ \
		-plot $(report_folder)/shipped_histogram.png

# any entry outside the replay bound fails the target
$(report_folder)/replay.md: $(library) $(galeak_sources) decks/replay.sp
	bin/galeak replay $(library) -kit $(KIT) -build $(BUILD) -output $@

$(report_folder)/consumers.md: $(library) $(galeak_sources) tests/cases/isolation.v
	bin/galeak consumers $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -library $(library) -output $@

replay: $(report_folder)/replay.md

reports: $(reports)

# renews the committed copies that signoff compares with the fresh ones
report: $(reports)
	mkdir -p reports/$(CORNER)
	cp $(reports) reports/$(CORNER)/

# CharLib, the peer, takes minutes per cell and is not part of test
peer:
	bin/peer $(CORNER) $(CELLS)

test: lib reports
	tclsh tests/all.tcl
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/galeak.toml

benchmark:
	tests/benchmark.sh $(CORNER) $(CELLS)

clean:
	rm -rf $(BUILD)
