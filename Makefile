# secant-skew: make (main job), make test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# KLayout's Python, which has the klayout module
PYTHON_EXE ?= python3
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

.PHONY: all lock cells leaves char size tile retile picture signoff mc steady steady-schematic test clean check-layout

all: cells leaves char size tile signoff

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

# The tile plan comes from the sizing file, which make size writes; a new
# template or tiler only rewrites the plan, and never sizes again.
TILE_SOURCES := templates/tile.tcl.tpl lib/skew/tile.tcl lib/skew/skew.tcl bin/skew

tile: build/layout/phase_shifter.mag

build/tile.tcl: $(TILE_SOURCES) | build/size/miller.json
	bin/skew tile

# build/tile.tcl builds in build/layout/tile.new and moves the views into
# place only when it ends well
build/layout/phase_shifter.mag: build/tile.tcl $(LEAF_DIR)/.drawn
	$(MAGIC) build/tile.tcl > build/layout/tile.log 2>&1 || { cat build/layout/tile.log; exit 1; }
	grep '^tile: ' build/layout/tile.log

# The plan and the block again, whatever make thinks of their dates; the
# layout faults of signoff run use it on their patched copies
retile:
	bin/skew tile
	$(MAGIC) build/tile.tcl > build/layout/tile.log 2>&1 || { cat build/layout/tile.log; exit 1; }
	grep '^tile: ' build/layout/tile.log

signoff: leaves size tile
	signoff run signoff/phase_shifter.toml

# The picture of the block in doc/, from the built GDS
picture: tile
	$(PYTHON_EXE) layout/picture.py build/layout/phase_shifter.gds doc/phase_shifter_layout.png

# 200 mismatch seeds at tt and ss_hot, outside CI
mc: size
	tclsh benches/mc.tcl -samples 200 tt ss_hot

# The benches' steady state, outside CI, into the committed
# benches/steady.json, which make size writes into the benches. The record
# is of the extracted block: 500 periods from the recorded state of the same
# sized netlist. After a change of the netlist, make steady-schematic first
# records the schematic after 1600 periods from its operating point.
steady: size tile
	signoff extract signoff/phase_shifter.toml phase_shifter
	tclsh benches/steady.tcl -periods 500 -start benches/steady.json \
		-extracted build/extracted/phase_shifter.spice -plan build/tile.tcl build/netlist/phase_shifter.spice

steady-schematic: size
	tclsh benches/steady.tcl build/netlist/phase_shifter.spice

test:
	tclsh tests/all.tcl

# wells, rings and the VDDA pin of the tiled block
check-layout:
	LAYOUT=build/layout/phase_shifter.mag LAYOUT_PATH=$(LEAF_DIR) $(MAGIC) layout/check_layout.tcl

clean:
	rm -rf build
