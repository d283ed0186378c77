# ============================================================================
# Makefile   swadt: sizing, layout, tests and sign-off
# ============================================================================

SPEC    ?= specs/tx100mw.spec
NAME    := $(basename $(notdir $(SPEC)))
SWADT   := tclsh swadt/swadt.tcl
SIZING  := build/sizing/$(NAME).tcl
GDS     := build/gds/bridge.gds
NETLIST := build/netlist/bridge.spice

.PHONY: all size layout char test tests signoff clean

all: size layout

# ----------------------------------------------------------------------------
# Sizing and layout
# ----------------------------------------------------------------------------

size: $(SIZING)

$(SIZING) build/bench/params.sp: $(SPEC) char/mos_hv.tab char/qtrans.tab cells/pfinger.spice cells/nfinger.spice swadt/*.tcl
	$(SWADT) size $(SPEC)

layout: $(GDS) $(NETLIST)

$(GDS) $(NETLIST): $(SIZING) cells/draw/*.tcl cells/*.spice swadt/*.tcl
	$(SWADT) layout $(SIZING)

# Characterisation is slow and its tables are committed, so it runs only on demand.
char:
	tclsh char/run.tcl

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

tests:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/txstage.toml

test: all tests signoff

clean:
	rm -rf build
