# ==============================================================================
# Makefile  Builds netlists and the sequencer, runs sign-off and tests
# ==============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS      := vicdac_bias vicdac_dac vicdac_tia vicdac_cmfb vicdac_mute vicdac_ls
NETLISTS   := $(CELLS:%=build/xschem/%.spice)

DRAWN      := vicdac_tia vicdac_cmfb vicdac_ls vicdac_mute vicdac_bias vicdac_dac
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
PICTURES   := $(DRAWN:%=doc/%_layout.png)
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# ------------------------------------------------------------------------------
# Netlists from xschem
# ------------------------------------------------------------------------------

.PHONY: all build netlists layout pictures test demo crossed
all: build

build: netlists seq logic model layout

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

# ------------------------------------------------------------------------------
# Layouts from Magic
# ------------------------------------------------------------------------------

layout: $(LAYOUTS)

# One Magic run draws every cell. Magic exits 0 even when the script fails, so
# the old GDS files are removed first and the new ones must exist afterwards.
$(LAYOUTS) &: layout/vicdac_layout.tcl scripts/gds_extblock.py
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vicdac_layout.tcl \
	    < /dev/null > build/layout/magic.log 2>&1
	@for gds in $(LAYOUTS); do \
	    test -s $$gds || { echo "error: $$gds not written, see build/layout/magic.log"; exit 1; }; \
	done
	for gds in $(LAYOUTS); do $(PYTHON_EXE) scripts/gds_extblock.py $$gds || exit 1; done

# Pictures for the documents, committed with them.
pictures: $(PICTURES)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

include seq.mk
include logic.mk
include flow.mk
include model.mk

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Whole channel at the typical corner: wake, code step, mute and wake again.
demo: build
	signoff sim signoff/vicdac.toml function --corner tt

# Project tests, then sign-off of every configuration, then the open items.
test: build
	tclsh scripts/check.tcl

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# Curves and result tables of doc/datasheet.rst from the bench data of a
# finished 'signoff run signoff/vicdac.toml' (RUN), such as CI's.
RUN ?= build/signoff/vicdac

.PHONY: datasheet
datasheet:
	tclsh scripts/plots.tcl $(RUN) doc
	tclsh scripts/datasheet_tables.tcl $(RUN) doc/datasheet.rst

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------

# Shortest bench of each block at the crossed corners. The configuration lies
# outside signoff/, so CI never runs it, and two cores leave room for others.
crossed: build
	signoff run corners/crossed.toml -j 2

# ------------------------------------------------------------------------------
# Broken common-mode loops
# ------------------------------------------------------------------------------

# Slow ramp of each broken common-mode loop's input at tt, slow_cold and
# fast_hot, with the crossings of the identity counted. Outside CI, on two cores.
.PHONY: cm-ramp
cm-ramp: build
	signoff sim corners/cmramp.toml cmramp --at loop=1,2 -j 2 --out build/cmramp

.PHONY: clean
clean:
	rm -rf build
