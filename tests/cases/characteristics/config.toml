# ----------------------------------------------------------------------------
# config.toml  configuration for the characteristics table tests
# ----------------------------------------------------------------------------
include = "tests/cases/characteristics/limits.toml"

[[spec]]
name    = "leak"
figure  = "pd.ipd_na"
max     = 100
unit    = "nA"
about   = "Power-down current"
corners = ["fast"]
reason  = "given at the fast corner only"
