# ------------------------------------------------------------------
# sheet_limits.toml  small limit rows for the sheet tests
# ------------------------------------------------------------------

[[corner]]
name = "tt"
vdd  = 0.7

[[corner]]
name = "ss"
vdd  = 0.665

[[corner]]
name = "ff"
vdd  = 0.735

[[spec]]
name   = "range_low"
figure = "blocks.fmin_ghz"
max    = 3.0
unit   = "GHz"
about  = "lowest output frequency"

[[spec]]
name   = "range_high"
figure = "blocks.fmax_ghz"
min    = 5.0
unit   = "GHz"
about  = "highest output frequency"

[[spec]]
name    = "spur_stretch"
figure  = "loop.spur_dbc"
max     = -35
unit    = "dBc"
stretch = true
about   = "stretch goal for the spur"

[[spec]]
name   = "spur"
figure = "loop.spur_dbc"
max    = -32
unit   = "dBc"
about  = "reference spur"

[[spec]]
name   = "loop_bandwidth"
figure = "blocks.bw_mhz"
min    = 4
max    = 20
unit   = "MHz"
about  = "loop bandwidth (model)"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 8
unit    = "mW"
corners = ["tt"]
about   = "supply power"
