# ---------------------------------------------------------------------------
# crossings.toml   two corners and two rows for the crossing table
# ---------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot_low_rc_bcs"
process = "ss"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "bcs"
params  = {lscale = 0.9, lq = 8}

[[spec]]
name   = "gain"
figure = "ac.gain_min_db"
min    = 11
unit   = "dB"

[[spec]]
name    = "m2_margin"
figure  = "headroom.m2_margin_mv"
min     = 80
unit    = "mV"
corners = ["ss_hot_low_rc_bcs"]
