# ---------------------------------------------------------------------------
# lock_corners.toml: made-up lock, corners out of order around a row
# ---------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "hot"
process = "ss"
vdd     = 0.4
temp    = 85

[[spec]]
name   = "follow_err"
figure = "follow.err_pct"
max    = 10
about  = "A row between corners, temp = 170 in its text"

[[corner]]
name    = "cold"
process = "tt"
vdd     = 0.6
temp    = -40   # coldest

[[corner]]
name    = "mid"
process = "tt"
vdd     = 0.5
temp    = 27
res     = "high"

[[corner]]
name    = "hot_tt"
process = "tt"
vdd     = 0.4
temp    = 85
