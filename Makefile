# ----------------------------------------------------------------------------
# Makefile: nervequad sizer build and test
# ----------------------------------------------------------------------------
TCLSH   ?= tclsh
DESIGN  ?= design/default.tcl
SIGNOFF ?= signoff

SIZER   := $(wildcard sizer/*.tcl)
CELLS   := $(wildcard cells/*.mag)
TABLES  := $(wildcard tables/*.tsv)
BENCHES := benches/follow.sp benches/openx.sp benches/step.sp benches/loop.sp benches/xload.sp \
           benches/bandpass.sp benches/bandpass_run.sp benches/biquad_quiet.sp benches/bias_law.sp benches/bias.sp \
           benches/bias_startup.sp benches/vag_zout.sp benches/bias_release.sp
SIZE    := build/size/ccii.tcl build/size/biquad.tcl build/size/bias.tcl

.PHONY: all tables size netlist layout ccii biquad bias test tests signoff clean

all: size netlist layout

# Blocks
ccii: netlist/ccii.spice build/mag/ccii.mag

biquad: netlist/biquad.spice netlist/biquad_xccii.spice

bias: netlist/bias.spice build/mag/bias.mag

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The tables are committed, so the default build reads them and never
# sweeps. Run this target after a change of the sweep.
tables:
	$(TCLSH) sizer/nq.tcl tables

size: $(SIZE)

# One size run writes all three results
$(SIZE) &: $(DESIGN) $(SIZER) $(TABLES) $(BENCHES)
	$(TCLSH) sizer/nq.tcl size -design $(DESIGN)

netlist: netlist/ccii.spice netlist/biquad.spice netlist/biquad_xccii.spice netlist/bias.spice

netlist/ccii.spice: build/size/ccii.tcl $(SIZER)
	$(TCLSH) sizer/nq.tcl netlist -design build/size/ccii.tcl

netlist/biquad.spice netlist/biquad_xccii.spice &: build/size/biquad.tcl $(SIZER)
	$(TCLSH) sizer/nq.tcl netlist -design build/size/biquad.tcl

netlist/bias.spice: build/size/bias.tcl $(SIZER)
	$(TCLSH) sizer/nq.tcl netlist -design build/size/bias.tcl

layout: build/mag/ccii.mag build/mag/bias.mag

build/mag/ccii.mag: build/size/ccii.tcl $(SIZER) $(CELLS)
	$(TCLSH) sizer/nq.tcl layout -design build/size/ccii.tcl

build/mag/bias.mag: build/size/bias.tcl $(SIZER) $(CELLS)
	$(TCLSH) sizer/nq.tcl layout -design build/size/bias.tcl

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
