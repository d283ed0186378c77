# ============================================================================
# Makefile   swadt: sizing, layout, tests and sign-off
# ============================================================================

SPEC    ?= specs/tx100mw.spec
JOBS    ?=
NAME    := $(basename $(notdir $(SPEC)))
SWADT   := tclsh swadt/swadt.tcl
STAMP   := build/spec.stamp
SIZING  := build/sizing/$(NAME).tcl
PARAMS  := build/bench/params.sp
GDS     := build/gds/bridge.gds build/gds/ccbridge.gds
NETLIST := build/netlist/bridge.spice build/netlist/ccbridge.spice

.PHONY: all size layout char test tests tank ground signoff prediction clean FORCE

all: size layout

# ----------------------------------------------------------------------------
# Spec of the build
# ----------------------------------------------------------------------------
# The stamp holds the spec's path and a hash of its text, and is rewritten
# only when either changes. Everything built depends on it, so switching
# SPEC, or coming back to one, rebuilds what the other spec made.

$(STAMP): FORCE
	@mkdir -p build
	@test -r $(SPEC) || { echo "spec $(SPEC) not found" >&2; exit 1; }
	@echo "$(SPEC) $$(sha1sum < $(SPEC) | cut -d' ' -f1)" > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# ----------------------------------------------------------------------------
# Sizing and layout
# ----------------------------------------------------------------------------

size: $(SIZING)

$(SIZING) $(PARAMS) &: $(STAMP) $(SPEC) char/mos_hv.tab char/qtrans.tab char/vcdl.tab char/logic.tab char/pump.tab benches/study/gpd.tab \
                      cells/pfinger.spice cells/nfinger.spice swadt/*.tcl
	$(SWADT) size $(SPEC)

layout: $(GDS) $(NETLIST)

$(GDS) $(NETLIST) &: $(STAMP) $(SIZING) cells/draw/*.tcl cells/draw/*.py cells/*.spice swadt/*.tcl
	$(SWADT) layout $(SIZING)

# Characterisation is slow and its tables are committed, so it runs only on demand.
char:
	tclsh char/run.tcl

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

tests:
	tclsh tests/all.tcl

tank: $(SIZING) $(PARAMS)
	tclsh checks/tank.tcl $(SIZING) $(PARAMS)

# Wiring of both extracted cells and the resistance of their ground.
ground: layout
	signoff extract signoff/txstage.toml bridge ccbridge
	tclsh checks/ground.tcl build/extracted/bridge.spice
	tclsh checks/ground.tcl build/extracted/ccbridge.spice

signoff: all
	signoff run $(if $(JOBS),-j $(JOBS)) signoff/txstage.toml

# The prediction check reads the sign-off run, so it comes after it. While
# it fails, its row on the open list keeps the run open, as signoff does.
prediction: signoff
	@if tclsh checks/prediction.tcl $(SIZING) build/signoff/txstage/spec/values.csv; then :; \
	elif grep -q '^swadt:check:prediction ' signoff/pending; then \
	    echo "prediction: open, listed in signoff/pending"; \
	else exit 1; fi

# The tests and the tank check run beside the sign-off run, whose DRC and
# LVS leave cores free at its start.
test: all
	$(MAKE) -j 3 --output-sync=target --no-print-directory tests tank prediction

clean:
	rm -rf build
