# olive-mdll

olive-mdll is a multiplying delay-locked loop that clocks the sampling switches of a
time-interleaved ADC. It multiplies a 250 MHz reference by N = 12 to 20 to give 3.0 to 5.0 GHz,
rated at 4.0 GHz with N = 16, on the ASAP7 low-threshold FinFET models at 0.7 V. A ring of three
current-starved stages runs at the output frequency, and once per reference cycle the reference
edge replaces a ring edge in the first stage, which is an inverting multiplexer. The error of that
replaced edge sets the deterministic jitter and the 250 MHz spur. A sense-amplifier flop gives the
sign of the residual phase error so that a 5-bit imbalance trim in the charge pump can remove it.

```
 refin ─50Ω─▶ refrx ─refck─┬──────────────────────────────────────▶ logic (clock)
                           ├─▶ retime: refg, sel ◀── divider ÷N ◀──┐
                           │           ▼                           │
                           │   ring: [mux]─▶[inv]─▶[inv]───────────┼─▶ outbuf ─▶ ckout (20 fF)
                           │           ▲ band[3:0]   ▲ vbn, vbp    │
                           │           └───── fb ────┼─────────────┤
                           ├─▶ pfd (refg, fb, sel) ─▶ cp ─▶ VCTRL ─▶ bias ─▶ vbn, vbp, icp
                           │                          ▲ trim[4:0]
                           └─▶ saff (refg, fb, swap) ─▶ sign ─▶ logic ─▶ band, trim, swap, enables
```

## Results

The table gives the specification's rows with the figures of the last whole sign-off run
(`signoff run signoff/mdll.toml`, every corner in its own folder), all from schematic benches
unless marked model. The loop figures come from the transistor run of 24 reference cycles that
starts with 20 ps of error on every cycle; the settling run with behavioural ring and divider
prints its own figures with the prefix settle_. Rows not met are on `signoff/pending` with their
reasons.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, fmin | at most 3.0 GHz | 1.74 | 1.23 | 2.43 | schematic, blocks bench (ring) |
| Highest frequency, fmax | at least 5.0 GHz | 6.97 | 5.05 | 9.39 | schematic, blocks bench (ring) |
| Least band overlap | at least 10% | 62.6 | 47.7 | 71.1 | schematic, blocks bench (ring) |
| Loop bandwidth | 4 to 20 MHz | 8.3 | 5.3 | 11.5 | model on the blocks bench fit |
| Locked closing cycles | at least 16 | 0 | 0 | 0 | schematic, loop bench transistor run (not met) |
| Deterministic jitter | at most 6 ps | 18.6 | 3.9 | 9.3 | schematic, loop bench transistor run (not met at tt, ff) |
| Reference spur | at most -32 dBc | -22.7 | -41.4 | -28.8 | schematic, loop bench transistor run (not met at tt, ff) |
| Power with buffer | at most 8 mW (tt) | 0.33 | 0.27 | 0.43 | schematic, loop bench transistor run |
| Model against transistors | at most 20% | 440 | 164 | 288 | model and transistor run (not met) |
| Lock time, random jitter | 6 us, 4 ps | none | none | none | model not built yet |

The figures are from the sign-off run of this revision on 8 cores (38 minutes in all), except the
ff block figures after the ring, mux and flop bench was made non-fatal, which come from
`make blocks CORNER=ff`. The loop run's last phase errors, fb's rise less the reference edge at
the mux, alternated between about -4 and -24 ps at tt and between -13 and -21 ps at ss, with 16
ring periods in each of the last twelve cycles. At ff the alternation grew each cycle (from 4 to
-55 ps) and the count slipped between 15 and 17, so the loop is not stable there.

The first closed loop holds 16 periods a cycle at tt and ss, but the reference edge sits 4 to
24 ps after fb's own rise and alternates each cycle, so lock by the specification's 3 ps test is
not met at any corner, and the deterministic jitter and spur are met at ss only. The causes found so far are in
`doc/failures.rst` (sections 1.9 and after) and on the pending list.

## Set-up

The project needs the machine's ngspice with the ASAP7 kit under `$PDK_ROOT`, Python 3 with numpy,
and `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

The typical closed loop alone (about 35 minutes):

    python3 -m pip install -r requirements.txt && make loop CORNER=tt

The tests and the whole sign-off, as CI runs them:

    python3 -m pip install -r requirements.txt && make test

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and mdll.spice joining them |
| benches/ | plain ngspice decks, one per block measurement, loop.sp and settle.sp |
| mdll/ | model, edge measurements, deck runner and the command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases |
| doc/ | design review, design failures |
