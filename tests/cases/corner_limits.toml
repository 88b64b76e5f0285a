# ----------------------------------------------------------------------
# corner_limits.toml  Corners and rows for the corner table tests
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "hot"
process = "ss"
vdd     = 1.14
temp    = 105
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "cold"
process = "ff"
vdd     = 1.26
temp    = -40
res     = "bcs"
cap     = "bcs"

[[spec]]
name   = "nf"
figure = "noise.nf_db"
max    = 5.5
unit   = "dB"

[[spec]]
name    = "power"
figure  = "power.p_mw"
max     = 8.5
unit    = "mW"
corners = ["tt"]
reason  = "typical only"

[[spec]]
name    = "mismatch"
figure  = "balance.imbalance_db"
max     = 1.0
unit    = "dB"
samples = 2
corners = ["tt"]
reason  = "typical only"
