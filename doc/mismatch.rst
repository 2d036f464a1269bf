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

The following table lists the shifted devices, 197 in all.

.. list-table::
   :header-rows: 1
   :widths: 16 54 10

   * - Cell
     - Devices
     - Count
   * - ring
     - stage 1 (Nph2p, Nph2n, Nma0 to Nma5, Nmp1 to Nmp4, Nmi1, Nmi2, Np1s, Np1, Nn1, Nn1s) and the
       reference output stage (Nqps, Nqp, Nqn, Nqdp, Nqdn)
     - 23
   * - retime
     - the gate that makes rgb (Ne1, Ne2, Ne3, Ne6, Ne9, Ne10)
     - 6
   * - pfd
     - every transistor
     - 46
   * - cp
     - every transistor
     - 57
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
       slope, from two runs plus and minus 3 ps about 3.5 ps

The flop is read 150 ps after fb, and a run whose q is within 30% of mid-supply stops the bench.
A mux or pump zero more than 1.5 ps outside its two points is measured once more around itself, and
a second miss stops the bench. A pump run holds two windows one reference cycle apart and sums the
charge over the second cycle. Started from the operating point, the first window balanced about 3
ps away from the second, while the second and third agreed within 0.1 ps (nominal cells, a variant
of the deck whose ph2 runs throughout, outside the bench).

4. Trim and jitter
==================

The model's fit is the one in ``fits/tt.json``, and each seed replaces the flop's flip, the zero
and the pump's balance in it. The flip is the midpoint of the straight and swapped flips.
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
schematic decks, and the code, margin, error and DJ from the model.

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
     - 0.50
     - 0.47
     - 0.58
     - 3.49
     - 0.71
     - 12
     - 11.79
     - 0.06
     - 0.08
   * - 1
     - 0.31
     - 0.26
     - 1.20
     - −4.02
     - 0.84
     - 21
     - 9.88
     - −1.01
     - 1.26
   * - 2
     - 0.64
     - 0.49
     - 2.34
     - 2.04
     - 0.68
     - 14
     - 13.82
     - −1.65
     - 2.00
   * - 3
     - 0.02
     - 1.77
     - 0.06
     - 0.05
     - 0.70
     - 17
     - 13.80
     - 0.70
     - 0.93
   * - 4
     - 0.51
     - 0.83
     - −0.66
     - 0.35
     - 0.72
     - 16
     - 14.55
     - 1.00
     - 1.23
   * - 5
     - −1.79
     - 2.69
     - 0.01
     - 5.03
     - 0.71
     - 10
     - 9.59
     - 0.73
     - 0.89
   * - 6
     - 0.97
     - −0.27
     - 1.36
     - 11.26
     - 0.57
     - 0
     - −3.22
     - 0.82
     - 1.00
   * - 7
     - 0.41
     - 0.41
     - 1.09
     - 7.74
     - 0.71
     - 6
     - 5.62
     - −0.41
     - 0.50
   * - 8
     - −5.30
     - 6.26
     - 0.28
     - −9.03
     - 0.71
     - 29
     - 1.60
     - −0.09
     - 0.20

The worst seed's DJ is 2.00 ps (seed 2), within the specification's 6 ps. The trim coverage row is
missed: seed 6 needs code −3.2, so the servo ends at code 0 and the margin is −3.22 LSB against the
row's 1. The spread comes from the balance of PFD and pump (a standard deviation of 6.5 ps over
these seeds against a trim range of about ±11 ps). Runs outside the bench on seed 6, with the
shifts of one cell at a time, put 5.1 ps of its 7.8 ps move on the pump alone and 2.9 ps on the PFD
alone. The swap removes the flop's own offset well, since seed 8's flips lie 11.6 ps apart and
their midpoint within 0.01 ps of the nominal one. The spread of the zero (−0.66 to 2.34 ps) sets
the DJ, because the trim parks the replaced edge at the flop's flip and not at the zero.

The run took 737 s of CPU time with two seeds at a time, 6.8 minutes of wall time on a shared
machine. Each deck prints its own time (``cpu_<deck>_s``). The flop deck took 31 to 42 s a seed,
the mux deck 5 to 9 s and the pump deck 25 to 35 s a run. Seeds 1, 6 and 8 needed a second pump
run. Two earlier runs, before changes to comments and messages alone, gave the same figures to the
last printed digit and took 806 s and 920 s of CPU time, as the load of the machine changed.

6. Limits
=========

The decks stand in for the ring, mux and flop bench, and their nominal figures differ from its
figures in the committed fit. The flip is 0.48 ps against −0.06 ps there, and the balance 3.49 ps
against 3.06 ps. The zero here is that of the replaced ph1 fall (0.58 ps), where the fit holds the
zero of the net shift of later edges (−0.48 ps). These gaps are common to all seeds, and at
nominal they move the error by about 1 ps. β, the integrating capacitor, the trim LSB, the PFD's
on-time and the pump current are the fit's and are not drawn per seed. The model is noiseless and
static, so the DJ figure holds the trim residual, the mux zero and the control-voltage ripple, and
not the settling residue or the half-cycle asymmetry of the reference level. The bench was run at
tt alone, where the rows are set. At ss and ff it would start from the starting points of tt, and
it has not been tried there.

The flop and mux decks run at a maximum time step of 1 ps and the pump deck at 2 ps. With 0.5 ps in
the flop deck the nominal flip moved by less than 0.01 ps. With 1 ps in a variant of the pump deck
whose ph2 runs throughout, the balance moved by 0.03 ps (runs outside the bench).
