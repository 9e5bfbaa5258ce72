# ============================================================================
# Makefile    Builds the logic, runs the tests and sign-off
# ============================================================================

IVERILOG ?= iverilog
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
BUILD    ?= build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sparam test tcltest signoff plots crossings clean

all: $(BUILD)/ttd_ctrl.vvp

# ---------------------------------------------------------------------------
# Logic for the d_cosim benches
# ---------------------------------------------------------------------------

$(BUILD)/ttd_ctrl.vvp: rtl/ttd_ctrl.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# ---------------------------------------------------------------------------
# Whole-macro S-parameters at typical, schematic
# ---------------------------------------------------------------------------

# The crossing rows add a run at -40 C and may miss, so the figures of the
# typical run are printed whatever the verdict.
sparam: all
	-$(SIGNOFF) sim signoff/yamuna.toml sparam --corner tt --samples 0
	cat build/signoff/yamuna.sim.sparam/spec/sparam/tt/post.log

# ---------------------------------------------------------------------------
# Tests: measurements, then sign-off of every configuration
# ---------------------------------------------------------------------------

test: tcltest signoff

tcltest:
	$(TCLSH) tests/all.tcl

signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Datasheet plots (needs gnuplot-nox; not part of the tests)
# ---------------------------------------------------------------------------

plots: sparam
	gnuplot doc/plots.gp

# ---------------------------------------------------------------------------
# Crossing corners, outside CI (writes doc/crossings.rst)
# ---------------------------------------------------------------------------

crossings: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) tcl/crossings.tcl
