# secant-skew: make (main job), make test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LOCK_DIR ?= ../shared/lock
LEAF_DIR := build/layout/leaf
LEAF_SOURCES := layout/leaf/leaf.tcl layout/leaf/render.tcl layout/leaf/draw.tcl
SKEW_SOURCES := bin/skew $(wildcard lib/skew/*.tcl) templates/characterise.sp templates/mismatch.sp signoff/phase_shifter.limits.toml
CELL_FILES := $(patsubst cells/src/%,cells/%,$(wildcard cells/src/*.spice))
SIZE_SOURCES := $(SKEW_SOURCES) templates/units.sp templates/phase_shifter.spice benches/clocked.inc benches/phase.sp benches/supply.sp $(wildcard benches/steady.json) $(CELL_FILES)
SIZE_COMMAND := bin/skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller
CHAR_CORNERS := tt ss_hot ff_cold
CHAR_DEVICES := nfet_01v8 pfet_01v8
CHAR_LENGTH := 0.15
CHAR_FILES := $(foreach corner,$(CHAR_CORNERS),$(foreach device,$(CHAR_DEVICES),build/char/$(corner)/$(device)_$(CHAR_LENGTH).json))

.PHONY: all lock cells leaves char size signoff mc steady test clean

all: cells leaves char size signoff

# Leaf schematics with their drawn junctions, from cells/src and the leaf
# geometry; the generated files are committed, and tests hold them to both.
cells:
	tclsh layout/leaf/junctions.tcl

cells/%.spice: cells/src/%.spice layout/leaf/leaf.tcl layout/leaf/junctions.tcl
	tclsh layout/leaf/junctions.tcl $*

# The locked specification is copied in and committed; CI compares it through signoff.
lock:
	cp $(LOCK_DIR)/signoff/phase_shifter.limits.toml signoff/phase_shifter.limits.toml
	signoff lock

leaves: $(LEAF_DIR)/.drawn

# Drawn into a scratch folder and renamed, so a failed draw leaves no half-built leaves.
$(LEAF_DIR)/.drawn: $(LEAF_SOURCES)
	rm -rf $(LEAF_DIR).new
	mkdir -p $(LEAF_DIR).new
	LEAF_OUT=$(LEAF_DIR).new $(MAGIC) layout/leaf/draw.tcl > $(LEAF_DIR).new/draw.log 2>&1 \
		|| { cat $(LEAF_DIR).new/draw.log; exit 1; }
	grep '^leaf ' $(LEAF_DIR).new/draw.log
	touch $(LEAF_DIR).new/.drawn
	rm -rf $(LEAF_DIR)
	mv $(LEAF_DIR).new $(LEAF_DIR)

char: $(CHAR_FILES)

# A characterisation that the reader refuses is made again however new it
# is, so make asks the reader itself, as skew size will read the file.
char_usable = $(shell SKEW_BUILD= bin/skew show -corner $(word 3,$(subst /, ,$(1))) \
	-dev $(patsubst %_$(CHAR_LENGTH).json,%,$(notdir $(1))) -L $(CHAR_LENGTH) -mismatch >/dev/null 2>&1 && echo usable)
CHAR_REFUSED := $(foreach file,$(wildcard $(CHAR_FILES)),$(if $(call char_usable,$(file)),,$(file)))
.PHONY: char_refused
char_refused:
$(CHAR_REFUSED): char_refused

build/char/%_$(CHAR_LENGTH).json: $(SKEW_SOURCES)
	bin/skew characterise -corner $(patsubst %/,%,$(dir $*)) -dev $(notdir $*) -L $(CHAR_LENGTH) -mismatch

size: build/size/miller.json

build/size/miller.json: $(CHAR_FILES) $(SIZE_SOURCES)
	$(SIZE_COMMAND)

signoff: leaves size
	signoff run signoff/phase_shifter.toml

# 200 mismatch seeds at tt and ss_hot, outside CI
mc: size
	tclsh benches/mc.tcl -samples 200 tt ss_hot

# The benches' steady state of the sized netlist after 1600 periods, outside
# CI, into the committed benches/steady.json; make size then starts the
# benches there
steady: size
	tclsh benches/steady.tcl build/netlist/phase_shifter.spice

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
