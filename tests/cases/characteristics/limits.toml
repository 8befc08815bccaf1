# ----------------------------------------------------------------------------
# limits.toml  limits for the characteristics table tests
# ----------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[spec]]
name   = "cutoff"
figure = "ac.f3db_hz"
min    = 7500
max    = 12500
unit   = "Hz"
about  = "Cutoff"

[[spec]]
name    = "ripple"
figure  = "ripple.rej_db"
min     = 30
unit    = "dB"
about   = "Square ripple"
samples = 2
stretch = true

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_db"
min     = 40
unit    = "dB"
about   = "PSRR"
corners = ["tt", "slow"]
samples = 2

[[spec]]
name   = "noise"
figure = "noise.vn_uvrms"
max    = 120
unit   = "uVrms"
about  = "Output noise"

[[spec]]
name   = "model_cutoff"
figure = "model.fc_err_pct"
max    = 3
unit   = "%"
about  = "Model cutoff error"

[[spec]]
name    = "dynamic_range"
figure  = "model.dr_db"
min     = 58
unit    = "dB"
about   = "Dynamic range"
stretch = true
