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

The table gives the specification's rows with their figures at each corner, all from schematic
benches unless marked model. The loop figures come from the transistor run of 48 reference cycles
that starts at the phase release with about 20 ps of error, with band, trim and VCTRL preset from
the model's calibration and held for the whole run, since the logic does not yet act in it. Rows
not met are on `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, fmin (GHz) | at most 3.0 | 2.00 | 1.46 | 2.80 | schematic, blocks bench (ring) |
| Highest frequency, fmax (GHz) | at least 5.0 | 7.45 | 5.47 | 9.83 | schematic, blocks bench (ring) |
| Least band overlap (%) | at least 10 | 50.8 | 28.4 | 63.9 | schematic, blocks bench (ring) |
| Loop bandwidth (MHz) | 4 to 20 | 12.0 | 3.95 | 27.0 | model on the blocks bench fit (not met at ss, ff) |
| Locked closing cycles | at least 16 | 0 | 0 | 13 | schematic, loop bench (not met) |
| Deterministic jitter (ps) | at most 6 | 2.6 | 10.7 | 4.1 | schematic, loop bench (not met at ss) |
| Reference spur (dBc) | at most -32 | -44.7 | -27.7 | -42.7 | schematic, loop bench (not met at ss) |
| Power with buffer (mW) | at most 8 (tt) | 0.45 | 0.32 | 0.61 | schematic, loop bench |
| Model against transistors (%) | at most 20 | 17.1 | 41.1 | 34.9 | model and loop bench (not met at ss, ff) |
| Random jitter, 10 kHz to 100 MHz (ps rms) | at most 4 (tt) | 1.0 | | | model estimate from the ring's impulse sensitivity and .noise |
| Lock time | at most 6 us | none | none | none | model cold start not built yet |
| Logic bench failures, unknown outputs | 0, 0 | 3, 0 | | | RTL in Icarus against the model on each corner's fit |

The figures are from the sign-off run on a clean clone (`.ci/run`, 36 minutes on 8
cores shared with other work), which gave the same values as the benches run by hand at each
corner. Its last line was SIGNOFF OPEN, with 19 of 33 items met, and so was the last line of the
run that added the random-jitter estimate (rj_ps 1.02 ps at tt) and the logic bench on the fits. At tt the model picks trim code 11
and the loop then alternates between 0.9 and 3.3 ps every cycle, so lock by the specification's 3
ps test is not met at any corner. At ss the trim reaches its range end. The causes found so far are
in `doc/failures.rst` (sections 1.25 to 1.29) and on the pending list. The first is a dead band of
about 3.6 ps in the closed loop, where no trim code lets the loop rest, although the realignment
and the PFD with the pump are smooth on their own benches.

## Set-up

The project needs the machine's ngspice with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog,
Python 3 with numpy and cocotb, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

The typical closed loop alone (about 25 CPU-minutes on two cores):

    python3 -m pip install -r requirements.txt && make loop CORNER=tt

The tests and the whole sign-off, as CI runs them:

    python3 -m pip install -r requirements.txt && make test

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and mdll.spice joining them |
| benches/ | plain ngspice decks, one per block measurement, and loop.sp |
| rtl/ | control logic, SystemVerilog |
| tb/ | cocotb bench and Icarus reset test of the logic |
| mdll/ | model, edge measurements, deck runner and the command benches |
| fits/ | model fits from the blocks bench at each corner, written by make fits |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases |
| doc/ | design review, design failures, logic, noise estimate |
