import argparse
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lynlock import spice  # noqa: E402
import ring_bench  # noqa: E402

F_REF = 250e6
TEST_TARGET = 0.3
TOP_CODE = 7
TEST_N = 16
CHANNELS = (14, 18)
MODEL_BANDS = (0, 4)
FINE_MID = 64
STEP = "2.5p"
LAW_STEP = 0.01
START_FIT = 0.2e-9
FREE_STOP = 1.1e-9
MODEL_START = 0.8e-9
MODEL_HOLD = 0.75e-9
MODEL_HOLD_BAND = 0.15e-9
MODEL_SETTLE = 0.25e-9
TUNE_TOLERANCE = 0.015
SETTLE = 0.1e-9
GUARD = 0.05e-9
PULSE_SPAN = 0.05e-9
FIT_PERIODS = 3
PLAN_MARGIN = 0.1
# the basin's planned offsets move a pulse by up to a sixth of a period against its neighbour
BASIN_MARGIN = 0.25
FIRST_PERIODS = 1.5
START_MATCH = 0.05e-12
STEP_SHARE = 1 / 24

# Phase targets against the null in shares of a ring period, negative for a ring early. The
# early side reverses about 25 ps before the pulse centre, so no early step goes past a 16th.
# The first pulse of a case tends to land early of the null, so the point a 48th late of
# it places the null, and the early side is close to a line from there to a 24th.
TRIM_TARGETS = (0.0, -1 / 24, 1 / 24)
CASE_TARGETS = (0.0, -1 / 24, -1 / 16, 1 / 48, 1 / 24, 1 / 16)
NULL_TARGETS = (0.0, -1 / 48)
REFINE_TARGETS = (0.0, 1 / 48)
REFINE_OFFSET = -1 / 96
REFINE_GAP = 1 / 32
REPLACE_SHARE = 1 / 64
BETA_STEPS = (1 / 24, 1 / 16)
# pull across the basin, planned from the case's null, out to a quarter period each side, where the
# pulse meets the crossing of the other polarity; the early side reverses about a tenth of a period out.
# The return through a 16th early keeps each pulse within a sixth of a period of the one planned before
# it, and the basin run spaces its pulses for that (BASIN_MARGIN).
BASIN_TARGETS = (0.0, -1 / 12, -5 / 48, -5 / 32, -3 / 16, -7 / 32, -1 / 16, 1 / 8, 5 / 32, 3 / 16, 7 / 32, 1 / 4)
GUESS_EARLY, GUESS_LATE = 0.15, 0.35
# distances from the null, in shares of a period, at which the basin curve is split into odd and even parts
PART_SHARES = ((16, 1 / 16), (8, 1 / 8))

# The reference runs 3 ps a cycle ahead of the ring, so the ring locks on the late side of
# the null, where the pull is steep. On the early side it is 1 to 2 ps a cycle at most, and
# a ring that runs fast by a fraction of a ps a period would settle there and show no beta.
DRIFT = 3e-12
SOURCE_OHMS = 50
REF_EDGE = 20e-12
REF_WIRE = 17e-15

# The runs start from initial conditions instead of an operating point, because gmin
# stepping on these models prints singular-matrix warnings that fail the run. Breakpoints
# of the reference and trim sources can land within a rounding error of a time point,
# which stalls the step unless close breakpoints are merged. Trap also stalled on s1n at
# ring edges (4 ps steps at typical, 2 and 2.5 ps at ff_cold). A tighter truncation and
# relative tolerance and a 100 Mohm shunt on every node cure it, and save enough rejected
# steps to halve the run time. The shunts slow the ring by 0.03%, which the free run
# takes in. 4 ps steps moved the crossings by 20 ps over 16 ns, so the step stays at 2.5 ps.
OPTIONS = ".options method=trap minbreak=1e-13 trtol=1 reltol=1e-4 rshunt=1e8\n"


def test_header(corner):
    """The corner's process and passives at 25 C and 0.70 V, where the trim is chosen."""
    text = spice.header(corner)
    text = re.sub(r"(?im)^\.temp\s.*$", ".temp 25", text)
    return re.sub(r"(?im)^\.param\s+vdd\s*=.*$", ".param vdd=0.70", text)


def conditions(header):
    temperature = re.search(r"(?im)^\.temp\s+([-0-9.eE+]+)", header)
    return float(temperature[1]) if temperature else None, spice.supply(header)


def crossings(time, value, level=0.0):
    """Interpolated crossings of level, with +1 for rising and -1 for falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), np.where(above[index + 1], 1, -1)


def fit_grid(times, polarity, least=6):
    """Least-squares grid t = t0 + n T/2 + polarity e through one stretch of crossings.

    The polarity term takes up a differential duty cycle away from one half.
    Returns (t0, T, e) with n counted from the first crossing."""
    if len(times) < least:
        raise ValueError(f"only {len(times)} crossings in a stretch, too few for a phase")
    half = np.median(np.diff(times))
    n = np.round((times - times[0]) / half)
    if np.any(np.diff(n) != 1):
        raise ValueError("the ring skipped or doubled a crossing inside a stretch")
    matrix = np.column_stack([np.ones_like(n), n / 2, polarity])
    (t0, period, skew), *_ = np.linalg.lstsq(matrix, times, rcond=None)
    return t0, period, skew


def predict(grid, near, polarity=None):
    """The grid's crossing nearest to `near`, of the given polarity if one is given."""
    t0, period, skew, first = grid
    n = np.round((near - t0) / (period / 2))
    candidates = []
    for m in (n - 1, n, n + 1):
        sign = first if m % 2 == 0 else -first
        if polarity is None or sign == polarity:
            candidates.append((t0 + m * period / 2 + sign * skew, sign))
    return min(candidates, key=lambda c: abs(c[0] - near))


def stretch(time, s1, begin, end, least=6):
    times, polarity = crossings(time, s1)
    keep = (times > begin) & (times < end)
    times, polarity = times[keep], polarity[keep]
    t0, period, skew = fit_grid(times, polarity, least)
    return t0, period, skew, polarity[0]


def bias_law(header, folder, name, vbp=None):
    """vbn against vbp from one ring stage whose low output is held at vbp, over the vctrl
    window or at the one vbp given."""
    vdd = spice.supply(header)
    if vbp is None:
        step, points = LAW_STEP, np.arange(ring_bench.VCTRL[0], ring_bench.VCTRL[-1] + 0.005, 0.01)
        sweep_line = f".dc vbn 0.2 {vdd:.4f} {step} vbp {points[0]:.4f} {points[-1]:.4f} 0.01"
    else:
        step, points = 0.002, np.array([vbp])
        sweep_line = f".dc vbn 0.2 {vdd:.4f} {step}"
    deck = header + spice.netlist() + f"""
vsupply vdd 0 {vdd}
vbp vbp 0 {points[0]:.5f}
vbn vbn 0 0.4
xreplica vdd 0 high low vbp vbn vdd 0 ring_stage
{sweep_line}
"""
    data = spice.run(deck, folder, name, ["v(low)"])
    sweep, low = data["v-sweep"], data["v(low)"]
    starts = np.concatenate(([0], np.nonzero(np.diff(sweep) < 0)[0] + 1, [len(sweep)]))
    if len(starts) - 1 != len(points):
        raise ValueError(f"{name}: {len(starts) - 1} vbn sweeps for {len(points)} vbp points")
    law = []
    for k, vbp_point in enumerate(points):
        part = slice(starts[k], starts[k + 1])
        error = low[part] - vbp_point
        index = np.nonzero((error[:-1] > 0) & (error[1:] <= 0))[0]
        if not len(index):
            raise ValueError(f"the replica stage cannot hold its low side at vbp = {vbp_point:.3f} V")
        i = index[0]
        share = error[i] / (error[i] - error[i + 1])
        law.append((vbp_point, sweep[part][i] + share * (sweep[part][i + 1] - sweep[part][i])))
    return np.array(law)


def ref_source(edges, stop, high=0.5 / F_REF):
    """PWL reference from the list of rising edges, each high for `high`."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + REF_EDGE, "v"), (edge + high, "v"), (edge + high + REF_EDGE, 0.0)]
    return points


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.6g} {vdd if v == 'v' else v:.4g}" for t, v in points) + ")"


def code_source(changes, bit, vdd):
    """PWL for one trim bit from (time, code) pairs, switching between pulses."""
    points = [(0.0, ((changes[0][1] >> bit) & 1) * vdd)]
    for t, code in changes[1:]:
        points += [(t, points[-1][1]), (t + REF_EDGE, ((code >> bit) & 1) * vdd)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def ring_deck(header, law, band, vbp, edges, codes, stop, vbp_steps=None, high=0.5 / F_REF):
    """Ring loaded as in the loop, with the pulser, both buffers and the retime flop on stage 1.

    `codes` is a list of (time, trim code). `vbp_steps` replaces the fixed vbp by a
    staircase of (time, vbp) for the frequency model."""
    vdd = spice.supply(header)
    text = header + spice.netlist()
    text += f"vsupply vdd 0 {vdd}\nvpulser vddp 0 {vdd}\n"
    if vbp_steps:
        points = [(0.0, vbp_steps[0][1])]
        for t, value in vbp_steps[1:]:
            points += [(t, points[-1][1]), (t + REF_EDGE, value)]
        vbn_points = [(t, float(np.interp(v, law[:, 0], law[:, 1]))) for t, v in points]
        text += "vbp vbp 0 pwl(" + " ".join(f"{t:.6g} {v:.5f}" for t, v in points) + ")\n"
        text += "vbn vbn 0 pwl(" + " ".join(f"{t:.6g} {v:.5f}" for t, v in vbn_points) + ")\n"
        start_vbp = vbp_steps[0][1]
    else:
        text += f"vbp vbp 0 {vbp:.5f}\nvbn vbn 0 {float(np.interp(vbp, law[:, 0], law[:, 1])):.5f}\n"
        start_vbp = vbp
    for name, bit in zip(ring_bench.CODE_NAMES, ring_bench.codes_for(band, FINE_MID)):
        text += f"v{name} {name} 0 {bit * vdd}\n"
    text += "xring vbp vbn " + " ".join(ring_bench.CODE_NAMES) + " s1p s1n s3p s3n vdd 0 ring\n"

    # reference through the receiver's source impedance and the ref_clk wire
    text += f"vref refsource 0 {pwl(ref_source(edges, stop, high), vdd)}\n"
    text += f"rref refsource ref {SOURCE_OHMS}\ncref ref 0 {REF_WIRE * 1e15:.3g}f\n"
    text += f"ven en 0 {vdd}\n"
    for bit in range(3):
        text += f"vtrim{bit} trim{bit} 0 {code_source(codes, bit, vdd)}\n"
    text += "xpulser ref en trim0 trim1 trim2 s1p s1n ref_mark vddp 0 pulser\n"
    text += "cmark ref_mark 0 {0.5f*wire_scale*cap_scale}\n"

    # the feedback path that ref_mark stands for
    text += "xbufdiv s1p s1n clk_div vdd 0 buffer\nxbufout s3p s3n clk_out vdd 0 buffer\n"
    # the divider's clock load: its release latches and gate delay, since the prescaler runs on the gated clock
    text += "nmdivp kd clk_div vdd vdd pmos_lvt l=21n nfin=5 asej=6e-15 adej=6e-15\n"
    text += "nmdivn kd clk_div 0 0 nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15\ncw_kd kd 0 {0.15f*wire_scale*cap_scale}\n"
    text += "xretime ref clk_div vdd 0 fb vdd 0 divider_retime_reset\ncfb fb 0 {0.5f*wire_scale*cap_scale}\n"
    for node in ("s1p", "s1n", "s3p", "s3n", "clk_div"):
        text += f"cw_{node} {node} 0 {{0.3f*wire_scale*cap_scale}}\n"
    text += "cout clk_out 0 {10f*cap_scale}\n"
    text += ring_bench.ic_lines(vdd, start_vbp, band, FINE_MID)

    # Stage 1 starts at the top of its swing, so the divider buffer's inputs start by the swing
    # that their coupling capacitors carry, as the ring's dummy buffer inputs do. Started at
    # half supply they took some 5 ns to settle and moved the ring's period by 0.1%.
    swing = 0.9 * (vdd - start_vbp) / 2
    starts = {"bufdiv": (vdd / 2 + swing, vdd / 2 - swing), "bufout": (vdd / 2, vdd / 2)}
    text += "".join(f".ic v(x{name}.gp)={p:.4f}\n.ic v(x{name}.gn)={n:.4f}\n" for name, (p, n) in starts.items())
    text += OPTIONS + f".tran {STEP} {stop:.12g} 0 {STEP} uic\n"
    return text


SIGNALS = ["v(s1p)", "v(s1n)", "v(ref)", "v(xpulser.gate)", "v(ref_mark)", "v(fb)"]


def frequency_model(header, law, folder, tag):
    """1/f against band code at three vbp points, from the two end bands.

    The band capacitors are binary, so 1/f is close to linear in the code at one vbp."""
    window = ring_bench.VCTRL
    points = [window[0], (window[0] + window[-1]) / 2, window[-1]]

    def staircase(band, scale, name):
        start, hold = MODEL_START * scale, (MODEL_HOLD + MODEL_HOLD_BAND * band) * scale
        steps = [(0.0, points[0])] + [(start + hold * k, v) for k, v in enumerate(points[1:])]
        stop = start + hold * (len(points) - 1)
        deck = ring_deck(header, law, band, None, [], [(0.0, 0)], stop, vbp_steps=steps)
        data = spice.run(deck, folder / f"model{band}", name, ["v(s1p)", "v(s1n)"], stop=stop)
        time, s1 = data["time"], data["v(s1p)"] - data["v(s1n)"]
        periods = []
        for k in range(len(points)):
            end = start + hold * k
            begin = START_FIT if k == 0 else end - hold + MODEL_SETTLE
            periods.append(stretch(time, s1, begin, end, least=4)[1])
        return np.array(periods)

    def one(band):
        # Slower bands hold each point longer. At a slow corner band 4 can still leave too few
        # crossings at the top of the window, and then it runs once more with every segment
        # twice as long.
        try:
            return staircase(band, 1, f"model{band}_{tag}")
        except ValueError:
            return staircase(band, 2, f"model{band}_{tag}_long")

    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = dict(zip(MODEL_BANDS, pool.map(one, MODEL_BANDS)))
    return np.array(points), rows


def band_choices(points, rows, n):
    """(band, vbp) pairs that put the ring at n f_ref, lowest and highest vbp in the window."""
    target = 1 / (n * F_REF)
    low_band, high_band = MODEL_BANDS
    found = []
    for band in range(8):
        share = (band - low_band) / (high_band - low_band)
        periods = rows[low_band] + share * (rows[high_band] - rows[low_band])
        if not np.all(np.diff(periods) > 0):
            raise ValueError(f"band {band} does not slow down as vbp rises")
        if periods[0] <= target <= periods[-1]:
            vbp = float(np.interp(target, periods, points))
            k = min(np.searchsorted(points, vbp), len(points) - 1)
            slope = (periods[k] - periods[k - 1]) / (points[k] - points[k - 1])
            found.append((vbp, band, slope))
    if not found:
        raise ValueError(f"no band reaches {n * F_REF / 1e9:.2f} GHz inside the vctrl window")
    found.sort()
    if len(found) == 1:
        return [("only", found[0][1], found[0][0], found[0][2])]
    return [("low", found[0][1], found[0][0], found[0][2]), ("high", found[-1][1], found[-1][0], found[-1][2])]


def free_run(header, law, band, vbp, folder, name):
    """Period and crossing grid of the ring with the pulser idle."""
    deck = ring_deck(header, law, band, vbp, [], [(0.0, 0)], FREE_STOP)
    data = spice.run(deck, folder, name, ["v(s1p)", "v(s1n)"], stop=FREE_STOP)
    return stretch(data["time"], data["v(s1p)"] - data["v(s1n)"], START_FIT, FREE_STOP)


def pulse_centre_delay(header, folder, name, code=TOP_CODE):
    """Start of the reference source's rising ramp to the pulse centre, from the pulser
    alone with a resistive load. The schedule places the source's ramps, so the delay is
    counted from them and not from ref's half-supply crossing, which is 11 ps later."""
    vdd = spice.supply(header)
    edges = [0.2e-9, 0.6e-9]
    high = 0.25e-9
    stop = round(edges[-1] + high, 12)
    deck = header + spice.netlist() + f"vpulser vddp 0 {vdd}\n"
    deck += f"vref refsource 0 {pwl(ref_source(edges, stop, high), vdd)}\n"
    deck += f"rref refsource ref {SOURCE_OHMS}\ncref ref 0 {REF_WIRE * 1e15:.3g}f\nven en 0 {vdd}\n"
    for bit in range(3):
        deck += f"vtrim{bit} trim{bit} 0 {((code >> bit) & 1) * vdd}\n"
    deck += f"vcm cm 0 {0.75 * vdd:.4f}\nrinjp cm injp 2k\nrinjn cm injn 2.2k\n"
    deck += "xpulser ref en trim0 trim1 trim2 injp injn ref_mark vddp 0 pulser\ncmark ref_mark 0 0.5f\n"
    deck += f".tran 1p {stop:.12g} 0 1p uic\n"
    data = spice.run(deck, folder, name, ["v(ref)", "v(xpulser.gate)"], stop=stop)
    pulses = pulse_edges(data, vdd)
    if len(pulses["centre"]) != len(edges):
        raise ValueError(f"{name}: {len(pulses['centre'])} pulses for {len(edges)} reference edges")
    return float(np.mean(pulses["centre"] - np.array(edges)))


def pulse_edges(data, vdd):
    time = data["time"]
    ref, ref_sign = crossings(time, data["v(ref)"], vdd / 2)
    ref = ref[ref_sign > 0]
    gate, gate_sign = crossings(time, data["v(xpulser.gate)"], vdd / 2)
    on, off = gate[gate_sign < 0], gate[gate_sign > 0]
    rows = []
    for edge in ref:
        after_on = on[on > edge]
        if not len(after_on) or after_on[0] - edge > 0.5e-9:
            raise ValueError(f"no switch pulse follows the reference edge at {edge * 1e9:.3f} ns")
        after_off = off[off > after_on[0]]
        if not len(after_off):
            raise ValueError("a switch pulse never ends")
        rows.append((edge, after_on[0], after_off[0]))
    rows = np.array(rows)
    return {"ref": rows[:, 0], "on": rows[:, 1], "off": rows[:, 2], "centre": rows[:, 1:].mean(axis=1),
            "width": rows[:, 2] - rows[:, 1]}


def plan_offsets(targets, period, early=GUESS_EARLY, late=GUESS_LATE, drift=DRIFT):
    """Reference offsets, in shares of a period, that put pulse k at targets[k] from the null.

    Each pulse carries the ring's phase forward by its shift, so the next offset
    is planned from the shift that guessed strengths give. The first pulse lands
    at the null by construction of the schedule, and the reference gains `drift`
    on the ring every cycle."""
    targets = [float(value) * period for value in targets]
    if not targets or targets[0] != 0.0:
        raise ValueError("the first target must be the null itself")
    offsets = [0.0]
    for before, after in zip(targets[:-1], targets[1:]):
        shift = -(early if before < 0 else late) * before
        offsets.append(offsets[-1] + (before + shift + drift - after) / period)
    return offsets


def pulse_spacing(period, margin=PLAN_MARGIN):
    """Ring periods between pulses: the pulse, its settling, a fit of the crossings and the
    guard before the next pulse.

    The ring's phase settles to within 0.05 ps some 100 ps after a pulse ends, so the pulses
    need not come every N periods. The hold range still counts N periods a pulse. The planned
    offsets move a pulse by up to `margin` of a period against its neighbour."""
    return int(np.ceil((PULSE_SPAN + SETTLE + GUARD) / period + FIT_PERIODS + margin))


def schedule(grid, spacing, centre_delay, offsets):
    """Reference edges `spacing` ring periods apart whose pulse centres land on rising
    stage-1 crossings of the free-running grid, each moved by its share of a period."""
    period = grid[1]
    first = START_FIT + GUARD + PULSE_SPAN + FIRST_PERIODS * period
    target, _ = predict(grid, first, polarity=1)
    return [target - centre_delay + k * (spacing * period - DRIFT) + share * period for k, share in enumerate(offsets)]


def tuned_free_run(header, law, band, vbp, n, slope, folder, name):
    """Free run at vbp, moved once along the model's slope when the ring is more than
    TUNE_TOLERANCE away from n f_ref. Returns (vbp, grid)."""
    grid = free_run(header, law, band, vbp, folder, name)
    target = 1 / (n * F_REF)
    if abs(grid[1] / target - 1) > TUNE_TOLERANCE:
        window = ring_bench.VCTRL
        vbp = float(np.clip(vbp + (target - grid[1]) / slope, window[0], window[-1]))
        grid = free_run(header, law, band, vbp, folder, name + "_tuned")
    return vbp, grid


def injection_run(header, law, band, vbp, grid, codes, targets, folder, name, centre_delay, margin=PLAN_MARGIN):
    """One transient from the free run's start with a pulse every few ring periods, the
    reference edges planned to put each pulse at its target phase from the null (`targets`,
    shares of a period); returns one row per pulse.

    `grid` comes from a free run of the same band and vbp, whose deck the transient repeats
    up to the first pulse."""
    period = grid[1]
    spacing = pulse_spacing(period, margin)
    count = len(codes)
    edges = schedule(grid, spacing, centre_delay, plan_offsets(targets, period))

    # ref stays high for half the spacing, so that it falls and the retime flop resets
    # between pulses, and the code changes a quarter spacing ahead of the next edge
    high = min(0.5 / F_REF, 0.5 * spacing * period)
    changes = [(0.0, codes[0])] + [(edges[k] - 0.25 * spacing * period, codes[k]) for k in range(1, count)]
    stop = round(edges[-1] + centre_delay + PULSE_SPAN + SETTLE + (FIT_PERIODS + margin) * period, 12)
    deck = ring_deck(header, law, band, vbp, edges, changes, stop, high=high)
    data = spice.run(deck, folder, name, SIGNALS, stop=stop)
    rows = pulse_rows(data, spice.supply(header), codes, targets, stop, name, grid)
    return rows, {"period": period, "band": band, "vbp": vbp}


def pulse_rows(data, vdd, codes, targets, stop, name, free):
    """Phase, shift, marker and feedback edges of every pulse of an injection run.

    The run repeats the free run up to its first pulse, so the free run's grid `free` is the
    phase before that pulse, once the run's own crossings are seen to follow it."""
    time, s1 = data["time"], data["v(s1p)"] - data["v(s1n)"]
    count = len(codes)
    pulses = pulse_edges(data, vdd)
    if len(pulses["ref"]) != count:
        raise ValueError(f"{name}: {len(pulses['ref'])} reference edges for {count} pulses")
    start, polarity = crossings(time, s1)
    keep = (start > START_FIT) & (start < pulses["on"][0] - GUARD)
    if keep.sum() < 2:
        raise ValueError(f"{name}: too few crossings before the first pulse to compare with the free run")
    drift = max(abs(t - predict(free, t, polarity=p)[0]) for t, p in zip(start[keep], polarity[keep]))
    if drift > START_MATCH:
        raise ValueError(f"{name}: the start moved {drift * 1e12:.2f} ps from the free run before the first pulse")

    # phase before and after every pulse from the crossing grids on either side
    bounds = [None] + list(pulses["off"] + SETTLE) + [stop]
    rows = []
    for k in range(count):
        before = free if k == 0 else stretch(time, s1, bounds[k], pulses["on"][k] - GUARD)
        after = stretch(time, s1, bounds[k + 1], (pulses["on"][k + 1] - GUARD) if k + 1 < count else stop)
        crossing, sign = predict(before, pulses["centre"][k])
        moved, _ = predict(after, crossing, polarity=sign)
        if abs(moved - crossing) > before[1] / 4:
            raise ValueError(f"{name}: pulse {k} slipped the ring by {(moved - crossing) * 1e12:.1f} ps")
        rows.append({"index": k, "target": targets[k], "phase": crossing - pulses["centre"][k],
                     "shift": moved - crossing, "sign": sign,
                     "period": before[1], "code": codes[k], "centre": pulses["centre"][k] - pulses["ref"][k],
                     "on": pulses["on"][k] - pulses["ref"][k], "width": pulses["width"][k]})

    # marker and feedback edges after each reference edge
    mark, mark_sign = crossings(time, data["v(ref_mark)"], vdd / 2)
    fb, fb_sign = crossings(time, data["v(fb)"], vdd / 2)
    mark, fb = mark[mark_sign > 0], fb[fb_sign > 0]
    for k, row in enumerate(rows):
        edge = pulses["ref"][k]
        after_mark, after_fb = mark[mark > edge], fb[fb > edge]
        if not len(after_mark) or not len(after_fb):
            raise ValueError(f"{name}: no ref_mark or fb edge after reference edge {k}")
        row["mark"] = after_mark[0] - edge
        row["fb"] = after_fb[0] - edge

    return rows


def null_bracket(phase, shift):
    """Phase at which the pull changes from delaying the ring to advancing it, by linear
    interpolation between neighbouring pulses, and the gap between those two pulses. Of
    several such changes the one nearest the pulse centre is taken, and a pull that never
    changes that way has no null."""
    phase = np.asarray(phase, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if phase.ndim != 1 or phase.size != shift.size or phase.size < 2:
        raise ValueError("the pull needs two or more pulses, each with a phase and a shift")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(shift)):
        raise ValueError("the pull holds a phase or shift that is not finite")
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    nulls = []
    for k in range(phase.size - 1):
        if shift[k] >= 0 > shift[k + 1] and phase[k + 1] > phase[k]:
            null = phase[k] + shift[k] * (phase[k + 1] - phase[k]) / (shift[k] - shift[k + 1])
            nulls.append((float(null), float(phase[k + 1] - phase[k])))
    if not nulls:
        raise ValueError("the pull never turns from delaying the ring to advancing it, so it has no null")
    return min(nulls, key=lambda pair: abs(pair[0]))


def null_of(phase, shift):
    return null_bracket(phase, shift)[0]


def pull_figures(rows, n, steps=BETA_STEPS):
    """Null, β of the early and late steps, hold range on each side, and the pull curve.

    β of a step is the share of its phase error that its pulse removed, taken at
    the pulses whose target was one of `steps` (shares of a period) on that side;
    the smallest and largest are kept. The hold range of a side is the largest
    shift that a pulse on that side gave, over n ring periods, the relative
    frequency error that the pulses alone can hold there. A fast ring drifts early
    and rests where the pulse delays it, so the early side's hold range is the fast
    side's (printed as hold_fast) and the late side's the slow side's (hold_slow)."""
    phase = np.array([r["phase"] for r in rows])
    shift = np.array([r["shift"] for r in rows])
    target = np.array([r["target"] for r in rows])
    period = rows[0]["period"]
    null = null_of(phase, shift)
    error = phase - null
    if np.max(np.abs(error)) > period / 8:
        raise ValueError(f"a pulse landed {np.max(np.abs(error)) * 1e12:.1f} ps from the null, beyond an eighth of a period")

    figures = {"null": null, "pull_phase": error, "pull_shift": shift, "period": period}
    for side, sign in (("early", -1), ("late", 1)):
        chosen = np.isin(np.round(sign * target, 9), np.round(steps, 9))
        if not chosen.any():
            raise ValueError(f"no {side} step among the pulses")
        if np.any(np.sign(error[chosen]) != sign):
            raise ValueError(f"a step on the {side} side landed on the other side of the null")
        beta = -shift[chosen] / error[chosen]
        figures[f"beta_{side}_low"] = float(beta.min())
        figures[f"beta_{side}_high"] = float(beta.max())
        pulled = -sign * shift[np.sign(error) == sign]
        figures[f"hold_{side}"] = max(0.0, float(pulled.max())) / (n * period)
    return figures


def marker_fit(rows, null):
    """fb minus ref_mark against the stage-1 crossing's phase, from a line through the rising
    crossings: its value at the null, the phase at which fb meets ref_mark, and its slope.

    fb follows the phase at about half rate, because the short holds the crossing that
    clocks the divider. The first pulse of a run is left out, as the retime flop
    starts from an arbitrary state."""
    rows = [r for r in rows if r["index"] > 0]
    phase = np.array([r["phase"] for r in rows])
    error = np.array([r["fb"] - r["mark"] for r in rows])
    rising = np.array([r["sign"] > 0 for r in rows])
    if rising.sum() < 2 or np.ptp(phase[rising]) < 1e-12:
        raise ValueError("too few pulses at rising crossings to place fb against ref_mark")
    slope, intercept = np.polyfit(phase[rising], error[rising], 1)
    if not 0.1 < slope < 2:
        raise ValueError(f"fb does not follow the ring's phase (slope {slope:.2f} against ref_mark)")
    return intercept + slope * null, -intercept / slope, slope


def search_code(judge, top=TOP_CODE, target=TEST_TARGET):
    """Trim code whose β is nearest the target, from `judge(code)`, which measures a code's β.

    β at test rises with the code at every corner, so the top code is measured first and
    kept when it misses the target. Otherwise a bisection finds the first code that reaches
    the target, and it or the code below it is kept, whichever is nearer. Returns the code
    and the β of every code measured."""
    betas = {top: judge(top)}
    if betas[top] < target:
        return top, betas
    low, high = -1, top
    while high - low > 1:
        middle = (low + high) // 2
        betas[middle] = judge(middle)
        if betas[middle] >= target:
            high = middle
        else:
            low = middle
    best = min((code for code in (low, high) if code >= 0), key=lambda code: abs(betas[code] - target))
    return best, betas


def test_result(folder, corner):
    """Trim as at test: 25 C, 0.70 V, the corner's own process, N = 16, the band whose
    point is nearest mid-window, the top code first. A code is judged by the weaker side of
    its pull, early or late, from a run whose pulses are placed from the null that a short
    run of two pulses gives. Everything is computed afresh in every run."""
    folder = pathlib.Path(folder) / "test"
    test = test_header(corner)
    law = bias_law(test, folder, f"law_test_{corner}")
    centre = pulse_centre_delay(test, folder, f"centre_test_{corner}", TOP_CODE)
    points, rows = frequency_model(test, law, folder, "test")
    middle = (points[0] + points[-1]) / 2
    _, band, vbp, slope = min(band_choices(points, rows, TEST_N), key=lambda c: abs(c[2] - middle))
    vbp, grid = tuned_free_run(test, law, band, vbp, TEST_N, slope, folder, f"trim_{corner}_free")

    early, late, nulls, marker = {}, {}, {}, {}

    def judge(code):
        probe, _ = injection_run(test, law, band, vbp, grid, [code] * len(NULL_TARGETS), NULL_TARGETS, folder,
                                 f"null{code}_{corner}", centre)
        mine, _ = injection_run(test, law, band, vbp, grid, [code] * len(TRIM_TARGETS), TRIM_TARGETS, folder,
                                f"trim{code}_{corner}", centre + line_null(probe))
        pull = pull_figures(mine, TEST_N, steps=(STEP_SHARE,))
        early[code], late[code], nulls[code] = pull["beta_early_low"], pull["beta_late_low"], pull["null"]
        marker[code] = marker_fit(mine, nulls[code])[0]
        return min(early[code], late[code])

    code, betas = search_code(judge)
    return {
        "code": code, "beta": betas[code], "centre": centre, "centre_code": TOP_CODE, "betas": betas, "early": early,
        "late": late, "nulls": nulls, "null": nulls[code], "window_offset": marker[code], "band": int(band), "vbp": vbp,
        "period": grid[1], "law": law, "points": points, "rows": rows,
    }


def test_trim(folder, corner):
    """Trim code chosen as at test for this corner's process."""
    return int(test_result(folder, corner)["code"])


def case_figures(pulse_rows, info, n):
    """One case's pull, β, hold ranges and marker line from the rows of its injection run."""
    pull = pull_figures(pulse_rows, n)
    offset, meeting, slope = marker_fit(pulse_rows, pull["null"])
    pull.update({
        "n": n, "band": info["band"], "vctrl": info["vbp"], "marker_slope": slope,
        "marker_intercept": offset - slope * pull["null"], "window_offset": offset, "t_off": meeting - pull["null"],
        "marks": [r["mark"] for r in pulse_rows], "widths": [r["width"] for r in pulse_rows],
        "ons": [r["on"] for r in pulse_rows],
    })
    return pull


def case_run(header, law, band, vbp, grid, code, folder, name, centre, null):
    """Rows of one case's run, its pulses placed from `null`.

    When the measured null lies more than a 64th of a period from `null`, the steps have
    landed that far from their targets, and the case runs again placed from the measured
    null. This happens at ss_hot, where the null at the case is 3 to 5 ps earlier than at
    test. When the two pulses that place the null are then more than a 32nd of a period
    apart, two more pulses go a 96th of a period either side of it. The pull bends at the
    null, flatter on the early side, so a line between two distant pulses misses it. Every
    run reuses the case's free run."""
    rows, info = injection_run(header, law, band, vbp, grid, [code] * len(CASE_TARGETS), CASE_TARGETS, folder, name,
                               centre + null)
    measured, gap = null_bracket([r["phase"] for r in rows], [r["shift"] for r in rows])
    if abs(measured - null) > REPLACE_SHARE * info["period"]:
        rows, info = injection_run(header, law, band, vbp, grid, [code] * len(CASE_TARGETS), CASE_TARGETS, folder,
                                   name + "_again", centre + measured)
        measured, gap = null_bracket([r["phase"] for r in rows], [r["shift"] for r in rows])
    if gap > REFINE_GAP * info["period"]:
        # the schedule starts at its null, so the pair is placed from a null a 96th early
        start = measured + REFINE_OFFSET * info["period"]
        extra, _ = injection_run(header, law, band, vbp, grid, [code] * len(REFINE_TARGETS), REFINE_TARGETS, folder,
                                 name + "_refine", centre + start)
        rows = rows + extra
    return rows, info


def line_null(rows):
    """Phase at which the line through two pulses' shifts crosses zero. The late side of the
    pull is close to a line, so two pulses near the null place it within a ps or so."""
    if len(rows) != 2:
        raise ValueError(f"the null needs two pulses, not {len(rows)}")
    (phase0, shift0), (phase1, shift1) = [(r["phase"], r["shift"]) for r in rows]
    if not np.all(np.isfinite([phase0, shift0, phase1, shift1])):
        raise ValueError("the null needs two pulses with a finite phase and shift")
    if shift0 == shift1 or phase0 == phase1:
        raise ValueError("two pulses with the same phase or shift place no null")
    null = phase0 - shift0 * (phase1 - phase0) / (shift1 - shift0)
    if abs(null) > rows[0]["period"] / 8:
        raise ValueError(f"the null lies {null * 1e12:.1f} ps from the pulse centre, beyond an eighth of a period")
    return float(null)


def channel_case(folder, corner, n, band, vctrl, trim, basin=()):
    """One case of `measure` at the corner's own temperature and supply, for channel n at the
    band and vctrl given and the trim code given, with no trim search or frequency model.

    A first run with two pulses near the pulse centre places the null, and the case's own
    run then puts its pulses at the case targets from it, refined as in `case_run`. With
    `basin` targets a further run places pulses there from the case's null, and their
    phases against it and shifts come back as basin_phase and basin_shift. All runs follow
    one free run."""
    folder = pathlib.Path(folder)
    header = spice.header(corner)
    tag = f"n{n}_b{band}_{corner}"
    law = bias_law(header, folder, f"law_{tag}", vbp=vctrl)
    centre = pulse_centre_delay(header, folder, f"centre_{tag}", trim)
    grid = free_run(header, law, band, vctrl, folder, f"beta_{tag}_free")
    probe, _ = injection_run(header, law, band, vctrl, grid, [trim] * len(NULL_TARGETS), NULL_TARGETS, folder,
                             f"null_{tag}", centre)
    rows, info = case_run(header, law, band, vctrl, grid, trim, folder, f"beta_{tag}", centre, line_null(probe))
    case = case_figures(rows, info, n)
    case.update({"end": "given", "frequency": 1 / info["period"], "trim": trim})
    if basin:
        case["basin_phase"], case["basin_shift"] = basin_pull(header, law, band, vctrl, grid, trim, basin, folder,
                                                              f"basin_{tag}", centre, case["null"])
    return case


def basin_pull(header, law, band, vbp, grid, code, targets, folder, name, centre, null):
    """Phases against `null` and shifts of pulses at `targets` across the basin, placed from that null."""
    rows, _ = injection_run(header, law, band, vbp, grid, [code] * len(targets), targets, folder, name, centre + null,
                            margin=BASIN_MARGIN)
    return np.array([r["phase"] for r in rows]) - null, np.array([r["shift"] for r in rows])


def pull_curve(case, least_gap=0.5e-12):
    """The case's pull curve with its basin pulses, by rising phase. A basin pulse within
    `least_gap` of a case pulse is left out, as the case's own pulses placed the null."""
    phase = np.asarray(case["pull_phase"], dtype=float)
    shift = np.asarray(case["pull_shift"], dtype=float)
    far_phase = np.asarray(case.get("basin_phase", []), dtype=float)
    far_shift = np.asarray(case.get("basin_shift", []), dtype=float)
    if far_phase.shape != far_shift.shape:
        raise ValueError("the basin pulses' phases and shifts differ in number")
    keep = [k for k, value in enumerate(far_phase) if np.min(np.abs(phase - value)) >= least_gap]
    phase = np.concatenate((phase, far_phase[keep]))
    shift = np.concatenate((shift, far_shift[keep]))
    order = np.argsort(phase)
    return phase[order], shift[order]


def pull_parts(phase, shift, period, shares=PART_SHARES):
    """Odd and even parts of a pull curve about its null, at each distance of `shares`.

    `phase` is measured from the null, positive for a ring late of it, and a positive shift
    delays the ring. With s read off the curve by linear interpolation, the odd part at
    phi = share T is (s(phi) - s(-phi)) / 2 and the even part (s(phi) + s(-phi)) / 2. A
    negative odd part pulls the ring back to the null from either side, and a negative even
    part advances it on both sides. The gap is the wider of the two pulse pairs that the
    interpolation spans at -phi and +phi. Returns ({label: (odd, even, gap)} for every distance
    that the curve reaches on both sides, the earliest phase and the latest phase)."""
    phase = np.asarray(phase, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if phase.ndim != 1 or phase.shape != shift.shape or phase.size < 2:
        raise ValueError("the pull curve needs two or more pulses, each with a phase and a shift")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(shift)) or not period > 0:
        raise ValueError("the pull curve holds a phase, shift or period that is not finite")
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("two pulses of the pull curve share a phase")
    parts = {}
    for label, share in shares:
        distance = share * period
        if phase[0] <= -distance and distance <= phase[-1]:
            late, early = np.interp([distance, -distance], phase, shift)
            pairs = np.clip(np.searchsorted(phase, [distance, -distance]), 1, phase.size - 1)
            gap = float(np.max(phase[pairs] - phase[pairs - 1]))
            parts[label] = (float(late - early) / 2, float(late + early) / 2, gap)
    return parts, float(phase[0]), float(phase[-1])


def basin_figures(case):
    """Odd and even parts of the basin case's pull, the widest pulse gap they are read across, and how
    far its curve reaches each side of the null.

    A distance that the curve does not reach on both sides gets a note instead of a figure."""
    phase, shift = pull_curve(case)
    period = case["period"]
    parts, earliest, latest = pull_parts(phase, shift, period)
    figures = {"pull_basin_n": case["n"], "pull_basin_band": case["band"],
               "pull_reach_early_ps": -earliest * 1e12, "pull_reach_late_ps": latest * 1e12}
    for label, share in PART_SHARES:
        if label in parts:
            figures[f"pull_odd_{label}th_ps"] = parts[label][0] * 1e12
            figures[f"pull_even_{label}th_ps"] = parts[label][1] * 1e12
            figures[f"pull_gap_{label}th_ps"] = parts[label][2] * 1e12
        else:
            print(f"note: the basin curve reaches {-earliest * 1e12:.1f} ps early and {latest * 1e12:.1f} ps late "
                  f"of the null, short of a {label}th of a period ({share * period * 1e12:.1f} ps) on one side, "
                  f"so pull_odd_{label}th_ps and pull_even_{label}th_ps are missing")
    return figures


def measure(folder, corner, data=None):
    """Figures of the pulser on the ring; `data`, if given, receives every case's pull."""
    folder = pathlib.Path(folder)
    header = spice.header(corner)
    test = test_result(folder, corner)
    code = int(test["code"])

    # the corner's own temperature and supply, both ends of the window, N = 14 and 18
    same = conditions(header) == conditions(test_header(corner))
    if same and code == test["centre_code"]:
        centre = test["centre"]
    else:
        centre = pulse_centre_delay(header, folder, f"centre_{corner}", code)
    if same:
        law, points, rows = test["law"], test["points"], test["rows"]
    else:
        law = bias_law(header, folder, f"law_{corner}")
        points, rows = frequency_model(header, law, folder, corner)
    cases = [(n, *choice) for n in CHANNELS for choice in band_choices(points, rows, n)]

    def one(case):
        n, end, band, vbp, slope = case
        place, name = folder / f"n{n}_b{band}", f"beta_n{n}_b{band}_{corner}"
        vbp, grid = tuned_free_run(header, law, band, vbp, n, slope, place, name + "_free")
        pulse_rows, info = case_run(header, law, band, vbp, grid, code, place, name, centre, test["null"])
        pull = case_figures(pulse_rows, info, n)
        pull.update({"end": end, "frequency": 1 / info["period"]})
        return pull, (place, name, band, vbp, grid)

    with ThreadPoolExecutor(max_workers=2) as pool:
        pulls, runs = zip(*pool.map(one, cases))

    # the case whose pull the model takes is measured on across the basin
    pulls = list(pulls)
    weakest = min(range(len(pulls)), key=lambda k: pulls[k]["hold_early"])
    place, name, band, vbp, grid = runs[weakest]
    pulls[weakest]["basin_phase"], pulls[weakest]["basin_shift"] = basin_pull(
        header, law, band, vbp, grid, code, BASIN_TARGETS, place, name.replace("beta_", "basin_", 1), centre,
        pulls[weakest]["null"])

    result = {"trim_code": code, "beta_test": test["beta"]}
    for c in sorted(test["betas"]):
        result[f"beta_test_early_code{c}"] = test["early"][c]
        result[f"beta_test_late_code{c}"] = test["late"][c]
    result["pulser_window_offset_test_ps"] = test["window_offset"] * 1e12
    for pull in pulls:
        tag = f"n{pull['n']}_{pull['end']}"
        for side in ("early", "late"):
            result[f"beta_{side}_{tag}"] = pull[f"beta_{side}_low"]
        result[f"hold_fast_{tag}_pct"] = 100 * pull["hold_early"]
        result[f"hold_slow_{tag}_pct"] = 100 * pull["hold_late"]
        result[f"null_{tag}_ps"] = pull["null"] * 1e12
        result[f"pulser_window_offset_{tag}_ps"] = pull["window_offset"] * 1e12
        result[f"f_{tag}_ghz"] = pull["frequency"] * 1e-9
        result[f"vctrl_{tag}_v"] = pull["vctrl"]
        result[f"band_{tag}"] = pull["band"]
    if data is not None:
        data["cases"] = pulls

    early_low = [p["beta_early_low"] for p in pulls]
    late_low = [p["beta_late_low"] for p in pulls]
    early_high = [p["beta_early_high"] for p in pulls]
    late_high = [p["beta_late_high"] for p in pulls]
    nulls = [p["null"] for p in pulls]
    offsets = [p["window_offset"] for p in pulls]
    centres = [p["t_off"] for p in pulls]
    result.update({
        "beta_early_min": min(early_low),
        "beta_early_max": max(early_high),
        "beta_late_min": min(late_low),
        "beta_late_max": max(late_high),
        "beta_min": min(early_low + late_low),
        "beta_max": max(early_high + late_high),
        "hold_fast_min_pct": 100 * min(p["hold_early"] for p in pulls),
        "hold_slow_min_pct": 100 * min(p["hold_late"] for p in pulls),
        "pulse_width_ps": float(np.mean([w for p in pulls for w in p["widths"]])) * 1e12,
        "pulse_on_ps": float(np.mean([t for p in pulls for t in p["ons"]])) * 1e12,
        "null_ps": float(np.mean(nulls)) * 1e12,
        "null_spread_ps": float(np.ptp(nulls)) * 1e12,
        "t_off_ps": float(np.mean(centres)) * 1e12,
        "t_off_max_ps": float(np.max(np.abs(centres))) * 1e12,
        "refmark_delay_ps": float(np.mean([m for p in pulls for m in p["marks"]])) * 1e12,
        "pulser_window_offset_ps": float(np.mean(offsets)) * 1e12,
        "pulser_window_offset_spread_ps": float(np.ptp(offsets)) * 1e12,
    })
    result |= basin_figures(pulls[weakest])
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "/tmp/beta_bench"))
    parser.add_argument("--runs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    spice.limit_runs(args.runs)
    for name, value in measure(args.dir, args.corner).items():
        print(f"{name} = {value:.6g}")
    print(f"beta_ngspice_iterations = {spice.effort['iterations']}")


if __name__ == "__main__":
    main()
