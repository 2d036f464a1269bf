# ------------------------------------------------------------------
# cycle.py  reference-cycle model that the logic bench drives
# ------------------------------------------------------------------
"""One call a reference cycle, with the controls that the logic drives.

Cycle k spans half a reference period either side of its reference edge, and every time is taken
from that edge. With injection off the ring runs free at fit.period(band, V), and divout has an
edge every N periods, its phase carried from cycle to cycle. Once hold is released the loop moves
as model.run_loop does, one step a cycle, and divout has one edge a cycle at the error e.

The flop's pin is returned as the flop gives it. With swap low it is 1 when fb is late past the
straight flip, saff_offset + flop_offset. With swap high its inputs change places, so the pin
reads 1 when fb is early of the swapped flip, saff_offset - flop_offset. saff_offset is the
midpoint of the two and stays where it is; only the flop's own offset changes sign. The logic
undoes the swap.
"""

from mdll.model import T_REF


class Loop:
    def __init__(self, fit, n):
        self.fit = fit
        self.n = n
        self.volts = sum(fit.window) / 2
        self.mode = "free"
        self.next_edge = 0.0
        self.error = 0.0
        self.sign = 0

        # disturbances the bench sets
        self.scale = 1.0
        self.frozen = False
        self.stopped = False

    def period(self, band):
        return self.scale * self.fit.period(band, self.volts)

    def step(self, band, trim, swap, injen, hold, pre, en=1):
        """Divout edges of this cycle, in s from its reference edge, and the flop's pin."""
        if pre:
            self.volts = sum(self.fit.window) / 2
        if not en or self.stopped:
            edges = []
            self.mode = "free"
            self.next_edge = T_REF / 2
        elif self.mode == "waiting":
            edges = self.wait(band, injen, hold)
        elif self.mode == "injected" and injen and not hold:
            edges = [self.inject(band, trim, swap)]
        elif self.mode == "injected" and injen:
            # hold set again: the ring stops in the window of this edge
            edges = []
            self.mode = "waiting"
        else:
            self.mode = "free"
            edges = self.run_free(band, injen, hold)
        self.next_edge -= T_REF
        return edges, self.sign

    # ------------------------------------------------------------------
    # Free-running ring
    # ------------------------------------------------------------------

    def run_free(self, band, injen, hold):
        if injen and not hold:
            raise ValueError("injection turned on without a hold and release")
        edges = []
        self.next_edge = max(self.next_edge, -T_REF / 2)
        while self.next_edge < T_REF / 2:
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

    def wait(self, band, injen, hold):
        if not injen:
            self.mode = "free"
            self.next_edge = self.n * self.period(band)
            return []
        if hold:
            return []
        # released on this edge: the ring's first N periods start from it
        self.mode = "injected"
        self.error = self.n * self.period(band) - T_REF - self.fit.zero + self.fit.kick
        self.next_edge = self.n * self.period(band)
        return [0.0]

    # ------------------------------------------------------------------
    # Injection locked
    # ------------------------------------------------------------------

    def inject(self, band, trim, swap):
        fit = self.fit
        width = T_REF / self.n / 2
        error = max(min(self.error, width), -width)
        up, down = fit.currents(self.volts, trim)
        seen = error - fit.balance(self.volts, trim)
        charge = up * max(seen, 0) - down * max(-seen, 0)
        if not self.frozen:
            self.volts += charge / fit.c_int
        self.sign = self.flop(error, swap)
        self.error = error + fit.realign(error) + self.n * self.period(band) - T_REF
        self.next_edge = error + self.n * self.period(band)
        return error

    def flop(self, error, swap):
        if swap:
            return int(error < self.fit.flip(1))
        return int(error > self.fit.flip(0))
