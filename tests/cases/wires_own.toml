# ------------------------------------------------------------------
# wires_own.toml  own rows for the wire-study tests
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

[[spec]]
name   = "acquire_handover"
figure = "acquire.acquire_handover_cycle"
max    = 100
about  = "cycles to the hand-over"

[[spec]]
name   = "acquire_model_handover"
figure = "acquire.acquire_model_gap_cycles"
min    = -2
max    = 2
about  = "model's hand-over less the transistors'"

[[spec]]
name    = "trim_coverage"
figure  = "mismatch.trim_margin_lsb"
min     = 1
corners = ["tt"]
about   = "worst seed's trim margin"

[[spec]]
name    = "trim_coverage_ss"
figure  = "mismatch.trim_margin_lsb"
min     = 1
corners = ["ss"]
about   = "worst seed's trim margin at ss"

[[spec]]
name    = "deterministic_jitter_mismatch"
figure  = "mismatch.dj_ps"
max     = 6
unit    = "ps"
corners = ["tt"]
about   = "worst seed's deterministic jitter after trim (model)"
