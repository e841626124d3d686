# ============================================================================
# plots_run.toml    Rows of the synthetic plot run
# ============================================================================

[[spec]]
name    = "zero_error_mv"
figure  = "cal.zero_error_mv"
max     = 8
unit    = "mV"
about   = "Zero-level error after trim"
samples = 2

[[spec]]
name   = "range_db"
figure = "range.range_db"
min    = 28
unit   = "dB"
about  = "Input range at 1 GHz"

[[spec]]
name   = "s11_db"
figure = "s11.s11_db"
max    = -10
unit   = "dB"
about  = "Input return loss"

[[spec]]
name   = "model_range_db"
figure = "model.range_db"
min    = 28
unit   = "dB"
about  = "Model input range"

[[spec]]
name    = "temperature_drift_db"
figure  = "flat.change_db"
max     = 0.5
unit    = "dB"
about   = "Mid-range change over temperature"
stretch = true

[[spec]]
name   = "logic_failures"
figure = "logic.failures"
max    = 0
unit   = "count"
about  = "Logic bench failures"

[[bench]]
name       = "logic"
command    = "true"
no_corners = "the logic has no process corner"
