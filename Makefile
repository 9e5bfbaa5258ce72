# ============================================================================
# Makefile    Builds the logic, runs the tests and sign-off
# ============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
BUILD    ?= build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC    ?= magic
PYTHON   ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all logic flow sparam test tcltest signoff layout layout-plot plots datasheet-tables noise crossings model-sweep clean

all: $(BUILD)/ttd_ctrl.vvp

# ---------------------------------------------------------------------------
# Logic for the d_cosim benches
# ---------------------------------------------------------------------------

$(BUILD)/ttd_ctrl.vvp: rtl/ttd_ctrl.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $<

# ---------------------------------------------------------------------------
# Logic testbenches (the command bench named logic)
# ---------------------------------------------------------------------------

# Compiled afresh on every run, into the run's own folder under signoff.
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/logic)

logic:
	mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/ttd_ctrl_tb.vvp benches/ttd_ctrl_tb.sv rtl/ttd_ctrl.sv
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/ttd_ctrl_reset_tb.vvp benches/ttd_ctrl_reset_tb.sv rtl/ttd_ctrl.sv
	$(VVP) -n $(LOGIC_DIR)/ttd_ctrl_tb.vvp
	$(VVP) -n $(LOGIC_DIR)/ttd_ctrl_reset_tb.vvp

# Stock OpenROAD flow of ttd_ctrl (the command bench named flow)
flow:
	$(TCLSH) flow/run.tcl

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

# Magic exits 0 even when it writes an empty GDS, so the result is checked.
# extblock.py also fails on a GDS that holds no rppd cell.
layout: $(BUILD)/layout/ttd_core.gds

$(BUILD)/layout/ttd_core.gds: layout/ttd_core.tcl layout/extblock.py
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/ttd_core.tcl > magic.log 2>&1
	test -s $@ && ! grep -q "^Error" $(BUILD)/layout/magic.log
	$(PYTHON) layout/extblock.py $@

layout-plot: layout
	$(PYTHON) layout/plot.py $(BUILD)/layout/ttd_core.gds doc/plots/ttd_core_layout.png

# ---------------------------------------------------------------------------
# Whole-macro S-parameters at typical, on the extracted core
# ---------------------------------------------------------------------------

# The crossing rows add a run at -40 C and may miss, so the figures of the
# typical run are printed whatever the verdict.
sparam: all layout
	-$(SIGNOFF) sim signoff/yamuna.toml sparam --corner tt --samples 0
	$(TCLSH) tcl/sparam_table.tcl build/signoff/yamuna.sim.sparam/spec/sparam/tt

# ---------------------------------------------------------------------------
# Tests: measurements, then sign-off of every configuration
# ---------------------------------------------------------------------------

test: tcltest signoff

tcltest:
	$(TCLSH) tests/all.tcl

# The configurations run side by side, because each spends its last
# minutes on a few slow-corner runs that leave most cores idle.
signoff: all layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p $(BUILD)/logs
	@pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Datasheet tables and plots from a whole signoff run (not part of the tests)
# ---------------------------------------------------------------------------

# RUN names the run in the generated file, for example
# make datasheet-tables RUN="clean-clone CI run of commit c832ab0, 2026-12-21"
RUN_DIR   ?= $(BUILD)/signoff/yamuna/spec
NOISE_RUN ?= $(BUILD)/noise/spec

datasheet-tables:
	@test -n "$(RUN)" || { echo "RUN must name the run behind $(RUN_DIR)/values.csv"; exit 1; }
	$(TCLSH) tcl/datasheet_tables.tcl signoff/yamuna.toml $(RUN_DIR)/values.csv "$(RUN)" doc/electrical.rst

# The noise testbench has no row, so signoff run leaves it out and this
# target runs it at every corner for the datasheet.
noise: all layout
	$(SIGNOFF) sim signoff/yamuna.toml noise --samples 0 --out $(BUILD)/noise
	cat $(BUILD)/noise/spec/noise/*/post.log

# Needs gnuplot-nox
plots:
	mkdir -p $(BUILD)/plots
	$(TCLSH) tcl/tran_wave.tcl $(RUN_DIR)/tran/tt/tran.raw $(BUILD)/plots/arrivals_tt.csv
	gnuplot -e "run='$(RUN_DIR)'; noise_run='$(NOISE_RUN)'; arrivals='$(BUILD)/plots/arrivals_tt.csv'" doc/plots.gp

# ---------------------------------------------------------------------------
# Crossing corners, outside CI (writes doc/crossings.rst)
# ---------------------------------------------------------------------------

crossings: all layout
	SIGNOFF=$(SIGNOFF) $(TCLSH) tcl/crossings.tcl

# ---------------------------------------------------------------------------
# Delay-code sweep of the model at typical, outside CI (writes doc/model_sweep.rst)
# ---------------------------------------------------------------------------

model-sweep: all layout
	SIGNOFF=$(SIGNOFF) $(TCLSH) tcl/model_sweep.tcl
