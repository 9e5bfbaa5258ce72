# ============================================================================
# datasheet.toml    Rows for the datasheet table test
# ============================================================================

include = "tests/cases/datasheet_locked.toml"

[[spec]]
name    = "delay_step_cold"
figure  = "sparam.step_ps"
min     = 4.0
max     = 6.0
unit    = "ps"
corners = ["ff_hot"]
at      = {temp = -40}
reason  = "a crossing"
about   = "each adjacent-state step, fast corner at -40 C"
