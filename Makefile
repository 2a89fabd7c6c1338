# ----------------------------------------------------------------------------
# Makefile: nervequad sizer build and test
# ----------------------------------------------------------------------------
TCLSH   ?= tclsh
DESIGN  ?= design/default.tcl
SIGNOFF ?= signoff

SIZER   := $(wildcard sizer/*.tcl)
CELLS   := $(wildcard cells/*.mag)

.PHONY: all tables netlist layout test tests signoff clean

all: netlist layout

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The tables are committed, so the default build reads them and never
# sweeps. Run this target after a change of the sweep.
tables:
	$(TCLSH) sizer/nq.tcl tables

netlist: netlist/ccii.spice

netlist/ccii.spice: $(DESIGN) $(SIZER)
	$(TCLSH) sizer/nq.tcl netlist -design $(DESIGN)

layout: build/mag/ccii.mag

build/mag/ccii.mag: $(DESIGN) $(SIZER) $(CELLS)
	$(TCLSH) sizer/nq.tcl layout -design $(DESIGN)

# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------
test: all
	$(TCLSH) tests/all.tcl; status=$$?; \
	$(SIGNOFF) run signoff/nervequad.toml || status=1; \
	exit $$status

tests: all
	$(TCLSH) tests/all.tcl

signoff: all
	$(SIGNOFF) run signoff/nervequad.toml

clean:
	rm -rf build
