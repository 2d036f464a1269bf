# ------------------------------------------------------------------
# test_logic.py  cocotb cases closing the logic around the model
# ------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from mdll import cycle, logic, model, sheet

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / os.environ.get("MDLL_FITS", "fits")
PERIOD_FS = 4_000_000
HALF_FS = PERIOD_FS // 2
SIGN_FS = 200_000
NEAR_FS = 5_000
FLIP_EVERY = 5
PULSE_FS = 1_000_000
PS = 1e-12

CONTROL, RATIO, BAND_OVERRIDE, STATUS, COUNT, ACQUIRE_REGISTER, FLAGS, HANDOVER = 0, 1, 2, 5, 9, 10, 11, 12
SEARCH = 2
RELEASE = 4
PULLIN = 5
TRIM_STRAIGHT = 6
TRIM_SWAPPED = 7
TRACK = 8
FAIL = 9
HELD = 10
ACQUIRE = 11
ACQUIRE_LAST = 100
CLEAN_RUN = 32
VOTE_LAST = sheet.read_localparams(ROOT / "rtl" / "mdll_sequencer.sv")["VOTE_LAST"][0]
LOCK_LIMIT = 1500
TRACK_RUN = 768
HELD_RUN = 1000
FAIL_WAIT = 700
DRIFT_LIMIT = 8000
ERROR_LIMIT = 1.5 * PS
STEP_FS = 1_000_000
STOP_CYCLES = 5
LOSS_LIMIT = 20


# ------------------------------------------------------------------
# Expected answers
# ------------------------------------------------------------------

def expected_bands(fit, n, scale):
    """The band nearest the target at mid window, and its neighbour when the two are within a count."""
    middle = sum(fit.window) / 2
    distance = {band: abs(model.T_REF / (n * scale * fit.period(band, middle)) - 1) for band in fit.bands}
    best = min(distance, key=distance.get)
    close = [band for band in (best - 1, best + 1) if band in distance and distance[band] - distance[best] < 2 / 128]
    return [best] + close


def approximation(late):
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if late(code | bit):
            code |= bit
    return code


def expected_codes(fit, volts):
    """Codes of the two passes and their midpoint. Each pass ends where the balance crosses its own
    flip, and the two flips lie either side of the fit's flip by the flop's own offset."""
    straight = approximation(lambda code: fit.balance(volts, code) > fit.flip(0))
    swapped = approximation(lambda code: fit.balance(volts, code) > fit.flip(1))
    return straight, swapped, (straight + swapped + 1) // 2


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        given = os.environ.get("MDLL_FIT")
        self.fit = model.load_fit(Path(given) if given else FITS / f"{case.corner}.json")
        if case.flip is not None:
            self.fit.saff_offset = case.flip
        if case.offset:
            self.fit.flop_offset = case.offset
        if case.balance:
            # the balance at the middle code placed that many codes above the flip
            middle = sum(self.fit.window) / 2
            self.fit.pump_offset += (self.fit.saff_offset - case.balance * self.fit.trim_step
                                     - self.fit.balance(middle, model.MID_CODE))
        self.drifting = False
        self.loop = cycle.Loop(self.fit, case.n)
        # a far start runs the search on the fit's ring and is moved off frequency at the release
        self.search_scale = 1.0 if case.kind in ("far", "cut") else case.scale
        self.loop.scale = self.search_scale
        self.cycle = 0
        self.enabled = 0
        self.errors = {}
        self.refusals = []
        self.unknown = []
        self.checks = []
        self.figures = {}
        self.status = 0
        self.ever_locked = False
        self.releases = 0
        self.searches = 0
        self.release_bands = []
        self.last_state = 0
        self.swapped = None

        # acquisition and window flags, one entry a cycle
        self.acquisitions = []
        self.bursts = []
        self.handovers = []
        self.handover_errors = []
        self.flags = []
        self.masking = case.kind == "cut"
        self.early_passes = []
        self.was_locked = False
        self.last_hold = 1
        self.losses = 0

        # reference clock, with the bench's gap and step taken at the next fall
        self.gap = 0
        self.delay_fs = 0
        self.low_fs = HALF_FS
        self.taken = (0, 0)

    def check(self, name, ok, detail=""):
        self.checks.append({"name": name, "ok": bool(ok), "detail": detail})
        return ok

    def read_port(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown.append(f"{name} {value} at cycle {self.cycle}")
            return 0
        return int(value)

    def controls(self):
        return {name: self.read_port(name) for name in ("band", "trim", "swap", "injen", "hold", "pre", "en", "acq")}

    async def clock(self):
        """refck, whose low half grows by a reference stop or a late step set by the case."""
        refck = self.dut.refck
        refck.value = 0
        await Timer(HALF_FS, "fs")
        while True:
            refck.value = 1
            await Timer(HALF_FS, "fs")
            self.taken = (self.gap, self.delay_fs)
            self.low_fs = HALF_FS + self.gap * PERIOD_FS + self.delay_fs
            self.gap, self.delay_fs = 0, 0
            refck.value = 0
            await Timer(self.low_fs, "fs")

    # ------------------------------------------------------------------
    # Analog side, one call of the model a cycle
    # ------------------------------------------------------------------

    async def drive(self):
        dut = self.dut
        sign = 0
        while True:
            await FallingEdge(dut.refck)
            await ReadOnly()
            controls = self.controls()
            if self.drifting:
                self.fit.pump_offset -= self.case.drift * self.fit.trim_step
            self.loop.n = self.read_port("ndiv")
            self.watch_trim()
            reference = get_sim_time("fs") + self.low_fs
            gap, delay = self.taken
            self.taken = (0, 0)
            await Timer(1, "fs")
            edges = []
            try:
                if gap:
                    edges += self.loop.missing(gap, controls["band"], controls["trim"])
                if delay:
                    self.loop.late_reference(delay * 1e-15)
                cycle_edges, sign = self.loop.step(**controls)
            except ValueError as error:
                self.refusals.append(f"cycle {self.cycle}: {error}")
                cycle_edges = []
            edges += cycle_edges
            flag = self.watch_acquire(controls)
            if self.loop.mode == "injected" and cycle_edges:
                self.errors[self.cycle] = cycle_edges[0]
            # every fifth sign inverted: a vote of 16 still decides, a single sample does not
            if self.case.sign == "noisy" and self.cycle % FLIP_EVERY == 0:
                sign = 1 - sign
            self.flags.append(flag)
            cocotb.start_soon(self.apply(reference, edges, sign, flag))
            self.cycle += 1

    def watch_acquire(self, controls):
        """The flag that the logic gets for this cycle. Records each acquisition's controls, the
        flags of its bursts and each hand-over, the release with acq low that ends it."""
        flag = self.loop.flag
        acquiring = int(self.dut.sequencer.state_q.value) == ACQUIRE
        release = self.last_hold and not controls["hold"]
        self.last_hold = controls["hold"]
        if acquiring:
            if not self.acquisitions or self.acquisitions[-1]["ended"]:
                self.acquisitions.append({"controls": [], "ended": False, "start": self.cycle})
                self.bursts = []
            self.acquisitions[-1]["controls"].append((controls["hold"], controls["acq"]))
            if self.masking:
                flag = 0
            if release:
                self.bursts.append([])
            elif not controls["hold"] and self.bursts:
                self.bursts[-1].append(flag)
        elif self.acquisitions and not self.acquisitions[-1]["ended"]:
            acquisition = self.acquisitions[-1]
            acquisition["ended"] = True
            self.masking = False
            if release and not controls["acq"]:
                acquisition["handover"] = self.cycle
                self.handovers.append((self.cycle - acquisition["start"], [list(burst) for burst in self.bursts]))
                self.handover_errors.append(self.loop.error)
        return flag

    def watch_trim(self):
        """The swapped code as the sequencer decides it on the coming edge."""
        sequencer = self.dut.sequencer
        if int(sequencer.state_q.value) == TRIM_SWAPPED and int(sequencer.timer.value) == VOTE_LAST \
                and int(sequencer.sar_bit.value) == 1:
            self.swapped = int(sequencer.sar_next.value)

    async def apply(self, reference, edges, sign, flag):
        events = [(reference + SIGN_FS, "oow", flag)]
        for edge in edges:
            rise = reference + round(edge / 1e-15)
            events += [(rise, "divout", 1), (rise + PULSE_FS, "divout", 0)]
        if self.case.sign == "near":
            # right only from 5 ps before the capture edge to 5 ps after it
            events += [(reference + SIGN_FS, "sign", 1 - sign), (reference + HALF_FS - NEAR_FS, "sign", sign),
                       (reference + HALF_FS + NEAR_FS, "sign", 1 - sign)]
        else:
            events.append((reference + SIGN_FS, "sign", sign))
        for when, name, value in sorted(events):
            wait = when - get_sim_time("fs")
            if wait > 0:
                await Timer(wait, "fs")
            getattr(self.dut, name).value = value

    # ------------------------------------------------------------------
    # Register port
    # ------------------------------------------------------------------

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.refck)
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.refck)
        dut.we.value = 0
        dut.addr.value = STATUS

    async def read_flags(self):
        """The flag register and the flags that the logic has sampled before the read's edge."""
        dut = self.dut
        await FallingEdge(dut.refck)
        dut.addr.value = FLAGS
        await RisingEdge(dut.refck)
        await ReadOnly()
        value = int(dut.rdata.value)
        total = sum(self.flags[:-2])
        await FallingEdge(dut.refck)
        dut.addr.value = STATUS
        return value, total

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.refck)
        dut.addr.value = address
        await RisingEdge(dut.refck)
        await ReadOnly()
        value = int(dut.rdata.value)
        await FallingEdge(dut.refck)
        dut.addr.value = STATUS
        return value

    # ------------------------------------------------------------------
    # Running
    # ------------------------------------------------------------------

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.divout.value = 0
        dut.sign.value = 0
        dut.oow.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        cocotb.start_soon(self.clock())
        cocotb.start_soon(self.drive())
        for _ in range(4):
            await RisingEdge(dut.refck)
        dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(dut.refck)
        await self.write(RATIO, self.case.n)
        if self.case.band >= 0:
            await self.write(BAND_OVERRIDE, 0x80 | self.case.band)
        if self.case.period != 3:
            # a period of 2 leaves no pumped cycle and must be ignored
            await self.write(ACQUIRE_REGISTER, 2)
            kept = await self.read(ACQUIRE_REGISTER)
            await self.write(ACQUIRE_REGISTER, self.case.period)
            period = await self.read(ACQUIRE_REGISTER)
            self.check("re-release period written, 2 ignored", (kept, period) == (3, self.case.period),
                       f"register {kept}, then {period}")
        await self.write(CONTROL, 1)
        self.enabled = self.cycle

    async def run(self, cycles, until=None):
        """Up to the given cycles, sampling the status register each cycle; the cycle that met until."""
        dut = self.dut
        for _ in range(cycles):
            await RisingEdge(dut.refck)
            await ReadOnly()
            self.status = self.read_port("rdata")
            state = self.state()
            if state == RELEASE and self.last_state != RELEASE:
                self.releases += 1
                self.release_bands.append(int(self.dut.sequencer.band_q.value))
                if self.case.kind == "far" and self.case.ring_band >= 0:
                    middle = sum(self.fit.window) / 2
                    band = self.release_bands[-1]
                    self.loop.scale = self.fit.period(self.case.ring_band, middle) / self.fit.period(band, middle)
                elif self.case.kind == "far":
                    self.loop.scale = self.case.scale
            self.searches += state == SEARCH and self.last_state != SEARCH
            # the logic has seen the flags up to the last cycle's
            seen = self.flags[-CLEAN_RUN - 1:-1]
            if state == TRIM_STRAIGHT and self.last_state == PULLIN and (len(seen) < CLEAN_RUN or any(seen)):
                self.early_passes.append(f"pull-in passed at cycle {self.cycle - self.enabled}")
            if self.status & 1 and not self.was_locked and (len(seen) < CLEAN_RUN or any(seen)):
                self.early_passes.append(f"lock at cycle {self.cycle - self.enabled}")
            self.losses += state == ACQUIRE and self.last_state == TRACK
            self.was_locked = bool(self.status & 1)
            self.last_state = state
            self.ever_locked |= bool(self.status & 1)
            if until and until(self):
                return self.cycle
        return None

    def locked(self):
        return self.status & 1

    def lost(self):
        return self.status & 2

    def failed(self):
        return self.status & 4

    def state(self):
        return int(self.dut.sequencer.state_q.value)

    # ------------------------------------------------------------------
    # Cases
    # ------------------------------------------------------------------

    async def lock(self):
        at = await self.run(LOCK_LIMIT + 50, until=Bench.locked)
        if at is not None:
            self.figures["lock_cycles"] = at - self.enabled
        if not self.check("locks within 6 us", at is not None and at - self.enabled <= LOCK_LIMIT,
                          f"lock at cycle {at and at - self.enabled}, state {self.state()}"):
            # run on to see whether the sequence ends in its failure
            await self.run(FAIL_WAIT, until=Bench.failed)
            self.figures.update(state=self.state(), failed=bool(self.failed()), held_trim=int(self.dut.trim.value))
            return False
        dut = self.dut
        band, trim = int(dut.band.value), int(dut.trim.value)
        straight = int(dut.sequencer.code_straight.value)
        if self.case.kind in ("lock", "far"):
            self.check("hands over on the first attempt", self.releases == 1 and len(self.handovers) == 1,
                       f"{self.releases} releases, hand-overs after {[cycles for cycles, _ in self.handovers]} cycles")
        register = await self.read(HANDOVER)
        self.check("hand-over register", self.handovers and register == self.handovers[-1][0],
                   f"register {register}, bench {[cycles for cycles, _ in self.handovers]}")
        counted, total = await self.read_flags()
        again, later = await self.read_flags()
        self.check("flag count since the last read", counted == min(total, 255) and again == later - total,
                   f"reads {counted} and {again}, bench {min(total, 255)} and {later - total}")
        self.figures["flags_before_lock"] = counted
        self.figures.update(band=band, trim=trim, straight=straight, swapped=self.swapped)
        self.check("ratio on the divider", int(dut.ndiv.value) == self.loop.n, f"ndiv {int(dut.ndiv.value)}")
        bands = expected_bands(self.fit, self.loop.n, self.search_scale)
        self.check("band nearest the target", band in bands, f"band {band}, expected {bands}")
        want_straight, want_swapped, want_middle = expected_codes(self.fit, self.loop.volts)
        self.check("trim midpoint", trim == want_middle, f"trim {trim}, expected {want_middle}")
        self.check("straight trim", straight == want_straight, f"straight {straight}, expected {want_straight}")
        self.check("swapped trim", self.swapped == want_swapped, f"swapped {self.swapped}, expected {want_swapped}")
        miss = (self.fit.balance(self.loop.volts, trim) - self.fit.saff_offset) / abs(self.fit.trim_step)
        self.check("balance within a code of the flip", abs(miss) <= 1, f"{miss:+.2f} codes")
        return True

    async def hold_lock(self):
        start = self.cycle
        trims = []
        for _ in range(TRACK_RUN):
            await self.run(1)
            trims.append(int(self.dut.trim.value))
            if not self.locked():
                break
        self.check("stays locked while tracking", self.locked() and not self.lost() and not self.failed(),
                   f"status {self.status:#04x} at cycle {self.cycle - self.enabled}")
        self.check("tracking within two codes", max(trims) - min(trims) <= 2, f"trim {min(trims)} to {max(trims)}")
        self.figures["trim_tracked"] = trims[-1]
        # the loop settles on the flop's flip, not on e = 0
        late = [error - self.fit.saff_offset for index, error in self.errors.items() if index > self.cycle - 128]
        worst = max(map(abs, late)) if late else math.inf
        self.figures["error_ps"] = round(worst / PS, 2)
        self.check("replaced edge within 1.5 ps of the flip", worst <= ERROR_LIMIT,
                   f"worst {worst / PS:.2f} ps over {len(late)} cycles from {start - self.enabled}")

    async def case_lock(self):
        if await self.lock():
            await self.hold_lock()

    async def case_far(self):
        await self.case_lock()

    def check_acquisitions(self):
        """acq high and hold on every third cycle through each acquisition, the hand-over at the
        first release after two clean bursts, pull-in and lock only after 32 flag-free cycles."""
        self.check("pull-in and lock after 32 flag-free cycles", not self.early_passes,
                   "; ".join(self.early_passes[:3]))
        if not self.acquisitions:
            return
        wrong = []
        for index, acquisition in enumerate(self.acquisitions):
            holds = [hold for hold, _ in acquisition["controls"]]
            if not all(acq for _, acq in acquisition["controls"]):
                wrong.append(f"acquisition {index}: acq low")
            first = holds.index(1) if 1 in holds else len(holds)
            late = [k for k in range(first, len(holds)) if holds[k] != ((k - first) % self.case.period == 0)]
            if first >= self.case.period or late:
                wrong.append(f"acquisition {index}: holds at {[k for k, hold in enumerate(holds) if hold][:6]}")
            if "handover" not in acquisition and acquisition["ended"] and len(holds) != ACQUIRE_LAST:
                wrong.append(f"acquisition {index}: ended after {len(holds)} cycles without a hand-over")
        self.check("acquisition schedule", not wrong, "; ".join(wrong[:3]))
        self.check("an acquisition after every release and loss",
                   len(self.acquisitions) == self.releases + self.losses,
                   f"{len(self.acquisitions)} acquisitions, {self.releases} releases, {self.losses} losses")

        early = []
        for cycles, bursts in self.handovers:
            clean = [bool(burst) and not any(burst) for burst in bursts]
            pairs = [k for k in range(1, len(clean)) if clean[k - 1] and clean[k]]
            if not pairs or pairs[0] != len(bursts) - 1:
                early.append(f"hand-over after {cycles} cycles, burst flags {bursts[-3:]}")
        self.check("hand-over after two clean bursts", not early, "; ".join(early[:2]))
        self.figures["handover_cycles"] = [cycles for cycles, _ in self.handovers]
        self.figures["handover_error_ps"] = [round(error / PS, 1) for error in self.handover_errors]

    async def case_count(self):
        dut = self.dut
        middle = sum(self.fit.window) / 2
        self.loop.scale = model.T_REF / (self.case.ratio * self.case.n * self.fit.period(self.case.band, middle))
        counts = []
        while len(counts) < 6 and self.cycle - self.enabled < 1000:
            await self.run(1)
            if int(dut.counter.done.value):
                long = int(dut.counter.open_last.value) == 127
                counts.append((128 if long else 32, int(dut.counter.count.value)))
        self.check("six windows", len(counts) == 6, f"{len(counts)} windows")
        for length, value in counts:
            target = length * self.case.ratio
            self.check(f"count over {length}", math.floor(target) <= value <= math.ceil(target),
                       f"{value} against {target:.1f}")
        register = await self.read(COUNT)
        self.check("count register", counts and register == counts[-1][1], f"register {register}")
        self.figures["counts"] = [value for _, value in counts]

    async def case_fail(self):
        at = await self.run(4000, until=Bench.failed)
        self.check("failure flagged", at is not None, f"state {self.state()}")
        if at is not None:
            self.figures["fail_cycles"] = at - self.enabled
            end = 0 if self.case.n * self.fit.period(0, self.fit.window[1]) > model.T_REF else 15
            retry = 1 if end == 0 else 14
            band = int(self.dut.band.value)
            self.check("failed after a retry with the other band", self.releases == 2 and band == retry,
                       f"{self.releases} releases, band {band}, end band {end}")
            await self.run(100)
            self.check("failure held, injection off", self.failed() and not int(self.dut.injen.value)
                       and self.state() == FAIL, f"status {self.status:#04x}, state {self.state()}")
        self.check("never locked", not self.ever_locked)

    async def case_loss(self):
        if not await self.lock():
            return
        await self.run(200)
        start = self.cycle
        if self.case.disturb == "held":
            # tracking steps once every two windows, so walking the code from mid-range to an
            # end takes up to 16 steps of 128 cycles
            self.loop.frozen = True
            self.loop.scale *= 1.01
            limit = 2400
        else:
            self.loop.stopped = True
            limit = 100
        at = await self.run(limit, until=Bench.lost)
        if not self.check("loss of lock flagged", at is not None and not self.locked(),
                          f"status {self.status:#04x}, state {self.state()}"):
            return
        self.figures["loss_cycles"] = at - start
        if self.case.disturb == "held":
            self.loop.frozen = False
            self.ever_locked = False
            again = await self.run(LOCK_LIMIT + 50, until=Bench.locked)
            self.check("locks again once VCTRL is free", again is not None, f"state {self.state()}")
            await self.write(STATUS, 0x02)
            status = await self.read(STATUS)
            self.check("loss flag clears on write", status & 0x03 == 0x01, f"status {status:#04x}")
        else:
            self.ever_locked = False
            at = await self.run(3000, until=Bench.failed)
            self.check("dead ring ends in failure", at is not None, f"state {self.state()}")
            self.check("never locked again", not self.ever_locked)

    async def held(self, searches):
        """The failure with code and clock held: no new search, injection on, one divout edge a
        cycle, band and code unchanged."""
        band, trim = int(self.dut.band.value), int(self.dut.trim.value)
        self.figures.update(held_band=band, held_trim=trim)
        self.check("code held at its range end", not 2 <= trim <= 29, f"trim {trim}")
        first = self.cycle
        moved = []
        for _ in range(HELD_RUN):
            await self.run(1)
            now = (self.state(), int(self.dut.band.value), int(self.dut.trim.value), int(self.dut.injen.value),
                   int(self.dut.hold.value))
            if now != (HELD, band, trim, 1, 0) or not self.failed() or self.locked():
                moved.append(f"cycle {self.cycle - self.enabled}: state {now[0]}, band {now[1]}, trim {now[2]}, "
                             f"injen {now[3]}, hold {now[4]}, status {self.status:#04x}")
        self.check("failure holds code and clock", not moved, "; ".join(moved[:2]))
        edges = sum(first < index <= self.cycle for index in self.errors)
        self.check("clock runs while held", edges >= HELD_RUN - 2, f"{edges} divout edges in {HELD_RUN} cycles")
        self.check("no new search", self.searches == searches, f"{self.searches - searches} further searches")

    async def case_rail(self):
        at = await self.run(4000, until=Bench.failed)
        if not self.check("failure flagged", at is not None, f"state {self.state()}"):
            return
        self.figures["fail_cycles"] = at - self.enabled
        band = int(self.dut.band.value)
        self.check("failed after one retry with the other band",
                   self.releases == 2 and self.release_bands[0] != band == self.release_bands[1],
                   f"{self.releases} releases, bands {self.release_bands}")
        self.check("one search", self.searches == 1, f"{self.searches} searches")
        self.check("never locked", not self.ever_locked)
        await self.held(self.searches)

    async def case_drift(self):
        if not await self.lock():
            return
        await self.run(200)
        searches, releases = self.searches, self.releases
        start = self.cycle
        self.drifting = True
        at = await self.run(DRIFT_LIMIT, until=Bench.failed)
        if not self.check("failure flagged", at is not None, f"state {self.state()}, trim {int(self.dut.trim.value)}"):
            return
        self.figures["fail_cycles"] = at - start
        self.check("loss of lock flagged at the range end", self.lost(), f"status {self.status:#04x}")
        self.check("one retry", self.releases == releases + 1, f"{self.releases - releases} releases")
        await self.held(searches)

    async def case_cut(self):
        """The first acquisition gets no flag, so it hands over after two bursts wherever the
        error is. Pull-in must wait for 32 flag-free cycles, and lock comes only from there."""
        at = await self.run(LOCK_LIMIT + 800, until=Bench.locked)
        first = self.handovers[0][0] if self.handovers else None
        self.check("hand-over cut short", first == 2 * self.case.period, f"first hand-over after {first} cycles")
        error = self.handover_errors[0] if self.handover_errors else 0.0
        lead, lag = self.fit.window_margins(self.loop.n, self.loop.period(int(self.dut.band.value)))
        self.check("cut outside the window", not -lag <= error < lead, f"error {error / PS:.1f} ps at the hand-over")
        self.figures["lock_cycles"] = at and at - self.enabled
        self.figures["releases"] = self.releases
        if at is not None:
            await self.hold_lock()

    async def case_upset(self):
        """A 1 ns late reference step or a 5-cycle reference stop while tracking: lock drops within
        a few cycles, the ring is re-acquired on its band with no search, and lock returns."""
        if not await self.lock():
            return
        await self.run(200)
        band, searches, releases = int(self.dut.band.value), self.searches, self.releases
        if self.case.disturb == "step":
            self.delay_fs = STEP_FS
        else:
            self.gap = STOP_CYCLES
        start = self.cycle
        at = await self.run(LOSS_LIMIT, until=lambda bench: not bench.locked())
        self.figures["loss_cycles"] = at and at - start
        if not self.check("lock dropped", at is not None, f"status {self.status:#04x}, state {self.state()}"):
            return
        await self.run(2)
        self.check("back to acquisition", self.state() in (ACQUIRE, PULLIN) and self.lost(),
                   f"state {self.state()}, status {self.status:#04x}")
        again = await self.run(LOCK_LIMIT, until=Bench.locked)
        self.figures["relock_cycles"] = again and again - start
        self.check("locks again", again is not None, f"state {self.state()}")
        await self.write(STATUS, 0x02)
        self.check("same band, no search, no preset", int(self.dut.band.value) == band and self.searches == searches
                   and self.releases == releases, f"band {int(self.dut.band.value)} against {band}, "
                   f"{self.searches - searches} searches, {self.releases - releases} releases")
        if again is not None:
            await self.hold_lock()

    async def case_ratio(self):
        if not await self.lock():
            return
        await self.run(100)
        for refused in (7, 32):
            await self.write(RATIO, refused)
        await self.run(3)
        self.check("ratios outside 8 to 31 ignored", int(self.dut.ndiv.value) == self.case.n and self.locked(),
                   f"ndiv {int(self.dut.ndiv.value)}, status {self.status:#04x}")
        start = self.cycle
        await self.write(RATIO, 20)
        await self.run(3)
        self.check("new ratio restarts the search", not self.locked() and self.state() == SEARCH,
                   f"status {self.status:#04x}, state {self.state()}")
        self.enabled = start
        if await self.lock():
            await self.hold_lock()
        self.check("no loss of lock flagged", not self.lost(), f"status {self.status:#04x}")


@cocotb.test()
async def logic_case(dut):
    case = logic.find(os.environ["MDLL_CASE"])
    bench = Bench(dut, case)
    bench.check("fit at the case's corner", bench.fit.corner == case.corner, f"fit at {bench.fit.corner}")
    await bench.start()
    await getattr(bench, f"case_{case.kind}")()
    bench.check_acquisitions()
    bench.check("model accepted every cycle", not bench.refusals, "; ".join(bench.refusals[:3]))
    bench.check("outputs known every cycle", not bench.unknown, "; ".join(bench.unknown[:3]))
    passed = all(check["ok"] for check in bench.checks)
    figures = bench.figures
    summary = ", ".join(f"{name} {value}" for name, value in figures.items())
    result = {"case": case.name, "passed": passed, "summary": summary, "checks": bench.checks, "figures": figures}
    Path(os.environ["MDLL_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")
    assert passed, [check for check in bench.checks if not check["ok"]]
