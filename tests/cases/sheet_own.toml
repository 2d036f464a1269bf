# ------------------------------------------------------------------
# sheet_own.toml  own rows for the sheet tests
# ------------------------------------------------------------------

include = "tests/cases/sheet_limits.toml"
name    = "mdll"

[[spec]]
name   = "lock_time"
figure = "blocks.lock_us"
max    = 6
unit   = "us"
about  = "cold start to lock (model)"

[[spec]]
name    = "range_high_wires"
figure  = "ring_top.band0_top_ghz"
min     = 5.3
unit    = "GHz"
at      = {wire = 2}
corners = ["ss"]
about   = "band 0 at 0.45 V with wire loads doubled"
