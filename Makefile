# secant-skew: make (main job), make test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LOCK_DIR ?= ../shared/lock
LEAF_DIR := build/layout/leaf
LEAF_SOURCES := layout/leaf/leaf.tcl layout/leaf/render.tcl layout/leaf/draw.tcl

.PHONY: all lock leaves signoff test clean

all: leaves signoff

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

signoff: leaves
	signoff run signoff/phase_shifter.toml

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
