# ----------------------------------------------------------------------------
# config.toml  crossings for the crossings record tests
# ----------------------------------------------------------------------------
include = "tests/cases/crossings/limits.toml"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 0.81
temp    = 70

[[corner]]
name    = "cold"
process = "ss"
vdd     = 0.81
temp    = 0
res     = "low"
cap     = "low"
