# ============================================================================
# config.mk    Stock OpenROAD flow settings of ttd_ctrl on IHP SG13G2
# ============================================================================

export DESIGN_NAME     = ttd_ctrl
export DESIGN_NICKNAME = ttd_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ttd_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/ttd_ctrl.sdc

# The platform's power ring wants a core of 100 um or more
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140

# Slow and fast corners in one run
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

export PLACE_DENSITY = 0.30
