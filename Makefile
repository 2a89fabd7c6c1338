# ----------------------------------------------------------------------------
# Makefile: nervequad sizer build and test
# ----------------------------------------------------------------------------
TCLSH   ?= tclsh
DESIGN  ?= design/default.tcl
SIGNOFF ?= signoff

SIZER   := $(wildcard sizer/*.tcl)
CELLS   := $(wildcard cells/*.mag)
TABLES  := $(wildcard tables/*.tsv)
BENCHES := benches/follow.sp benches/openx.sp benches/step.sp benches/loop.sp benches/xload.sp
SIZE    := build/size/ccii.tcl

.PHONY: all tables size netlist layout test tests signoff clean

all: size netlist layout

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The tables are committed, so the default build reads them and never
# sweeps. Run this target after a change of the sweep.
tables:
	$(TCLSH) sizer/nq.tcl tables

size: $(SIZE)

$(SIZE): $(DESIGN) $(SIZER) $(TABLES) $(BENCHES)
	$(TCLSH) sizer/nq.tcl size -design $(DESIGN)

netlist: netlist/ccii.spice

netlist/ccii.spice: $(SIZE) $(SIZER)
	$(TCLSH) sizer/nq.tcl netlist -design $(SIZE)

layout: build/mag/ccii.mag

build/mag/ccii.mag: $(SIZE) $(SIZER) $(CELLS)
	$(TCLSH) sizer/nq.tcl layout -design $(SIZE)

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
