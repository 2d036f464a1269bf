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
