# ----------------------------------------------------------------------
# mismatch_table.toml  Configuration for the mismatch table tests
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "cold"
process = "ff"
vdd     = 1.26
temp    = -40

[[spec]]
name    = "imbalance"
figure  = "blocker.imbalance_db"
max     = 1.0
unit    = "dB"
samples = 3

[[spec]]
name    = "iip2"
figure  = "twotone.iip2_cs_dbm"
min     = 16.0
unit    = "dBm"
samples = 3

[[spec]]
name    = "error"
figure  = "servo.csd_err_mv"
min     = -50.0
max     = 50.0
unit    = "mV"
samples = 3
