# ------------------------------------------------------------------
# cycle.py  reference-cycle model that the logic bench drives
# ------------------------------------------------------------------
"""One call a reference cycle, with the controls that the logic drives.

Cycle k spans half a reference period either side of its reference edge, and every time is taken
from that edge. next_edge is the time of the ring's next divided edge (fb's rise, and divout's) in
the frame of the coming cycle, and every edge is given at its own time, so a count window whose
edges lie on refck's fall can gain or lose one.

With injection off the ring runs free at fit.period(band, V). With injection on and hold set it
stops in its next window, and the reference edge after hold clears releases it, the first N
periods taking the frequency error less the replaced edge's zero plus the release's kick.

After a release with acq high the multiplexer stays shut and the error accumulates from the
release edge, e_j = e_(j-1) + N T(V_j) - T_ref. On each pumped cycle the PFD, whose window and
gate are held open, gives Fit.acquire_charge(e_j), and the flag reads whether the reference came
before the gate's own enable opened or after the PFD's fb window shut (Fit.flag_margins). Hold set again stops the ring in its next
window, and no charge comes while it waits.

After a release with acq low the loop is injected. Each window is judged by model.window_cycle
and the error is never clipped. A window that opens after the reference's fall belongs to the
next cycle, so a ring that slips a whole reference period gives a cycle with no window and no
divout edge, and one that gains a period gives two. A window that opens while the reference is
still high sees it high at its opening, as the transistors do. The model assumes that outside the
window the ring moves as the window makes it: from the opening on the far shifts' line when the
reference is early, and by the lag when the edge waits for the deadline, with the pump's DC
currents over those saturated on-times. A cycle with no window keeps the last window's flag.

The flop's pin is returned as the flop gives it. With swap low it is 1 when fb is late past the
straight flip, saff_offset + flop_offset. With swap high its inputs change places, so the pin
reads 1 when fb is early of the swapped flip, saff_offset - flop_offset. saff_offset is the
midpoint of the two and stays where it is; only the flop's own offset changes sign. The logic
undoes the swap.
"""

from mdll.model import T_REF, window_cycle

HALF = T_REF / 2


class Loop:
    def __init__(self, fit, n):
        if fit.window_margins(n, T_REF / n) is None or fit.flag_margins(n, T_REF / n) is None:
            raise ValueError(f"the fit at {fit.corner} holds no window or flag margins (extra window_lead_n12_s, "
                             "flag_lead_n12_s and the like), which the model's windows and flag need")
        self.fit = fit
        self.n = n
        self.volts = sum(fit.window) / 2
        self.mode = "free"
        self.next_edge = 0.0
        self.sign = 0
        self.flag = 0

        # disturbances the bench sets
        self.scale = 1.0
        self.frozen = False
        self.stopped = False

    @property
    def error(self):
        return self.next_edge

    @error.setter
    def error(self, value):
        self.next_edge = value

    def period(self, band):
        return self.scale * self.fit.period(band, self.volts)

    def step(self, band, trim, swap, injen, hold, pre, en=1, acq=0):
        """Divout edges of this cycle, in s from its reference edge, and the flop's pin. The
        cycle's window flag is left in flag."""
        if pre:
            self.volts = sum(self.fit.window) / 2
        if not en or self.stopped:
            edges = []
            self.mode = "free"
            self.next_edge = HALF
            self.flag = 0
        elif self.mode == "waiting":
            self.flag = 0
            edges = self.wait(band, injen, hold, acq)
        elif self.mode in ("injected", "acquiring") and injen and hold:
            # the ring stops in the window of this edge
            edges = []
            self.mode = "waiting"
            self.flag = 0
        elif self.mode in ("injected", "acquiring") and injen:
            self.mode = "acquiring" if acq else "injected"
            edges = self.pump(band, trim, swap) if acq else self.inject(band, trim, swap)
        else:
            self.mode = "free"
            self.flag = 0
            edges = self.run_free(band, injen, hold)
        self.next_edge -= T_REF
        return edges, self.sign

    def charge(self, amount):
        if not self.frozen:
            self.volts += amount / self.fit.c_int

    # ------------------------------------------------------------------
    # Free-running ring
    # ------------------------------------------------------------------

    def run_free(self, band, injen, hold):
        if injen and not hold:
            raise ValueError("injection turned on without a hold and release")
        edges = []
        self.next_edge = max(self.next_edge, -HALF)
        while self.next_edge < HALF:
            edges.append(self.next_edge)
            self.next_edge += self.n * self.period(band)
            # with injection on and hold set, the ring stops in its next window
            if injen:
                self.mode = "waiting"
                break
        return edges

    # ------------------------------------------------------------------
    # Hold and release
    # ------------------------------------------------------------------

    def wait(self, band, injen, hold, acq):
        if not injen:
            self.mode = "free"
            self.next_edge = self.n * self.period(band)
            return []
        if hold:
            return []
        # released on this edge: the ring's first N periods start from it
        self.mode = "acquiring" if acq else "injected"
        self.next_edge = self.n * self.period(band) - self.fit.zero + self.fit.kick
        return [0.0]

    # ------------------------------------------------------------------
    # Acquisition
    # ------------------------------------------------------------------

    def pump(self, band, trim, swap):
        """A pumped cycle: the PFD pairs fb's edge with this reference edge wherever it lies."""
        fit = self.fit
        error = self.next_edge
        lead, lag = fit.flag_margins(self.n, self.period(band))
        self.flag = int(not -lag <= error < lead)
        self.charge(fit.acquire_charge(error, self.volts, trim))
        self.sign = self.flop(error, swap)
        self.next_edge = error + self.n * self.period(band)
        return [error]

    # ------------------------------------------------------------------
    # Injection locked
    # ------------------------------------------------------------------

    def inject(self, band, trim, swap):
        fit = self.fit
        edges = []
        while self.next_edge - self.lead(band) < HALF:
            edge = self.next_edge
            flag, acted, shift = window_cycle(fit, self.n, self.period(band), edge)
            self.charge(fit.charge(acted, self.volts, trim))
            self.flag = int(flag)
            self.sign = self.flop(acted, swap)
            edges.append(edge)
            self.next_edge = edge + shift + self.n * self.period(band)
        return edges

    def lead(self, band):
        return self.fit.window_margins(self.n, self.period(band))[0]

    def late_reference(self, delay):
        """The reference moves this much later for good, so fb comes earlier against it."""
        self.next_edge -= delay

    def missing(self, cycles, band, trim):
        """Reference edges that never come, while injected: each window closes at its deadline,
        with the DN to it. Returns the divout edges, in s from the first edge after the gap."""
        fit = self.fit
        edges = []
        for index in range(cycles):
            while self.mode == "injected" and self.next_edge - self.lead(band) < HALF:
                _, lag = fit.window_margins(self.n, self.period(band))
                edge = self.next_edge
                self.charge(fit.charge(-lag, self.volts, trim))
                self.flag = 1
                edges.append(edge - (cycles - index) * T_REF)
                self.next_edge = edge + lag + self.n * self.period(band)
            self.next_edge -= T_REF
        return edges

    def flop(self, error, swap):
        if swap:
            return int(error < self.fit.flip(1))
        return int(error > self.fit.flip(0))
