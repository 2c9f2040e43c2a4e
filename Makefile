# ==============================================================================
# Makefile  Builds netlists and the sequencer, runs sign-off and tests
# ==============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS      := vicdac_bias vicdac_dac vicdac_tia vicdac_cmfb vicdac_mute vicdac_ls
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

# ------------------------------------------------------------------------------
# Netlists from xschem
# ------------------------------------------------------------------------------

.PHONY: all build netlists test demo
all: build

build: netlists seq

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines, so they are restored
# here for decks run outside sign-off. A missing symbol only leaves a comment, so
# it is turned into an error.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc \
	    -o build/xschem -N $*.xschem.spice $<
	@! grep -n 'IS MISSING' build/xschem/$*.xschem.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/$*.xschem.spice > $@

include seq.mk

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Whole channel at the typical corner: wake, code step, mute and wake again.
demo: build
	signoff sim signoff/vicdac.toml function --corner tt

# Project tests, then sign-off of every configuration, then the open items.
test: build
	tclsh scripts/check.tcl

.PHONY: clean
clean:
	rm -rf build
