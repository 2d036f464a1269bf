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
that starts at the phase release with about 20 ps of error, at the band and trim code that the
logic's calibration (the RTL against the model) reaches on the fit that the loop bench measures
at the in-situ lock point, held for the whole run. Rows not met are on `signoff/pending` with their
reasons.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, fmin (GHz) | at most 3.0 | 1.98 | 1.52 | 2.68 | schematic, blocks bench (ring) |
| Highest frequency, fmax (GHz) | at least 5.0 | 8.93 | 6.50 | 11.86 | schematic, blocks bench (ring) |
| Least band overlap (%) | at least 10 | 71.5 | 56.4 | 79.8 | schematic, blocks bench (ring) |
| Loop bandwidth (MHz) | 4 to 20 | 11.1 | 8.3 | 17.0 | model on the blocks bench fit |
| Locked closing cycles | at least 16 | 38 | 34 | 36 | schematic, loop bench |
| Deterministic jitter (ps) | at most 6 | 1.33 | 0.75 | 0.61 | schematic, loop bench, 2.5 ps step |
| Reference spur (dBc) | at most -32 | -50.6 | -45.7 | -50.8 | schematic, loop bench |
| Power with buffer (mW) | at most 8 (tt) | 0.51 | 0.41 | 0.66 | schematic, loop bench |
| Model against transistors (%) | at most 20 | 4.6 | 11.4 | 12.1 | model and loop bench |
| Random jitter, 10 kHz to 100 MHz (ps rms) | at most 4 (tt) | 0.69 | | | model estimate from the ring's impulse sensitivity and .noise |
| Lock time (us) | at most 6 | 4.17 | 4.17 | 4.17 | model, the logic's RTL against the blocks bench fit |
| Trim margin, worst of 8 seeds (LSB) | at least 1 (tt) | 8.97 | 11.53 | | schematic decks per seed, trim from the model, mismatch bench |
| Deterministic jitter, worst seed (ps) | at most 6 (tt) | 2.19 | 3.67 | | model on each seed's measured offsets, mismatch bench |
| Logic setup and hold slack (ns) | at least 0 | 0.559, 0.023 | | | routed, stock OpenROAD flow, worst of its slow and fast corners |

The figures are from the sign-off run of 42e305e on a clean clone (`.ci/run` on 8 cores, 42.8
minutes), in which every row of the specification and every own row passed. Its verdict was SIGNOFF
FAIL on one planted fault: under the weak mux reference the mismatch bench's model did not settle,
because the far realignment's points, measured on the nominal cells, were left in place while a
seed's zero moved 20 ps (`doc/failures.rst`, section 1.77). The model now carries them along with
the zero, and the mismatch bench under that fault ran by hand afterwards; the whole CI was not run
again. The loop benches lock where the logic's own calibration ends: band 8 at 0.353 V at tt,
band 4 at 0.312 V at ss and band 13 at 0.347 V at ff, each with the code the logic reaches (17, 17
and 14). The model carries the release's kick and the realignment of an early reference, each
measured at the lock point, so the first edge after the release lies within 0.11, 1.28 and 0.89 ps
of the model's. The DJ figures are read at a 2.5 ps step, 100 steps a ring period. Beyond the
specification, the loop bandwidth lies within 6.0 to 18.8 MHz and the model's DJ under 1.7 ps at
every ratio from 12 to 20 at every corner (model). The pull-in runs from a 5% frequency offset
(`doc/pullin.rst`) miss the model at every corner and stand on `signoff/pending`, as do the
doubled-wire study's misses (`doc/wires.rst`).

## Set-up

The project needs the machine's ngspice with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog,
Python 3 with numpy, matplotlib and cocotb, yosys and OpenROAD with the stock flow under
`$FLOW_HOME`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

The typical closed loop alone (about 50 CPU-minutes, on four workers):

    python3 -m pip install -r requirements.txt && make loop CORNER=tt

Acquisition alone, from the corner's worst residual through hand-over to four injected cycles
(7 to 25 CPU-minutes, one or two transistor decks):

    make acquire CORNER=ff

Longer runs outside CI are make targets: `make fits` (the blocks bench at each corner, writing the
model fits that the logic, mismatch and window benches read), `make tuning` (7 control voltages a band at
each corner for the tuning plot), `make crossings` (each block's own bench at the crossings of
the specification's ranges, doc/crossings.rst), `make pullin` (ten cycles from 5% slow and 5% fast
on transistors against the model at each corner, doc/pullin.rst), `make wires` (the blocks and
loop benches at each corner with the wire loads doubled, doc/wires.rst), `make sheet RUN=folder`
(datasheet tables and plots from a sign-off run), `make budget RUN=folder` (the jitter budget's
tables from a sign-off run) and `make layout-plot` (the logic's routed layout from a flow run).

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
| fits/ | model fits from the blocks bench at each corner (make fits) and tuning sweeps (make tuning) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, logic, flow, mismatch, noise estimate, jitter budget, loop at every ratio, wire study, crossings, pull-in |
