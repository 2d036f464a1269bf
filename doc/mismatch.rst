=========================
olive-mdll mismatch bench
=========================

1. Bench
========

The offset trim must cover the offsets that device mismatch adds to the pump's balance, and the
deterministic jitter (DJ) after trim must stay within the specification's 6 ps at every seed. The
mismatch bench (``python3 -m mdll.mismatch``) checks both at tt. It draws a threshold shift for
each offset-setting device from 8 fixed seeds, measures the block offsets of each seed on small
schematic decks, and then finds the trim code and the DJ after trim in the model. It prints each
seed's figures and then the worst seed's ``trim_margin_lsb`` and ``dj_ps``.

An offset dt is refg's rising edge less fb's (ph3) at the block pins, so a positive dt is a late
reference. The bench works at the band and control voltage that the model picks for 4.0 GHz,
N = 16, from the fit in ``fits/tt.json`` (band 6 at 0.379 V).

2. Threshold shifts
===================

The kit has no mismatch models. Each listed device gets the BSIM-CMG instance parameter
``delvtrand``, drawn from a Gaussian of sigma 25 mV / sqrt(nfin), which is the specification's
25 mV for one fin. Seeds 1 to 8 each seed numpy's ``default_rng``. The draws follow the cell order
of the table below and the netlist order inside a cell, so a seed gives the same shifts whatever
order the cells come in. Note that in BSIM-CMG a positive ``delvtrand`` raised an nmos current in a
check outside the bench, so the sign is the model's own. The draws are symmetric, so the sign does
not matter here.

The following table lists the shifted devices, 241 in all.

.. list-table::
   :header-rows: 1
   :widths: 16 54 10

   * - Cell
     - Devices
     - Count
   * - ring
     - stage 1 (Nph2p, Nph2n, Nma0 to Nma5, the keepers Nmak and Nmaj, Nmp1 to Nmp4, Nmi1, Nmi2, Np1s, Np1, Nn1, Nn1s) and the
       reference output stage (Nqps, Nqp, Nqn, Nqdp, Nqdn)
     - 25
   * - retime
     - the gate that makes rgb (Ne1, Ne2, Ne3, Ne6, Ne9, Ne10)
     - 6
   * - pfd
     - every transistor
     - 72
   * - cp
     - every transistor
     - 73
   * - saff
     - every transistor
     - 65

The starve bypass and band bank of stage 1 are shared subcircuits and carry no shift. The bias
block and ring stages 2 and 3 are not shifted either.

The cells are never changed. For each seed the bench writes a shifted copy of the cell netlist
(``$SIGNOFF_NETLIST`` with its includes written out, else the cells in ``circuits/``) into the
seed's run folder, and the decks include that copy. A device line that cannot be parsed, a listed
device that is missing, and an instance inside a cell whose every device is shifted all stop the
bench.

3. Decks
========

The decks are small, so that 8 seeds fit in the CPU budget. They share ring-like drivers: ph2 comes
from a pulse through two inverters, fb from a copy of ring stage 3, and refg from a copy of the
retimer's reference gate and the ring's reference output stage, all on the bias block at the lock
voltage. The copies are taken line by line from the seeded netlist, so the refg path carries the
seed's shifts. The window comes from a pulse through the retimer's inverter sizes and opens about
84 ps ahead of fb. The pins see the gate loads of the blocks that are not in the deck.

The following table lists the decks and what each gives.

.. list-table::
   :header-rows: 1
   :widths: 16 36 48

   * - Deck
     - Circuit
     - Figure
   * - mm_flop.sp
     - flop (saff) with mux, PFD and replica loads
     - flip straight and swapped, bisected on dt to a bracket of 0.2 ps, one window a run
   * - mm_mux.sp
     - copy of ring stage 1 (mux and starved inverter), copy of stage 2 as its load
     - zero, the dt at which the replaced ph1 fall lands on the ring's own fall (a run without a
       window), from two runs at the nominal zero plus and minus 3 ps
   * - mm_pump.sp
     - PFD and pump, output held at the control voltage, trim code 16
     - balance, the dt at which the net charge over one reference cycle is zero, and the charge's
       slope, from two runs plus and minus 3 ps about −2 ps

The flop is read 150 ps after fb, and a run whose q is within 30% of mid-supply stops the bench.
A mux or pump zero more than 1.5 ps outside its two points is measured once more around itself, and
a second miss stops the bench. A pump run holds two windows one reference cycle apart and sums the
charge over the second cycle. Started from the operating point, the first window balanced about 3
ps away from the second, while the second and third agreed within 0.1 ps (nominal cells, a variant
of the deck whose ph2 runs throughout, outside the bench).

4. Trim and jitter
==================

The model's fit is the one in ``fits/tt.json``, and each seed replaces the flop's flip, the zero
and the pump's balance in it. The fit file may predate the cells, so the pump's LSB, its up to down
match and the PFD's minimum on-time come from the pump DC and charge benches, run once at the start
on the unshifted cells. The flip is the midpoint of the straight and swapped flips.
``Fit.set_balance`` turns the balance and the charge's slope into the pump offset and the trim
step. The servo ends at the code whose balance lies nearest the flip (``model.pick_trim``). The
exact code c is where the balance equals the flip, and the margin is the smaller of c and 31 − c
in LSB. A margin below zero is a flip that no code reaches.

The model's loop then runs 400 reference cycles at that code and settles where the pump balances.
The replaced edge's error e is that offset less the zero, and the DJ is the following::

    DJ = β |e| + |dT/dV| (max − min of ΔV_k)

Here β is the fit's realignment (1.20), dT/dV is the ring period's slope at the lock point, and
ΔV_k is the mean step of the control voltage over ring period k of the cycle, from the pump
current of the seed's deck at its balance and the integrating capacitor. The second term is the
ripple of the control voltage. It came to 0.1 ps or less at every seed.

5. Results at tt
================

The following table gives each seed's figures from the run of this revision. The offsets come from
schematic decks, and the code, margin, error and DJ from the model. The pump's LSB (1.97%) and the
PFD's minimum on-time (52.2 ps) came from the pump's decks in the same run.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 10 12 12 8 12 10 10

   * - Seed
     - Flip straight (ps)
     - Flip swapped (ps)
     - Zero (ps)
     - Balance at code 16 (ps)
     - Trim step (ps)
     - Code
     - Margin (LSB)
     - Error (ps)
     - DJ (ps)
   * - nominal
     - 0.29
     - 0.47
     - 0.50
     - −0.81
     - 0.88
     - 17
     - 13.65
     - −0.43
     - 0.51
   * - 1
     - −1.53
     - 1.83
     - 1.30
     - 7.05
     - 1.10
     - 10
     - 9.73
     - −0.85
     - 1.00
   * - 2
     - 1.52
     - −0.84
     - 2.51
     - 4.65
     - 1.09
     - 12
     - 12.06
     - −2.23
     - 2.62
   * - 3
     - 0.87
     - 0.34
     - −0.07
     - 0.26
     - 0.94
     - 16
     - 14.63
     - 0.33
     - 0.39
   * - 4
     - 1.99
     - −1.28
     - −0.49
     - −0.20
     - 0.81
     - 17
     - 14.32
     - 1.11
     - 1.30
   * - 5
     - −1.36
     - 2.16
     - −0.33
     - 1.76
     - 1.07
     - 15
     - 14.74
     - 1.02
     - 1.19
   * - 6
     - −2.80
     - 3.49
     - 1.28
     - 0.24
     - 1.04
     - 16
     - 14.90
     - −1.04
     - 1.22
   * - 7
     - 1.35
     - −1.06
     - 1.24
     - −0.54
     - 0.92
     - 17
     - 14.26
     - −0.86
     - 1.01
   * - 8
     - −1.75
     - 1.84
     - 0.30
     - 6.19
     - 0.78
     - 8
     - 8.13
     - −0.35
     - 0.42


The worst trim margin is 8.13 LSB (seed 8) and the worst DJ 2.62 ps (seed 2). The balances at code
16 lie between −0.54 and 7.05 ps, and the model's trim step is 0.78 to 1.10 ps a code, so no seed
needs more than 8 codes. The spread of the zero (−0.49 to 2.51 ps) sets the DJ, because the trim
parks the replaced edge at the flop's flip and not at the zero. With the earlier dummy follower,
whose 16-fin input pair and 4-fin loads left up to 24 mV of offset, two seeds balanced at −22 ps
and fell outside the trim (design failures 1.35).

The run took 1347 s of CPU time with three seeds at a time, on a shared machine, besides the pump
decks at the start. Each deck prints its own time (``cpu_<deck>_s``). Seeds 1, 2 and 8 needed a
second pump run, since the first one is placed about a balance of −2 ps.

6. Limits
=========

The decks stand in for the ring, mux and flop bench, and their nominal figures differ from its
figures in the committed fit, which predates the present PFD and pump. The nominal flip is 0.38 ps
and the balance −0.81 ps here. The zero here is that of the replaced ph1 fall (0.50 ps at nominal),
where the fit holds the zero of the net shift of later edges (−0.48 ps). These gaps are common to
all seeds. β, the integrating capacitor and the pump current are the fit's, the trim LSB and the
PFD's on-time those of the unshifted pump decks, and none is drawn per seed. The model is noiseless
and static, so the DJ figure holds the trim residual, the mux zero and the control-voltage ripple,
and not the settling residue or the half-cycle asymmetry of the reference level. The rows are set at
tt. At ss the bench runs with ``MDLL_CORNER=ss`` from ``fits/ss.json`` and the same seeds and sigma.
A run by hand there (band 3 at 0.435 V, LSB 1.96%, on-time 64.8 ps, with the PFD before its majority
gate's closed-window branch was weakened) gave a worst trim margin of 10.57 LSB (seed 8) and a worst
DJ of 3.06 ps (seed 2), with the balances at code 16 between −0.80 and 6.88 ps, in 1150 s of CPU
time. It has not been tried at ff.

The flop and mux decks run at a maximum time step of 1 ps and the pump deck at 2 ps. With 0.5 ps in
the flop deck the nominal flip moved by less than 0.01 ps. With 1 ps in a variant of the pump deck
whose ph2 runs throughout, the balance moved by 0.03 ps (runs outside the bench).
