# ------------------------------------------------------------------------------
# Makefile     build, test and sign-off of ocodacsizer blocks
# ------------------------------------------------------------------------------

NAME     ?= rdac8
SPEC     ?= specs/$(NAME).tcl
BUILD    ?= build/$(NAME)
TOOL     := tclsh bin/ocodacsizer
SOURCES  := bin/ocodacsizer $(wildcard lib/*.tcl) $(wildcard lib/layout/*.tcl) $(SPEC) signoff/rdac8.limits.toml
KIT      ?= sky130A
JOBS     ?=

.PHONY: all budget char size netlist hold layout benches extract check signoff test pending lock clean

all: char size netlist hold layout benches

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

budget:
	$(TOOL) budget

# Coefficients are measured before anything that sizes from them.
char: build/char/$(KIT).tcl

build/char/$(KIT).tcl: $(SOURCES) $(wildcard char/*.sp)
	$(TOOL) characterise -spec $(SPEC) $(if $(JOBS),-j $(JOBS))

# The sizing picks the unit before anything is drawn.
size: $(BUILD)/sizing.tcl

$(BUILD)/sizing.tcl: $(SOURCES) build/char/$(KIT).tcl
	$(TOOL) size -spec $(SPEC) -char build/char/$(KIT).tcl -out $(BUILD)

netlist: $(BUILD)/$(NAME).spice $(BUILD)/$(NAME)_switches.spice $(BUILD)/$(NAME)_core.spice
hold:    $(BUILD)/hold.tcl
LAYOUTS := $(foreach part,string switches core shifter delay latch bit coldriver leafdriver rowgate decoder filter strip,$(BUILD)/$(NAME)_$(part).gds) $(BUILD)/$(NAME).gds
layout:  $(LAYOUTS)
benches: $(BUILD)/bench/refcurrent.sp

# One run writes the block, string, switch array and core netlists.
$(BUILD)/$(NAME).spice $(BUILD)/$(NAME)_switches.spice $(BUILD)/$(NAME)_core.spice &: $(SOURCES) $(BUILD)/sizing.tcl
	$(TOOL) netlist -spec $(SPEC) -sizing $(BUILD)/sizing.tcl -out $(BUILD)

# The hold margin is bisected once, on the schematic at the corner of least
# predicted margin, for the views.
$(BUILD)/hold.tcl: $(SOURCES) $(BUILD)/sizing.tcl $(BUILD)/$(NAME).spice
	$(TOOL) hold -spec $(SPEC) -sizing $(BUILD)/sizing.tcl -out $(BUILD)

# One run draws the string, the switch array and the core that joins them,
# the cells of the code path (those of one bit, the line drivers, the row
# decoder with its rows, the filtered branch and the strip that holds them
# all) and the top cell that sets the strip beside the core.
$(LAYOUTS) &: $(SOURCES) $(BUILD)/sizing.tcl
	$(TOOL) layout -spec $(SPEC) -sizing $(BUILD)/sizing.tcl -out $(BUILD)

$(BUILD)/bench/refcurrent.sp: $(SOURCES) $(BUILD)/sizing.tcl
	$(TOOL) benches -spec $(SPEC) -sizing $(BUILD)/sizing.tcl -out $(BUILD)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Signoff's extraction of the core, the level shifter, the bit slice, the
# decoder, the strip and the top cell, which the tests and the post-layout
# step read. The extraction, rules and sign-off targets are rdac8's,
# whatever NAME is.
EXTRACTED := $(foreach cell,core shifter bit decoder strip,build/extracted/rdac8_$(cell).spice) build/extracted/rdac8.spice
extract: $(EXTRACTED)

build/extracted/rdac8.spice: build/rdac8/rdac8.gds build/rdac8/rdac8.spice
	signoff extract signoff/rdac8.toml rdac8

build/extracted/rdac8_%.spice: build/rdac8/rdac8_%.gds build/rdac8/rdac8.spice
	signoff extract signoff/rdac8.toml rdac8_$*

check:
	tclsh tests/all.tcl

# Own layout rules on the top cell. The folder rules/ shares the name, so
# the target is declared phony here to keep it from reading as up to date.
.PHONY: rules postlayout
rules: build/rdac8/rdac8.gds
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE is not set))
	$(PYTHON_EXE) rules/rdac8_rules.py build/rdac8/rdac8.gds rdac8

# Output node, bounce, rejection and coupling sum on the extracted top cell
postlayout: build/extracted/rdac8.spice
	$(TOOL) postlayout -spec specs/rdac8.tcl -sizing build/rdac8/sizing.tcl -out build/rdac8 -extracted $<

# What the tests and sign-off read. The hold margin feeds the views alone,
# which nothing reads yet, so make all builds it and make test does not.
CHECKED := char size netlist layout benches

signoff: $(CHECKED)
	signoff run signoff/rdac8.toml

test: $(CHECKED)
	$(MAKE) extract
	$(MAKE) postlayout
	$(MAKE) check
	$(MAKE) rules
	$(MAKE) signoff
	tclsh tests/all.tcl -file dcrows.test

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The locked specification is copied in, never edited.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
