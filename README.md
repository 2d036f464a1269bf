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
at a 1.25 ps step (200 steps a ring period at 4.0 GHz) that starts at the phase release with about
20 ps of error, at the band and trim code that the logic's calibration (the RTL against the model)
reaches on the corner's fit, held for the whole run. 'make fits' writes that fit from the blocks
bench and the loop run's band, code and start beside it (fits/*_loop.json); the sign-off's blocks
bench checks that its own fit still gives the committed lock point. Rows not met are on
`signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency, fmin (GHz) | at most 3.0 | 2.00 | 1.53 | 2.71 | schematic, blocks bench (ring) |
| Highest frequency, fmax (GHz) | at least 5.0 | 9.14 | 6.64 | 12.16 | schematic, blocks bench (ring) |
| Least band overlap (%) | at least 10 | 71.1 | 55.7 | 79.3 | schematic, blocks bench (ring) |
| Loop bandwidth (MHz) | 4 to 20 | 11.4 | 5.4 | 17.3 | model on the blocks bench fit, N = 16, where the logic's calibration ends |
| Locked closing cycles | at least 16 | 37 | 21 | 41 | schematic, loop bench, 48 cycles |
| Deterministic jitter (ps) | at most 6 | 1.49 | 2.09 | 1.50 | schematic, loop bench, 1.25 ps step |
| Reference spur (dBc) | at most -32 | -49.9 | -40.2 | -47.3 | schematic, loop bench |
| Power with buffer (mW) | at most 8 (tt) | 0.52 | | | schematic, loop bench |
| Model against transistors (%) | at most 20 | 5.7 | 9.1 | 10.5 | model and loop bench |
| Random jitter, 10 kHz to 100 MHz (ps rms) | at most 4 (tt) | 0.71 | | | model estimate from the ring's impulse sensitivity and .noise |
| Lock time (us) | at most 6 | 4.88 | 4.93 | 4.91 | model, the logic's RTL against the blocks bench fit, worst of N = 12 to 20 |
| Trim margin, worst of 8 seeds (LSB) | at least 1 (tt) | 9.42 | 12.04 | | schematic decks per seed, trim from the model, mismatch bench |
| Deterministic jitter, worst seed (ps) | at most 6 (tt) | 2.90 | 3.02 | | model on each seed's measured offsets, mismatch bench |
| Logic setup and hold slack (ns) | at least 0 | 0.561, 0.023 | | | routed, stock OpenROAD flow, worst of its slow and fast corners |

The acquisition from each corner's worst residual of the band search (-3.79% at tt, N = 18;
+5.03% at ss, N = 16, the slow side; -17.88% at ff, N = 12) handed over to injection after 15, 33
and 24 reference cycles on transistors, every pumped cycle moving VCTRL the right way and the first
injected edge inside the window (acquire bench, `doc/pullin.rst`). The cycle model hands over at
18, 30 and 24 cycles, one burst late at tt and one early at ss, which stays on `signoff/pending`.

The figures are from the sign-off run of 5910bb4 on a clean clone (`.ci/run` on 8 cores), whose
spec checks took 2880 s and ended with 64 of 65 items passed: acquire_model_handover failed and
stands on `signoff/pending`. Every bench ran its own decks, whose printed CPU came to about 21,900
CPU-s (blocks 8,976, loop 7,846, acquire 2,805, mismatch 1,147, balance 455, flow 440, logic 115,
window 112), above the 16,000 aimed at, which is also on the pending list. The loop benches lock
where the logic's own calibration ends on the committed fits: band 8 at 0.353 V at tt, band 5 at
0.402 V at ss and band 13 at 0.347 V at ff, with codes 18, 18 and 17. At ss the loop gain there
is 0.117 in the loop bench's fit, whose lock point on band 5 'make fits' measured in situ; the
error comes under 3 ps at cycle 27 and ends at 1.98 ps, so the run closes with 21 locked cycles
against the 16 it needs. The loop_bandwidth row is read on the blocks bench's fit at the same band and code (model,
5.42 MHz at ss); the loop bench's fit gives 4.95 MHz there, so the row's least margin is about
1 MHz, at ss. The first edge after the release lies within 0.50, 0.45 and 0.81 ps of the model's.
Beyond the specification, the model's loop bandwidth and DJ at every ratio from 12 to 20 are in
`doc/ratios.rst` (run of ef88658, model). The doubled-wire study's misses (`doc/wires.rst`) stand
on `signoff/pending`.

## Set-up

The project needs the machine's ngspice with the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog,
Python 3 with numpy, matplotlib and cocotb, yosys and OpenROAD with the stock flow under
`$FLOW_HOME`, and `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

The typical closed loop alone, on the committed loop fit (the loop run is about 50 CPU-minutes on
one core, beside the step floor and the pump's DC deck):

    python3 -m pip install -r requirements.txt && make loop CORNER=tt

Acquisition alone, from the corner's worst residual through hand-over to four injected cycles,
in one transistor deck that hands over by the logic's rule on its own flags:

    make acquire CORNER=ff

Longer runs outside CI are make targets: `make fits` (the blocks bench at each corner, the three
corners at once, writing the model fits that the logic, acquire, mismatch and window benches read,
and beside each the loop bench's fit with the loop run's band, code and start from the logic's
calibration), `make loop-fits` (those loop fits alone, from the committed fits), `make tuning`
(7 control voltages a band at each corner for the tuning plot), `make crossings` (each block's own bench at the crossings of
the specification's ranges, doc/crossings.rst), `make pullin` (the earlier start without acquisition, ten injected
cycles from 5% slow and 5% fast at each corner, doc/pullin.rst section 6), `make wires` (the blocks,
loop and acquire benches at each corner and the mismatch bench at tt and ss with the wire loads
doubled, whose margin tables `make wires-table` writes, doc/wires.rst), `make sheet RUN=folder`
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
| fits/ | model fits from the blocks bench at each corner and the loop bench's fits beside them (make fits), and tuning sweeps (make tuning) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, logic, flow, mismatch, noise estimate, jitter budget, loop at every ratio, wire study, crossings, acquisition and pull-in |
