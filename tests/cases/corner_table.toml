# ----------------------------------------------------------------------
# corner_table.toml  Configuration for the corner table tests
# ----------------------------------------------------------------------

include = "tests/cases/corner_limits.toml"

[[spec]]
name   = "gain"
figure = "gain.gain_db"
min    = 3.0
unit   = "dB"
