SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
BUILD ?= build

# FAMILY picks the kit, its cells, its report folder and the name of its
# sign-off configuration, whose pending rows list the cells left out. The
# gates family holds the kit's NAND and NOR gates in a library of its own,
# whose name ends in galeak_gates, for the stacks report.
FAMILY ?= hd
SUFFIX ?= galeak
ifeq ($(FAMILY),hdll)
KIT ?= sky130_fd_sc_hdll
CELLS ?= cells/hdll.txt
REPORTS ?= reports/hdll
SIGNOFF ?= galeak_hdll
else ifeq ($(FAMILY),hd)
KIT ?= sky130_fd_sc_hd
CELLS ?= cells/lpflow.txt
REPORTS ?= reports
SIGNOFF ?= galeak
else ifeq ($(FAMILY),gates)
KIT ?= sky130_fd_sc_hd
CELLS ?= cells/gates.txt
REPORTS ?= reports/gates
SIGNOFF ?= galeak_gates
SUFFIX := galeak_gates
else
$(error unknown FAMILY "$(FAMILY)" (hd, hdll or gates))
endif

# The first three corners keep committed reports and are signed off by
# the family's configuration. The hd family also runs the kit's 13 other
# corners, whose libraries and reports are built and not committed, and
# whose pending rows stand under galeak_corners.
first_corners := tt_025C_1v80 ff_100C_1v95 ss_n40C_1v44
other_corners := ff_100C_1v65 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 \
	ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v60 \
	ss_n40C_1v76 tt_100C_1v80
ifeq ($(FAMILY),hd)
CORNERS := $(first_corners) $(other_corners)
else
CORNERS := $(first_corners)
endif

# CORNER on the command line narrows every corner goal to that one corner
ifeq ($(origin CORNER),command line)
override CORNERS := $(CORNER)
endif
CORNER ?= tt_025C_1v80

cells := $(shell cat $(CELLS))
corner_goals := lib jobs replay reports report unstressed

.PHONY: all $(corner_goals) corners layout hdll gates stacks pairing peer test benchmark clean

# The layout of each hd cell, extracted with magic into build/layout/CELL/
# and compared with its netlist by netgen. The junction view of each
# corner runs the extractions.
ifeq ($(FAMILY),hd)
layout_sources := bin/galeak lib/galeak/layout.tcl lib/galeak/kit.tcl cells/repairs.txt
layout_outcomes := $(addprefix $(BUILD)/layout/,$(addsuffix /outcome.txt,$(cells)))

$(BUILD)/layout/%/outcome.txt: $(layout_sources)
	bin/galeak extract $* -build $(BUILD)

$(BUILD)/reports/layout.md: $(layout_outcomes) $(CELLS) signoff/pending $(layout_sources)
	bin/galeak layout -cells $(CELLS) -build $(BUILD) -output $@

layout: $(BUILD)/reports/layout.md
endif

all: lib hdll gates

ifeq ($(words $(CORNERS)),1)

CORNER := $(CORNERS)

ifeq ($(wildcard corners/$(CORNER).tcl),)
$(error unknown corner "$(CORNER)" (no file corners/$(CORNER).tcl))
endif

ifeq ($(filter $(CORNER),$(first_corners)),)
ifeq ($(FAMILY),hd)
SIGNOFF := galeak_corners
else
$(error $(FAMILY) is characterised at $(first_corners) only)
endif
endif

galeak_sources := bin/galeak $(wildcard lib/galeak/*.tcl) decks/leakage.sp corners/$(CORNER).tcl cells/repairs.txt
outcomes := $(addprefix $(BUILD)/$(CORNER)/,$(addsuffix /outcome.txt,$(cells)))
library := $(BUILD)/lib/$(CORNER)/$(KIT)__$(CORNER)_$(SUFFIX).lib
report_folder := $(BUILD)/$(REPORTS)/$(CORNER)
# The gates keep the stacks report beside the hd reports of the corner,
# and map a design of their own.
ifeq ($(FAMILY),gates)
reports := $(report_folder)/shipped.md $(report_folder)/replay.md $(report_folder)/consumers.md
stacks_report := $(BUILD)/reports/$(CORNER)/stacks.md
design := gates
else
reports := $(report_folder)/findings.md $(report_folder)/shipped.md $(report_folder)/replay.md \
	$(report_folder)/mechanisms.md
stacks_report :=
design := isolation
endif
# the consumer design instantiates hd cells, and the junction view runs
# the hd layouts
ifeq ($(FAMILY),hd)
junction_outcomes := $(addprefix $(BUILD)/$(CORNER)/,$(addsuffix /layout/outcome.txt,$(cells)))
reports += $(report_folder)/consumers.md $(report_folder)/junctions.md
endif

lib: $(library)

jobs: $(outcomes)

# A job that runs makes its corner's library stale, so a failed job leaves
# none. A job refused by a measurement rule writes its outcome and passes,
# and the library then requires a pending row for the cell.
$(BUILD)/$(CORNER)/%/outcome.txt: $(galeak_sources)
	rm -f $(library)
	bin/galeak characterise $(CORNER) $* -kit $(KIT) -build $(BUILD)

$(library): $(outcomes) $(CELLS) signoff/pending
	bin/galeak liberty $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -output $@ -name $(SIGNOFF)

# the hdll cells again with sa, sb and sd dropped, for the pairing report
unstressed_outcomes := $(addprefix $(BUILD)/unstressed/$(CORNER)/,$(addsuffix /outcome.txt,$(cells)))

unstressed: $(unstressed_outcomes)

$(BUILD)/unstressed/$(CORNER)/%/outcome.txt: $(galeak_sources)
	bin/galeak characterise $(CORNER) $* -kit $(KIT) -build $(BUILD)/unstressed -stress off

# a cell whose extraction failed writes an outcome that says so
$(BUILD)/$(CORNER)/%/layout/outcome.txt: $(BUILD)/layout/%/outcome.txt $(galeak_sources)
	bin/galeak junction $(CORNER) $* -build $(BUILD)

$(report_folder)/junctions.md: $(junction_outcomes) $(outcomes) $(CELLS) signoff/pending $(galeak_sources)
	bin/galeak junctions $(CORNER) -cells $(CELLS) -build $(BUILD) -output $@

# the stack-order runs of findings go to build/CORNER/CELL/reorder
$(report_folder)/findings.md: $(library) $(junction_outcomes) $(galeak_sources)
	bin/galeak findings $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -library $(library) -output $@

$(report_folder)/mechanisms.md: $(library) $(junction_outcomes) $(galeak_sources)
	bin/galeak mechanisms $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -output $@

$(report_folder)/shipped.md: $(library) $(galeak_sources)
	bin/galeak compare $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -library $(library) -output $@ \
		-plot $(report_folder)/shipped_histogram.png

# any entry outside the replay bound fails the target
$(report_folder)/replay.md: $(library) $(galeak_sources) decks/replay.sp
	bin/galeak replay $(library) -kit $(KIT) -build $(BUILD) -output $@

$(report_folder)/consumers.md: $(library) $(galeak_sources) tests/cases/$(design).v
	bin/galeak consumers $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -library $(library) -output $@ \
		-design $(design)

# the stacks report reads the jobs of a library that passed its replay
$(BUILD)/reports/$(CORNER)/stacks.md: $(report_folder)/replay.md $(galeak_sources)
	bin/galeak stacks $(CORNER) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -output $@

replay: $(report_folder)/replay.md

reports: $(reports) $(stacks_report)

# renews the committed copies that signoff compares with the fresh ones
ifneq ($(filter $(CORNER),$(first_corners)),)
report: $(reports) $(stacks_report)
	mkdir -p $(REPORTS)/$(CORNER)
	cp $(reports) $(REPORTS)/$(CORNER)/
ifneq ($(stacks_report),)
	mkdir -p reports/$(CORNER)
	cp $(stacks_report) reports/$(CORNER)/
endif
else
# the reports of the other 13 corners are built and not committed
report: $(reports)
endif

else

# Each corner goal runs once per corner in a make of its own. Under -j they
# share the job slots, so the jobs of all corners run side by side.
# Every goal of a corner waits for that corner's library, so that no two
# makes build the same job at once. The corners report needs each
# corner's reports, so report waits for them too and then only copies.
# The extractions are shared by the corners, so they are made first.
define each_corner
$(1): $(addprefix $(1)@,$(CORNERS))
$(1)@%: $(if $(filter report,$(1)),reports@%,$(if $(filter-out lib jobs unstressed,$(1)),lib@%)) $(if $(filter reports report,$(1)),$(if $(filter hd,$(FAMILY)),layout))
	+$$(MAKE) --no-print-directory CORNER=$$* $(1)
endef
$(foreach goal,$(corner_goals),$(eval $(call each_corner,$(goal))))

# the replay and the shipped comparison of every corner are read too
$(BUILD)/$(REPORTS)/corners.md: $(addprefix reports@,$(CORNERS))
	bin/galeak corners $(CORNERS) -cells $(CELLS) -kit $(KIT) -build $(BUILD) -reports $(BUILD)/$(REPORTS) \
		-suffix $(SUFFIX) -output $@

corners: $(BUILD)/$(REPORTS)/corners.md

ifeq ($(FAMILY),hd)
reports: corners layout

report: corners layout pairing
	cp $(BUILD)/reports/corners.md $(BUILD)/reports/layout.md $(BUILD)/reports/hd_hdll.md reports/
else ifeq ($(FAMILY),hdll)
reports: corners

report: corners
	cp $(BUILD)/$(REPORTS)/corners.md $(REPORTS)/
endif

endif

# The hdll family in a make of its own, and the pairing of each hdll cell
# with its hd twin, which reads the jobs of both families and the hdll
# jobs without stress parameters.
hdll:
	+$(MAKE) --no-print-directory FAMILY=hdll lib

# The NAND and NOR gates in a make of their own: their libraries, and
# with stacks their replays, consumers runs and stacks reports
gates:
	+$(MAKE) --no-print-directory FAMILY=gates lib

stacks:
	+$(MAKE) --no-print-directory FAMILY=gates reports

# Only the hd family's lib goal builds the hd libraries that the pairing
# reads, so another family hands the pairing to it.
ifeq ($(FAMILY),hd)
$(BUILD)/reports/hd_hdll.md: lib hdll
	+$(MAKE) --no-print-directory FAMILY=hdll unstressed
	bin/galeak pairing -cells cells/hdll.txt -build $(BUILD) -unstressed $(BUILD)/unstressed -output $@

pairing: $(BUILD)/reports/hd_hdll.md
else
pairing:
	+$(MAKE) --no-print-directory FAMILY=hd pairing
endif

# CharLib, the peer, takes minutes per cell and is not part of test. It
# runs on the first six cells, whose report is committed.
peer:
	bin/peer $(CORNER) cells/first.txt

test: lib reports hdll pairing stacks
	+$(MAKE) --no-print-directory FAMILY=hdll reports
	tclsh tests/all.tcl
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/galeak.toml
	signoff run signoff/galeak_corners.toml
	signoff run signoff/galeak_hdll.toml
	signoff run signoff/galeak_gates.toml

benchmark:
	tests/benchmark.sh $(CELLS) $(CORNERS)

clean:
	rm -rf $(BUILD)
