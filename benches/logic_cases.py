import json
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


class Harness:
    def __init__(self, dut, data, n, divider_drops=True):
        self.dut = dut
        self.data = data
        # imported here so that the helpers load without the model, while every case fails without it
        from lynlock.model import CornerParameters, Plant

        self.plant = Plant(CornerParameters.from_dict(data), n, seed=1, divider_drops=divider_drops)
        self.cycle = 0
        self.writes = []
        self.detector = None
        self.states = []
        self.pending = None
        self.next_result = None
        self.generator = random.Random(7)
        self.reads = {}

    def read(self, name):
        return int(getattr(self.dut, name).value)

    def new_plant(self, data, n, start):
        from lynlock.model import CornerParameters, Plant

        self.plant = Plant(CornerParameters.from_dict(data), n, seed=1, divider_drops=False, start=start)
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
    record(name, corner=corner, n=n, lock_time_us=lock_us, band=harness.read("band"))
    assert lock_us is not None, f"{name}: no lock in {REPORT_LIMIT_CYCLES} cycles, state {harness.state_now}"
    assert lock_us <= 4.0, f"{name}: lock after {lock_us:.2f} us"
    return harness


def cold_start_case(corner, n):
    async def case(dut):
        await cold_start(dut, corner, n, f"cold_start_{corner}_n{n}")
    case.__name__ = f"cold_start_{corner}_n{n}"
    case.__qualname__ = case.__name__
    return case


for _corner in ("tt", "ss_hot", "ff_cold"):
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


DROOP_SCALE = 100
DROOP_CYCLES = 5000


@bench_case
async def droop_recentres(dut):
    # the droop is raised 100 times and the run shortened 100 times, so 5000 cycles drift
    # vctrl as far as 2 ms at the measured rate
    data = dict(corner_data("tt"))
    data["droop_v_per_s"] = data["droop_v_per_s"] * DROOP_SCALE
    harness = Harness(dut, data, 14)
    await harness.reset()
    start = await harness.start(14)
    assert await harness.lock_time_us(start) is not None, "droop_recentres: no first lock"
    first = len(harness.states)
    await harness.run(DROOP_CYCLES)
    await harness.run(FAIL_LIMIT_CYCLES, until=lambda h: h.tracking())
    later = harness.states[first:]
    fallbacks = sum(1 for a, b in zip(later, later[1:]) if b == FALLBACK and a != FALLBACK)
    searches = sum(1 for s in later if s in (BIAS, SEARCH))
    record("droop_recentres", fallbacks=fallbacks, search_cycles=searches, tracking=harness.tracking())
    assert fallbacks >= 1, "droop_recentres: no fallback"
    assert searches == 0, "droop_recentres: band search restarted"
    assert harness.tracking(), "droop_recentres: not back in injection"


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

