# ============================================================================
# datasheet_locked.toml    Locked rows for the datasheet table test
# ============================================================================

kind = "models"

[[corner]]
name    = "tt"
process = "tt"

[[spec]]
name   = "delay_step"
figure = "sparam.step_ps"
min    = 4.0
max    = 6.0
unit   = "ps"
about  = "each adjacent-state step # not a comment"

[[spec]]
name    = "gain_mismatch"
figure  = "sparam.s21_22g_db"
min     = -6.0
unit    = "dB"
samples = 2
about   = "S21 at 22 GHz, mismatch samples"

[[spec]]
name    = "gain"
figure  = "sparam.s21_22g_db"
min     = -6.0
unit    = "dB"
about   = "S21 at 22 GHz"

[[spec]]
name    = "vb_settle"
figure  = "startup.vb_settle_us"
max     = 10
stretch = true
unit    = "us"
corners = ["tt"]
reason  = "one corner"
about   = "VB settling"

[[spec]]
name   = "model_agreement"
figure = "model.state7_error_ps"
max    = 1.5
unit   = "ps"
about  = "model against transistors"
