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
| Loop bandwidth (MHz) | 4 to 20 | 12.1 | 5.8 | 27.1 | model on the blocks bench fit (not met at ff) |
| Locked closing cycles | at least 16 | 42 | 34 | 45 | schematic, loop bench |
| Deterministic jitter (ps) | at most 6 | 2.0 | 1.2 | 2.2 | schematic, loop bench |
| Reference spur (dBc) | at most -32 | -53.5 | -56.4 | -46.3 | schematic, loop bench |
| Power with buffer (mW) | at most 8 (tt) | 0.45 | 0.35 | 0.61 | schematic, loop bench |
| Model against transistors (%) | at most 20 | 11.0 | 7.1 | 48.8 | model and loop bench (not met at ff) |
| Random jitter, 10 kHz to 100 MHz (ps rms) | at most 4 (tt) | 0.93 | | | model estimate from the ring's impulse sensitivity and .noise |
| Lock time (us) | at most 6 | 4.17 | none | none | model, the logic's RTL against the blocks bench fit (not met at ss, ff) |
| Trim margin, worst of 8 seeds (LSB) | at least 1 (tt) | 3.90 | | | schematic decks per seed, trim from the model, mismatch bench |
| Deterministic jitter, worst seed (ps) | at most 6 (tt) | 2.83 | | | model on each seed's measured offsets, mismatch bench |

The figures are from the sign-off run on a clean clone (`.ci/run`, 34 minutes on 8 cores), which
gave the same values at tt as the blocks, loop and mismatch benches run by hand. The loop locks at
every corner: it rests 1.03 ps late at tt (code 16), 0.53 ps at ss (code 25) and 1.01 ps at ff
(code 15), without ringing, after the mux's internal nodes were given keepers and the PFD and pump
were matched (`doc/failures.rst`, section 1.27, and `doc/mismatch.rst`). A region with fb early,
where a disturbance grows through the cycle, was seen in loop decks by hand and its mechanism is
not found. At ss the pump's balance sits 16 codes from the flop's flip, so the model's cold start
ends at the trim's range end and gives no lock time, and at ff the ring, mux and flop bench stopped
on an undecided latch. Rows not met are on `signoff/pending`.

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
