# ----------------------------------------------------------------------------
# limits.toml  rows for the crossings record tests
# ----------------------------------------------------------------------------
[[spec]]
name   = "cutoff"
figure = "ac.f3db_hz"
min    = 7500
max    = 12500
unit   = "Hz"

[[spec]]
name    = "response_tt"
figure  = "ac.shape_err_db"
max     = 0.5
unit    = "dB"
corners = ["tt"]

[[spec]]
name    = "forward_bias"
figure  = "bias.vfb_mv"
max     = 200
unit    = "mV"
samples = 30
