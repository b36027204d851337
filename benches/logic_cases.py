import json
import math
import os
import pathlib
import random
import sys

import cocotb
from cocotb.triggers import Timer

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

PERIOD_PS = 4000
CYCLE_S = 4e-9
LOCK_LIMIT_CYCLES = 1000
REPORT_LIMIT_CYCLES = 3 * LOCK_LIMIT_CYCLES
FAIL_LIMIT_CYCLES = 3000
DEAD_ZONE_MIN = 3
DEAD_ZONE_RESET = 7

CONTROL, DIVIDE, TRIM, DEAD_ZONE, STATUS, BAND, FINE = range(7)
IDLE, BIAS, SEARCH, ACQUIRE, INJECT, FALLBACK, FAIL = range(7)

ENABLE = 0x01
PLL_ONLY = 0x02
RESTART = 0x04
KEEP_BAND = 0x08
WARM = 0x10


CASES = []
GIVEN_CASES = []


def bench_case(function):
    CASES.append(function.__name__)
    return cocotb.test()(function)


def given_case(function):
    GIVEN_CASES.append(function.__name__)
    return cocotb.test()(function)


def corner_data(corner):
    folder = os.environ.get("LYNLOCK_CORNERS", str(ROOT / "tests" / "cases" / "corners"))
    with open(pathlib.Path(folder) / f"{corner}.json") as handle:
        return json.load(handle)


def scaled(data, factor):
    copy = dict(data)
    copy["band_hz"] = [[f * factor for f in row] for row in data["band_hz"]]
    return copy


def range_edges(data):
    low = min(min(row) for row in data["band_hz"])
    high = max(max(row) for row in data["band_hz"])
    return low, high


def record(name, **values):
    path = os.environ.get("LYNLOCK_RECORD")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, **values}) + "\n")


def plant_parameters(data):
    """The model's parameters for the plant, which must carry the PFD's own window for the pump's modes."""
    from lynlock.model import CornerParameters

    params = CornerParameters.from_dict(data)
    if params.pfd_delta_s is None:
        raise ValueError(f"the {params.corner} parameters lack the PFD's own window (pfd_delta_s)")
    return params


class Harness:
    def __init__(self, dut, data, n, divider_drops=True, noise=None, seed=1):
        self.dut = dut
        self.data = data
        # imported here so that the helpers load without the model, while every case fails without it
        from lynlock.model import Plant

        self.plant = Plant(plant_parameters(data), n, seed=seed, divider_drops=divider_drops, noise=noise)
        self.cycle = 0
        self.writes = []
        self.detector = None
        self.states = []
        self.pending = None
        self.next_result = None
        self.generator = random.Random(7)
        self.reads = {}
        self.errors = []

    def read(self, name):
        return int(getattr(self.dut, name).value)

    def new_plant(self, data, n, start):
        from lynlock.model import Plant

        self.plant = Plant(plant_parameters(data), n, seed=1, divider_drops=False, start=start)
        self.next_result = None

    async def reset(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.rstb.value = 0
        dut.fb.value = 0
        dut.early.value = 0
        dut.late.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        self.read_address = STATUS
        self.status_value = 0
        await Timer(3 * PERIOD_PS, unit="ps")
        dut.rstb.value = 1
        await Timer(PERIOD_PS, unit="ps")
        await self.run(4)

    def write(self, address, data):
        self.writes.append((address, data, True))

    def peek(self, address):
        self.writes.append((address, 0, False))

    def plant_step(self):
        dut = self.dut
        nsel = self.read("nsel")
        if self.plant.N != 14 + nsel:
            self.plant.N = 14 + nsel
        return self.plant.step(self.read("band"), self.read("fine"), not self.read("park"),
                               bool(self.read("preset")), bool(self.read("inj_en")),
                               divider_reset=not self.read("div_rstb"))

    async def run(self, count, until=None):
        dut = self.dut
        for _ in range(count):
            result = self.next_result
            events = []
            if result is not None:
                for time in result.fb_edges:
                    rise = int(round(time * 1e12))
                    rise = min(max(rise, 1), PERIOD_PS - 3)
                    events.append((rise, 1))
                    events.append((min(rise + 100, PERIOD_PS - 2), 2))
            events.append((0, 0))
            events.append((PERIOD_PS // 2, 3))
            events.sort()
            now = 0
            for time, action in events:
                if time > now:
                    await Timer(time - now, unit="ps")
                    now = time
                if action == 0:
                    dut.ref_clk.value = 1
                elif action == 1:
                    dut.fb.value = 1
                elif action == 2:
                    dut.fb.value = 0
                else:
                    dut.ref_clk.value = 0
                    self.falling_edge(result)
            await Timer(PERIOD_PS - now, unit="ps")
            self.cycle += 1
            if until is not None and until(self):
                return True
        return False

    def falling_edge(self, result):
        dut = self.dut

        # detector decision of this cycle, sampled by the logic at the next edge
        if self.detector == "inside":
            early = late = False
        elif self.detector == "random":
            early = late = self.generator.random() < 0.5
        elif self.detector == "early":
            early, late = True, False
        elif result is not None:
            early, late = result.early, result.late
        else:
            early = late = False
        dut.early.value = int(early)
        dut.late.value = int(late)

        value = self.read("reg_rdata")
        if self.read_address == STATUS:
            self.status_value = value
        else:
            self.reads[self.read_address] = value
        self.states.append(self.status_value & 0x7)
        self.errors.append((self.status_value & 0xf, result.phase_error_s if result is not None else math.nan,
                            int(early) - int(late)))

        if self.writes:
            address, data, writing = self.writes.pop(0)
            dut.reg_write.value = int(writing)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            self.read_address = address
        else:
            dut.reg_write.value = 0
            dut.reg_addr.value = STATUS
            self.read_address = STATUS

        self.next_result = self.plant_step()

    @property
    def state_now(self):
        return self.status_value & 0x7

    @property
    def refused(self):
        return bool(self.status_value & 0x20)

    def tracking(self):
        return self.state_now == INJECT and bool(self.status_value & 0x08)

    def failed(self):
        return bool(self.status_value & 0x10)

    async def start(self, n, control=ENABLE):
        self.write(DIVIDE, n - 14)
        self.write(CONTROL, control)
        await self.run(2)
        start = self.cycle
        return start

    async def lock_time_us(self, start, limit=LOCK_LIMIT_CYCLES):
        locked = await self.run(limit, until=lambda h: h.tracking() or h.failed())
        if not locked or not self.tracking():
            return None
        return (self.cycle - start) * CYCLE_S * 1e6


async def cold_start(dut, corner, n, name):
    harness = Harness(dut, corner_data(corner), n)
    await harness.reset()
    start = await harness.start(n)
    lock_us = await harness.lock_time_us(start, REPORT_LIMIT_CYCLES)
    band = harness.read("band")
    model_band = harness.plant.params.channel_band(n)
    record(name, corner=corner, n=n, lock_time_us=lock_us, band=band, model_band=model_band)
    assert lock_us is not None, f"{name}: no lock in {REPORT_LIMIT_CYCLES} cycles, state {harness.state_now}"
    assert lock_us <= 4.0, f"{name}: lock after {lock_us:.2f} us"
    assert band == model_band, f"{name}: band {band}, the model's {model_band}"
    return harness


def cold_start_case(corner, n):
    async def case(dut):
        await cold_start(dut, corner, n, f"cold_start_{corner}_n{n}")
    case.__name__ = f"cold_start_{corner}_n{n}"
    case.__qualname__ = case.__name__
    return case


BAND_CORNERS = ("tt", "ss_hot", "ff_cold")

for _corner in BAND_CORNERS:
    for _n in range(14, 19):
        globals()[f"cold_start_{_corner}_n{_n}"] = bench_case(cold_start_case(_corner, _n))


def given_cold_start_case(n):
    async def case(dut):
        with open(os.environ["LYNLOCK_PARAMS"]) as handle:
            data = json.load(handle)
        name = f"cold_start_given_n{n}"
        harness = Harness(dut, data, n)
        await harness.reset()
        start = await harness.start(n)
        lock_us = await harness.lock_time_us(start, REPORT_LIMIT_CYCLES)
        record(name, n=n, lock_time_us=lock_us, band=harness.read("band"))
        assert lock_us is not None, f"{name}: no lock in {REPORT_LIMIT_CYCLES} cycles, state {harness.state_now}"
        assert lock_us <= 4.0, f"{name}: lock after {lock_us:.2f} us"

    case.__name__ = f"cold_start_given_n{n}"
    case.__qualname__ = case.__name__
    return case


for _n in range(14, 19):
    globals()[f"cold_start_given_n{_n}"] = given_case(given_cold_start_case(_n))


def channel_case(n, margin, inside):
    where = "inside" if inside else "outside"
    name = f"channel_n{n}_{where}_{margin * 100:.1f}pct".replace(".", "p")

    async def case(dut):
        data = corner_data("tt")
        low, high = range_edges(data)
        channel = n * data["f_ref_hz"]
        if n == 14:
            edge = channel * (1 - margin) if inside else channel * (1 + margin)
            factor = edge / low
        else:
            edge = channel * (1 + margin) if inside else channel * (1 - margin)
            factor = edge / high
        harness = Harness(dut, scaled(data, factor), n)
        await harness.reset()
        start = await harness.start(n)
        if inside:
            lock_us = await harness.lock_time_us(start)
            record(name, lock_time_us=lock_us)
            assert lock_us is not None and lock_us <= 4.0, f"{name}: lock {lock_us}"
        else:
            await harness.run(FAIL_LIMIT_CYCLES, until=lambda h: h.failed())
            record(name, cal_fail=harness.failed())
            assert harness.failed(), f"{name}: no cal_fail, state {harness.state_now}"

    case.__name__ = name
    case.__qualname__ = name
    return case


for _n in (14, 18):
    for _margin in (0.005, 0.015):
        for _inside in (True, False):
            _case = channel_case(_n, _margin, _inside)
            globals()[_case.__name__] = bench_case(_case)


def no_band_case(factor, n, name):
    async def case(dut):
        harness = Harness(dut, scaled(corner_data("tt"), factor), n)
        await harness.reset()
        await harness.start(n)
        await harness.run(FAIL_LIMIT_CYCLES, until=lambda h: h.failed())
        record(name, cal_fail=harness.failed())
        assert harness.failed(), f"{name}: no cal_fail, state {harness.state_now}"

    case.__name__ = name
    case.__qualname__ = name
    return case


no_band_too_fast = bench_case(no_band_case(2.5, 14, "no_band_too_fast"))
no_band_too_slow = bench_case(no_band_case(0.4, 18, "no_band_too_slow"))


def divider_drop_case(n):
    name = f"divider_drops_ff_cold_n{n}"

    async def case(dut):
        data = corner_data("ff_cold")
        reference = Harness(dut, data, n, divider_drops=False)
        await reference.reset()
        start = await reference.start(n)
        reference_lock = await reference.lock_time_us(start)
        reference_band = reference.read("band")

        harness = Harness(dut, data, n, divider_drops=True)
        await harness.reset()
        start = await harness.start(n)
        lock_us = await harness.lock_time_us(start)
        band = harness.read("band")
        record(name, lock_time_us=lock_us, band=band, band_without_drops=reference_band)
        assert reference_lock is not None, f"{name}: no lock without drops"
        assert lock_us is not None and band == reference_band, f"{name}: band {band}, {reference_band} without drops"

    case.__name__ = name
    case.__qualname__ = name
    return case


divider_drops_ff_cold_n14 = bench_case(divider_drop_case(14))
divider_drops_ff_cold_n18 = bench_case(divider_drop_case(18))


def inside_hold_case(pattern):
    name = f"inside_hold_{pattern}"

    async def case(dut):
        harness = await cold_start(dut, "tt", 16, name)
        harness.detector = "inside" if pattern == "constant" else "random"
        await harness.run(4)
        fine = harness.read("fine")
        codes = set()
        for _ in range(500):
            await harness.run(1)
            codes.add(harness.read("fine"))
        record(name, codes=sorted(codes))
        assert codes == {fine}, f"{name}: fine moved over {sorted(codes)}"

    case.__name__ = name
    case.__qualname__ = name
    return case


inside_hold_constant = bench_case(inside_hold_case("constant"))
inside_hold_random = bench_case(inside_hold_case("random"))


DROOP_SCALE = 10
DROOP_CYCLES = 50000
DROOP_CHANNEL = 14
FINE_LOW_END = 8
FINE_HIGH_END = 119


def droop_case(corner):
    name = f"droop_recentres_{corner}"

    async def case(dut):
        # the droop is raised 10 times and the run shortened 10 times, so 50000 cycles drift vctrl as
        # far as 2 ms at the measured rate. a factor of 100 ramps the ring faster than the integral
        # path follows, and at tt it pushed the ring off the early side of the pull within 200 cycles
        # of each entry, a loss of lock that the measured droop does not cause.
        from lynlock.model import CornerParameters

        data = dict(corner_data(corner))
        params = CornerParameters.from_dict(data)
        n = DROOP_CHANNEL
        band = params.channel_band(n)
        vctrl = params.vctrl_for(band, n * params.f_ref_hz)
        drift = abs(params.droop_v_per_s * params.kvco(band, vctrl)) / (n * params.f_ref_hz) \
            * DROOP_SCALE * DROOP_CYCLES * CYCLE_S
        usable = (FINE_HIGH_END - 64) * params.fine_step[band]

        data["droop_v_per_s"] = params.droop_v_per_s * DROOP_SCALE
        harness = Harness(dut, data, n)
        await harness.reset()
        start = await harness.start(n)
        assert await harness.lock_time_us(start) is not None, f"{name}: no first lock"

        # every exit from injection with the code it left at, and the earliest phase while locked there
        trace = {"exits": [], "earliest": 0.0, "previous": INJECT}

        def watch(h):
            state = h.state_now
            if trace["previous"] == INJECT and state != INJECT:
                trace["exits"].append((h.cycle - start, state, h.read("fine")))
            if h.tracking() and h.next_result is not None:
                trace["earliest"] = min(trace["earliest"], h.next_result.phase_error_s)
            trace["previous"] = state
            return False

        first = len(harness.states)
        await harness.run(DROOP_CYCLES, until=watch)
        await harness.run(FAIL_LIMIT_CYCLES, until=lambda h: watch(h) or h.tracking())
        later = harness.states[first:]
        searches = sum(1 for s in later if s in (BIAS, SEARCH))
        fallbacks = [leave for leave in trace["exits"] if leave[1] == FALLBACK]
        losses = [leave for leave in trace["exits"] if FINE_LOW_END < leave[2] < FINE_HIGH_END]
        record(name, exits=trace["exits"], losses=len(losses), search_cycles=searches,
               tracking=harness.tracking(), earliest_phase_ps=round(trace["earliest"] * 1e12, 2),
               drift_pct=round(drift * 100, 3), usable_pct=round(usable * 100, 3))

        # an exit with the code short of its ends is a loss of lock
        assert not losses, f"{name}: lock lost in injection {len(losses)} times, first at (cycle, state, fine) " \
            f"{losses[0] if losses else None}"
        if drift > usable:
            assert fallbacks, f"{name}: no fallback"
        assert searches == 0, f"{name}: band search restarted"
        assert harness.tracking(), f"{name}: not back in injection"

    case.__name__ = name
    case.__qualname__ = name
    return case


for _corner in ("tt", "ss_hot", "ff_cold"):
    globals()[f"droop_recentres_{_corner}"] = bench_case(droop_case(_corner))


@bench_case
async def drift_exhausts_vctrl(dut):
    data = corner_data("tt")
    harness = Harness(dut, data, 16)
    await harness.reset()
    start = await harness.start(16)
    assert await harness.lock_time_us(start) is not None, "drift_exhausts_vctrl: no first lock"
    first = len(harness.states)

    # the ring slows by 35% over 100 us, past what the window reaches in its band but slow
    # enough for the PLL to follow within the detector window
    for step in range(250):
        harness.plant.params = type(harness.plant.params).from_dict(scaled(data, 1 - 0.35 * (step + 1) / 250))
        await harness.run(100)
    await harness.run(FAIL_LIMIT_CYCLES, until=lambda h: h.tracking())
    later = harness.states[first:]
    search_after_fallback = FALLBACK in later and SEARCH in later[later.index(FALLBACK):]
    changes = [(i, s) for i, s in enumerate(later) if i == 0 or later[i - 1] != s]
    record("drift_exhausts_vctrl", search_after_fallback=search_after_fallback, tracking=harness.tracking(),
           band=harness.read("band"), states=changes[:40])
    assert search_after_fallback, "drift_exhausts_vctrl: no band search after fallback"
    assert harness.tracking(), "drift_exhausts_vctrl: no relock after the new search"


def divide_write_case(first, second, where):
    name = f"divide_{first}_to_{second}_in_{where}"

    async def case(dut):
        harness = await cold_start(dut, "tt", first, name)
        if where == "fallback":
            harness.detector = "early"
            await harness.run(2000, until=lambda h: h.state_now == FALLBACK)
            harness.detector = None
            assert harness.state_now == FALLBACK, f"{name}: no fallback"
        harness.write(DIVIDE, second - 14)
        start = harness.cycle
        await harness.run(8, until=lambda h: h.state_now != INJECT and h.state_now != FALLBACK)
        lock_us = await harness.lock_time_us(start)
        record(name, lock_time_us=lock_us, cal_fail=harness.failed())
        assert harness.read("nsel") == second - 14, f"{name}: nsel {harness.read('nsel')}"
        assert harness.failed() or (lock_us is not None and lock_us <= 4.0), f"{name}: lock {lock_us}"

    case.__name__ = name
    case.__qualname__ = name
    return case


for _first, _second in ((14, 18), (18, 14), (16, 17)):
    for _where in ("injection", "fallback"):
        _case = divide_write_case(_first, _second, _where)
        globals()[_case.__name__] = bench_case(_case)


def linear_pull(data, beta):
    copy = dict(data)
    span = [-40e-12, -20e-12, -10e-12, -5e-12, 5e-12, 10e-12, 20e-12, 40e-12]
    copy["pull_phase_s"] = span
    copy["pull_shift_s"] = [-beta * phase for phase in span]
    copy["droop_v_per_s"] = 0.0
    return copy


SWEEP_CYCLES = 1000
SWEEP_TAIL = 400


def dead_zone_sweep_case(beta):
    name = f"dead_zone_sweep_beta_{beta:.1f}".replace(".", "p")

    async def case(dut):
        # the preset is placed at the channel's vctrl so that a warm entry starts on frequency,
        # four fine steps slow, and any code movement left at the end is a limit cycle
        from lynlock.model import CornerParameters

        n = 16
        data = linear_pull(corner_data("tt"), beta)
        params = CornerParameters.from_dict(data)
        band = params.channel_band(n)
        data["vctrl_preset_v"] = params.vctrl_for(band, n * params.f_ref_hz)

        wrong = []
        for value in range(16):
            harness = Harness(dut, data, n, divider_drops=False)
            await harness.reset()
            harness.write(DEAD_ZONE, value)
            harness.peek(DEAD_ZONE)
            await harness.run(6)
            refused = harness.refused
            expected = DEAD_ZONE_RESET if value < DEAD_ZONE_MIN else value
            if refused != (value < DEAD_ZONE_MIN) or harness.reads.get(DEAD_ZONE) != expected:
                wrong.append((value, "register"))
                continue
            harness.write(DIVIDE, n - 14)
            harness.write(BAND, band)
            harness.write(FINE, 68)
            await harness.run(4)

            # the ring is put back on the null three cycles before the entry. a ring that meets the
            # injection more than a quarter period off is pulled onto its other crossing, half a period
            # from the divider's edge, and the entry then falls back before the dead zone is seen.
            harness.new_plant(data, n, {"vctrl_v": data["vctrl_preset_v"], "phase_error_s": 0.0})
            harness.write(CONTROL, ENABLE | KEEP_BAND | WARM)
            codes = []
            states = set()
            for cycle in range(SWEEP_CYCLES):
                await harness.run(1)
                states.add(harness.state_now)
                if cycle >= SWEEP_CYCLES - SWEEP_TAIL:
                    codes.append(harness.read("fine"))
            if len(set(codes)) > 1 or states - {IDLE} != {INJECT} or not harness.tracking():
                changes = [(i, x) for i, x in enumerate(harness.states) if i == 0 or harness.states[i - 1] != x]
                wrong.append((value, sorted(set(codes)), sorted(states), changes[:12]))
        record(name, wrong=wrong)
        assert not wrong, f"{name}: wrong at {wrong}"

    case.__name__ = name
    case.__qualname__ = name
    return case


dead_zone_sweep_beta_0p2 = bench_case(dead_zone_sweep_case(0.2))
dead_zone_sweep_beta_0p5 = bench_case(dead_zone_sweep_case(0.5))


# a warm entry into each mode from a ring on frequency at the null; lock must come at the first judgement.
# counted from the control write: the entry edge, the divider's first edge, three edges until the count shows
# it, the run of 64 decisions, the lock register and the bench's read
FIRST_JUDGEMENT_CYCLES = 1 + 1 + 3 + 64 + 1 + 1
FIRST_JUDGEMENT_SLACK = 2


def warm_entry_case(control, mode):
    name = f"warm_entry_first_judgement_{mode}"

    async def case(dut):
        from lynlock.model import CornerParameters

        n = 16
        data = corner_data("tt")
        params = CornerParameters.from_dict(data)
        band = params.channel_band(n)
        data["vctrl_preset_v"] = params.vctrl_for(band, n * params.f_ref_hz)
        harness = Harness(dut, data, n, divider_drops=False)
        await harness.reset()
        harness.write(DIVIDE, n - 14)
        harness.write(BAND, band)
        await harness.run(4)
        harness.new_plant(data, n, {"vctrl_v": data["vctrl_preset_v"], "phase_error_s": params.t_off_s})
        harness.write(CONTROL, control)
        await harness.run(1)
        entered = len(harness.states)
        locked = await harness.run(FIRST_JUDGEMENT_CYCLES + FIRST_JUDGEMENT_SLACK, until=lambda h: h.read("lock"))
        cycles = len(harness.states) - entered
        record(name, lock_cycles=cycles if locked else None)
        assert locked, f"{name}: no lock within {FIRST_JUDGEMENT_CYCLES + FIRST_JUDGEMENT_SLACK} cycles of the entry"
        assert cycles >= FIRST_JUDGEMENT_CYCLES - FIRST_JUDGEMENT_SLACK, \
            f"{name}: lock after {cycles} cycles, before a whole run of decisions"

    case.__name__ = name
    case.__qualname__ = name
    return case


warm_entry_first_judgement_injection = bench_case(warm_entry_case(ENABLE | KEEP_BAND | WARM, "injection"))
warm_entry_first_judgement_fallback = bench_case(warm_entry_case(ENABLE | PLL_ONLY | KEEP_BAND | WARM, "fallback"))


@bench_case
async def band_fine_writes_while_enabled(dut):
    harness = Harness(dut, corner_data("tt"), 16)
    await harness.reset()
    await harness.start(16)
    await harness.run(10)
    results = []
    for address, value in ((BAND, 2), (FINE, 40)):
        harness.write(CONTROL, ENABLE | RESTART)
        harness.write(address, value)
        await harness.run(4)
        results.append(harness.refused)
    record("band_fine_writes_while_enabled", refused=results)
    assert all(results), f"band_fine_writes_while_enabled: refused {results}"



# noise at the model's estimate and at the specification's limits

SPECIFICATION_JITTER_S = {"injection": 3.5e-12, "pll": 6e-12}
NOISE_LEVELS = ("estimate", "limit")
HOLD_CHECK_CYCLES = 1000
SLIP_CHANNEL = 16
SLIP_SETTLE_CYCLES = 200
# a ring held a cycle off is seen after two synchroniser cycles and LOSS_CYCLES outside, plus the
# state change and the status read. one that sweeps back through the window is seen at the end of
# the first whole run of 64 after the slip, so within two runs.
SLIP_LIMIT_CYCLES = 72
LOSS_LIMIT_CYCLES = 2 * 64 + 4
RELOCK_LIMIT_CYCLES = 1600
LOCKED = 0x08


def noise_scales(data, n, level):
    """The plant's noise: the model's estimate as it stands, or scaled so that the model's jitter of
    channel N is the specification's limit in each mode."""
    if level == "estimate":
        return 1.0
    from lynlock.model import noise_scale

    params = plant_parameters(data)
    return {mode: noise_scale(params, n, mode, jitter) for mode, jitter in SPECIFICATION_JITTER_S.items()}


def error_rms_ps(readings, state):
    """Rms phase error at the detector over the (status, error, decision) readings locked in `state`, or None."""
    errors = [error for status, error, _ in readings if status == state | LOCKED and math.isfinite(error)]
    if len(errors) < 16:
        return None
    mean = sum(errors) / len(errors)
    return round(1e12 * math.sqrt(sum((error - mean) ** 2 for error in errors) / len(errors)), 2)


def largest_error_ps(readings, state):
    """Largest phase error at the detector over the readings locked in `state`, or None."""
    errors = [abs(error) for status, error, _ in readings if status == state | LOCKED and math.isfinite(error)]
    return round(1e12 * max(errors), 1) if errors else None


def run_figures(readings, states, length=64):
    """Fewest inside decisions and largest early-late difference over the runs of `length`
    readings that lie wholly in lock in one of `states`, and the number of such runs."""
    locked = {state | LOCKED for state in states}
    runs, run = [], []
    for status, _, decision in readings:
        if status not in locked:
            run = []
            continue
        run.append(decision)
        if len(run) == length:
            runs.append((run.count(0), abs(sum(run))))
            run = []
    if not runs:
        return None, None, 0
    return min(inside for inside, _ in runs), max(balance for _, balance in runs), len(runs)


def slip_seen(states, limit):
    """Cycles from a slip to the first state other than injection, or None when it stays past `limit`."""
    for cycle, state in enumerate(states[:limit]):
        if state != INJECT:
            return cycle + 1
    return None


async def noisy_lock(dut, corner, n, level, facts):
    """A cold start with the plant's noise at `level`, its lock time and figures in `facts`."""
    data = corner_data(corner)
    facts.update(corner=corner, n=n, level=level)
    harness = Harness(dut, data, n, noise=noise_scales(data, n, level), seed=n)
    await harness.reset()
    start = await harness.start(n)
    facts["lock_time_us"] = await harness.lock_time_us(start, REPORT_LIMIT_CYCLES)
    facts["band"] = harness.read("band")
    facts["acquire_rms_ps"] = error_rms_ps(harness.errors, ACQUIRE)
    facts["pump_runs"] = run_figures(harness.errors, (ACQUIRE,))
    return harness


def noisy_case(name, corner, n, level, after):
    """A case that starts cold with the plant's noise at `level` and must find lock, then runs
    `after(harness, facts)`. Its facts are recorded whether it passes or not."""

    async def case(dut):
        facts = {}
        try:
            harness = await noisy_lock(dut, corner, n, level, facts)
            assert facts["lock_time_us"] is not None, \
                f"{name}: no lock in {REPORT_LIMIT_CYCLES} cycles, state {harness.state_now}"
            await after(harness, facts)
        finally:
            record(name, **facts)

    case.__name__ = name
    case.__qualname__ = name
    return case


def noise_cold_start_case(corner, n, level):
    name = f"noise_{level}_cold_start_{corner}_n{n}"

    async def after(harness, facts):
        assert facts["lock_time_us"] <= 4.0, f"{name}: lock after {facts['lock_time_us']:.2f} us"

    return noisy_case(name, corner, n, level, after)


def noise_hold_case(corner, n, level):
    name = f"noise_{level}_hold_{corner}_n{n}"

    async def after(harness, facts):
        begin = harness.cycle
        lost = await harness.run(HOLD_CHECK_CYCLES, until=lambda h: not h.tracking())
        facts["held_cycles"] = harness.cycle - begin
        facts["inject_rms_ps"] = error_rms_ps(harness.errors, INJECT)
        facts["inject_peak_ps"] = largest_error_ps(harness.errors, INJECT)
        facts["inject_runs"] = run_figures(harness.errors, (INJECT,))
        facts["fine"] = harness.read("fine")
        assert not lost, f"{name}: lock lost after {facts['held_cycles']} cycles of injection, " \
            f"largest error {facts['inject_peak_ps']} ps"

    return noisy_case(name, corner, n, level, after)


for _level in NOISE_LEVELS:
    for _corner in ("tt", "ss_hot", "ff_cold"):
        for _n in range(14, 19):
            for _make in (noise_cold_start_case, noise_hold_case):
                _case = _make(_corner, _n, _level)
                globals()[_case.__name__] = bench_case(_case)


def one_cycle_slip(harness):
    """The ring gains one cycle before the next edge."""
    plant = harness.plant
    f = plant.params.frequency(plant.band, plant.vctrl, harness.read("fine"))
    plant.move_reference(1 / f, f, pumping=False)
    return len(harness.states)


def slip_case(corner, level):
    name = f"slip_flagged_{corner}_{level}"

    async def after(harness, facts):
        # the pulse holds a ring that has gained a cycle, because the next crossing is as good a
        # null, so the divider's edge stays a ring period early until the loss detector acts
        held = not await harness.run(SLIP_SETTLE_CYCLES, until=lambda h: not h.tracking())
        facts["inject_rms_ps"] = error_rms_ps(harness.errors, INJECT)
        assert held, f"{name}: lock lost before the slip"

        first = one_cycle_slip(harness)
        await harness.run(SLIP_LIMIT_CYCLES, until=lambda h: h.state_now != INJECT)
        facts["loss_cycles"] = slip_seen(harness.states[first:], SLIP_LIMIT_CYCLES)
        facts["left_to"] = harness.state_now
        assert facts["loss_cycles"] is not None, f"{name}: no loss of lock within {SLIP_LIMIT_CYCLES} cycles"
        assert facts["left_to"] == FALLBACK, f"{name}: the slip led to state {facts['left_to']}, not fallback"

    return noisy_case(name, corner, SLIP_CHANNEL, level, after)


def relock_case(corner, level):
    name = f"fallback_relock_{corner}_{level}"

    async def after(harness, facts):
        # the slip comes on the first cycle of injection with lock, so every corner enters fallback
        first = one_cycle_slip(harness)
        entered = await harness.run(LOSS_LIMIT_CYCLES, until=lambda h: h.state_now == FALLBACK)
        facts["loss_cycles"] = len(harness.states) - first
        assert entered, f"{name}: no fallback within {LOSS_LIMIT_CYCLES} cycles of the slip"

        begin = harness.cycle
        relocked = await harness.run(RELOCK_LIMIT_CYCLES, until=lambda h: h.tracking())
        facts["relock_cycles"] = harness.cycle - begin if relocked else None
        facts["fallback_rms_ps"] = error_rms_ps(harness.errors, FALLBACK)
        facts["fallback_runs"] = run_figures(harness.errors, (FALLBACK,))
        facts["search_cycles"] = sum(1 for state in harness.states[first:] if state in (BIAS, SEARCH))
        assert relocked, f"{name}: no relock within {RELOCK_LIMIT_CYCLES} cycles of fallback"
        assert facts["search_cycles"] == 0, f"{name}: band search restarted"

    return noisy_case(name, corner, SLIP_CHANNEL, level, after)


for _level in NOISE_LEVELS:
    for _corner in ("tt", "ss_hot", "ff_cold"):
        for _make in (slip_case, relock_case):
            _case = _make(_corner, _level)
            globals()[_case.__name__] = bench_case(_case)
