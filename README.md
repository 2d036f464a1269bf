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
| Lowest frequency, fmin (GHz) | at most 3.0 | 2.01 | 1.46 | 2.81 | schematic, blocks bench (ring) |
| Highest frequency, fmax (GHz) | at least 5.0 | 7.62 | 5.61 | 10.01 | schematic, blocks bench (ring) |
| Least band overlap (%) | at least 10 | 51.9 | 30.0 | 64.9 | schematic, blocks bench (ring) |
| Loop bandwidth (MHz) | 4 to 20 | 7.8 | 6.2 | 10.1 | model on the blocks bench fit |
| Locked closing cycles | at least 16 | 31 | 35 | 29 | schematic, loop bench |
| Deterministic jitter (ps) | at most 6 | 1.10 | 1.48 | 1.12 | schematic, loop bench |
| Reference spur (dBc) | at most -32 | -60.2 | -64.0 | -56.3 | schematic, loop bench |
| Power with buffer (mW) | at most 8 (tt) | 0.45 | 0.37 | 0.59 | schematic, loop bench |
| Model against transistors (%) | at most 20 | 13.1 | 14.7 | 19.0 | model and loop bench |
| Random jitter, 10 kHz to 100 MHz (ps rms) | at most 4 (tt) | 0.92 | | | model estimate from the ring's impulse sensitivity and .noise |
| Lock time (us) | at most 6 | 4.17 | none | 4.17 | model, the logic's RTL against the blocks bench fit |
| Trim margin, worst of 8 seeds (LSB) | at least 1 (tt) | 2.53 | | | schematic decks per seed, trim from the model, mismatch bench |
| Deterministic jitter, worst seed (ps) | at most 6 (tt) | 2.90 | | | model on each seed's measured offsets, mismatch bench |
| Logic setup and hold slack (ns) | at least 0 | 0.510, 0.023 | | | routed, stock OpenROAD flow, worst of its slow and fast corners |

The figures are from the sign-off run of 4839abb on a clean clone (`.ci/run` on 8 cores). The
loop locks at every corner and rests 1.79 ps late at tt (code 16), 0.22 ps at ss (code 24) and 1.59
ps at ff (code 16), without ringing. The pump's reference now comes from a beta multiplier, which
holds the loop gain between 0.145 and 0.225 over the corners, and the loop run and the in-situ ring
runs that the model is fitted on share one 2.5 ps step (`doc/failures.rst`, sections 1.29 and
1.32). At ss the steered pump's balance lies 11.3 ps from the flop's flip and its up and down match
within 3% only at 0.375 V, so the model's cold start at ss ends at the trim's range end and the
first window after the release at ss misses the reference edge. A pump with switched cascode gates
held its balance within 1.2 ps over VCTRL at every corner but left the trim almost no effect, and
was not adopted (section 1.31). Rows not met are on `signoff/pending`.

## Set-up

The project needs the machine's ngspice with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog,
Python 3 with numpy, matplotlib and cocotb, yosys and OpenROAD with the stock flow under
`$FLOW_HOME`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is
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
| flow/ | the logic through the stock OpenROAD flow, its configuration and constraints |
| mdll/ | model, edge measurements, deck runner and the command benches |
| fits/ | model fits from the blocks bench at each corner, written by make fits |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, logic, flow, mismatch, noise estimate |
