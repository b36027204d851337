import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lynlock import measure as metrics, spice  # noqa: E402

VCTRL = (0.19, 0.21, 0.23, 0.25, 0.27)
MID = 2
REFERENCE_BAND = 3
FINE_MID = 64
FINE_TOP = 127
CODE_NAMES = ["band0", "band1", "band2"] + [f"fine{k}" for k in range(7)]
START = 2.0e-9
LAW_VBP = (0.17, 0.29)
LAW_VBN_STEP = 0.004

# run sizing, in cycles of the ring
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 1.5
MEASURE_PERIODS = 4
FINE_PERIODS = 12
# the step from 63 to 64 is a few parts in 1e4, and at 50 steps a cycle a 1% change of the
# time step moved it by 2%, so its runs take twice the steps
FINE_STEPS_PER_CYCLE = 100
DRIFT_LIMIT = 1e-3
SCOUT_LENGTH = 0.6e-9
SCOUT_STEP = 2.5e-12
# a first guess of band 1 against band 0, from the binary bank's first step; a wrong one costs a rerun
BAND_ONE_RATIO = 1.3

# vctrl point and fine code of every segment of a band run, in the order run. Each change only
# turns bits on, because a bit turned off leaves its switch node nanoseconds from its rest level.
SEGMENTS = [(MID, 0)] + [(k, FINE_MID) for k in range(len(VCTRL))] + [(MID, FINE_TOP)]

# share of a ring node's swing that reaches each bit's switch node while the bit is off
COUPLING = {"band0": 0.95, "band1": 0.95, "band2": 0.95, "fine0": 0.13, "fine1": 0.18, "fine2": 0.24,
            "fine3": 0.33, "fine4": 0.43, "fine5": 0.54, "fine6": 0.66}
SETTLE = 0.3e-9
SPEC_LOW, SPEC_HIGH = 3.5, 4.5


def netlist():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return (spice.ROOT / "spice" / "ring.sp").read_text()


def ic_lines(vdd, vbp, band=0, fine=FINE_MID, prefix="xring."):
    """.ic lines that start the ring in its fundamental mode.

    Stage k is set to a share cos((k-1)*45 degrees) of the swing around the
    common mode (vdd + vbp)/2, so a single edge is travelling through stage 3
    and the operating point solved with these nodes held is a ring in motion.
    The switch node under every capacitor whose bit is off starts at vdd, where
    its rest resistor holds it, plus the swing its capacitor couples, because
    the bank's largest switch node otherwise takes some 25 ns to settle."""
    common, amplitude = (vdd + vbp) / 2, (vdd - vbp) / 2
    bits = codes_for(band, fine)
    terms = []
    for k, share in enumerate((1.0, 0.7, 0.0, -0.7), start=1):
        for side, sign in (("p", 1), ("n", -1)):
            offset = sign * amplitude * share
            node = f"s{k}{side}" if k in (1, 3) else f"{prefix}s{k}{side}"
            terms.append(f"v({node})={common + offset:.4f}")
            if k in (2, 4):
                # dummy buffer input: self-biased near half supply, carrying the node's swing
                terms.append(f"v({prefix}dummyg{k}{side})={vdd / 2 + 0.9 * offset:.4f}")
                terms.append(f"v({prefix}dummyo{k}{side})={vdd / 2:.4f}")
            for name, bit in zip(CODE_NAMES, bits):
                if not bit:
                    terms.append(f"v({prefix}xbank{k}{side}.x{name})={vdd + COUPLING[name] * offset:.4f}")
    return "".join(f".ic {term}\n" for term in terms)


def bias_law(folder, corner):
    """vbn against vbp from a replica stage whose low output is held at vbp.

    The replica is the ring's own stage with one input at vdd and the other at
    vss, so its on side sinks the whole tail current through one load."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    deck = header + netlist() + f"""
vsupply vdd 0 {vdd}
vbp vbp 0 0.2
vbn vbn 0 0.4
xreplica vdd 0 high low vbp vbn vdd 0 ring_stage
.dc vbn 0.2 {vdd:.4f} {LAW_VBN_STEP} vbp {LAW_VBP[0]} {LAW_VBP[1] + 0.005:.3f} 0.01
"""
    data = spice.run(deck, folder, f"replica_{corner}", ["v(low)", "i(vsupply)"])
    sweep, low, current = data["v-sweep"], data["v(low)"], -data["i(vsupply)"]
    starts = np.concatenate(([0], np.where(np.diff(sweep) < 0)[0] + 1, [len(sweep)]))
    points = LAW_VBP[0] + 0.01 * np.arange(len(starts) - 1)
    if len(points) < round((LAW_VBP[1] - LAW_VBP[0]) / 0.01) + 1:
        raise spice.SimulationError("the replica sweep stopped short")
    law = []
    for k, vbp in enumerate(points):
        part = slice(starts[k], starts[k + 1])
        law.append((vbp, *replica_point(sweep[part], low[part] - vbp, current[part])))
    return np.array(law)


def replica_point(vbn, error, current):
    """vbn and stage current where the low output first falls to vbp, or NaN for both if it never does."""
    error = np.asarray(error, dtype=float)
    if not np.any((error[:-1] >= 0) & (error[1:] < 0)):
        return np.nan, np.nan
    point = metrics.crossings(vbn, error, 0.0, rising=False)[0]
    return float(point), float(np.interp(point, vbn, current))


def vbn_for(law, vbp):
    valid = np.isfinite(law[:, 1])
    if not valid.any():
        raise ValueError("the replica holds its low output at no vbp of the sweep")
    vbp = np.atleast_1d(vbp)
    if vbp.min() < law[valid, 0].min() or vbp.max() > law[valid, 0].max():
        raise ValueError(f"the replica cannot hold its low output at vbp = {vbp.min():.3f} to {vbp.max():.3f} V")
    return np.interp(vbp, law[valid, 0], law[valid, 1])


def cycle(time, s1, s3, start, stop):
    """Frequency (GHz) and the s3 lag (in periods) between start and stop.

    A full period is taken between every other crossing, so a duty cycle away
    from one half does not bias it. The fundamental mode puts s3 a quarter
    period behind s1; the third harmonic puts it three quarters behind."""
    edges = metrics.transitions(time, s1, 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 4:
        raise ValueError(f"too few crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns for a frequency")
    period = np.mean(edges[2:] - edges[:-2])

    rising = metrics.crossings(time, s1, 0.0)
    rising = rising[(rising > start) & (rising < stop)]
    lags = metrics.following(rising, metrics.crossings(time, s3, 0.0)) / period
    return 1e-9 / period, float(np.median(lags))


def half_frequency(time, s1, start, stop):
    """Frequency (Hz) from every other crossing of s1 between start and stop, or None with fewer than three."""
    edges = metrics.transitions(time, s1, 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 3:
        return None
    return 1 / np.mean(edges[2:] - edges[:-2])


def law_shape(law, vdd, vctrl=VCTRL):
    """Frequency at each vctrl relative to the first, taken as stage current over swing.

    It only sizes runs, so a poor guess costs a rerun and never a figure."""
    valid = np.isfinite(law[:, 2])
    if not valid.any():
        raise ValueError("the replica gives no stage current")
    vctrl = np.asarray(vctrl, dtype=float)
    shape = np.interp(vctrl, law[valid, 0], law[valid, 2]) / (vdd - vctrl)
    if not np.all(shape > 0):
        raise ValueError("the replica gives no stage current in the vctrl window")
    return shape / shape[0]


def plan(guess, periods=MEASURE_PERIODS):
    """Time step, start-up length, later segment lengths and settling times (s) for
    segments whose frequencies (Hz) are guessed."""
    guess = np.asarray(guess, dtype=float)
    if guess.ndim != 1 or guess.size < 1 or not np.all(np.isfinite(guess)) or np.any(guess <= 0):
        raise ValueError("the frequency guess must be one or more positive values")
    lengths = (SETTLE_CYCLES + periods) / guess
    return 1 / (STEPS_PER_CYCLE * guess.max()), lengths[0], list(lengths[1:]), list(SETTLE_CYCLES / guess)


def step_text(step, stop):
    """Print step for .tran, kept off a whole fraction of the stop time."""
    while abs(stop / step - round(stop / step)) < 0.05:
        step *= 0.99
    return f"{step * 1e12:.4f}p"


def codes_for(band, fine):
    return [(band >> k) & 1 for k in range(3)] + [(fine >> k) & 1 for k in range(7)]


def holds_for(hold, count):
    """Segment lengths after the start-up, from one length or a list of them."""
    holds = [hold] * (count - 1) if np.isscalar(hold) else list(hold)
    if len(holds) != count - 1:
        raise ValueError(f"{len(holds)} segment lengths for {count - 1} segments after the start-up")
    return holds


def pwl(levels, hold, start=START, edge=20e-12):
    if all(level == levels[0] for level in levels):
        return f"{levels[0]:.5f}"
    points = [(0.0, levels[0])]
    t = start
    for level, length in zip(levels[1:], holds_for(hold, len(levels))):
        points += [(t, points[-1][1]), (t + edge, level)]
        t += length
    return "pwl(" + " ".join(f"{a:.5g} {b:.5f}" for a, b in points) + ")"


def deck(corner, vbps, vbns, band_codes, fine_codes, hold, step="2p", start=START):
    """The ring loaded as in the loop, with vbp, vbn and the codes stepped
    together every `hold` after a start-up of `start`. `step` is a .tran step
    or a time in seconds."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    stop = float(f"{start + sum(holds_for(hold, len(vbps))):.5g}")
    text = header + netlist() + f"vsupply vdd 0 {vdd}\n"
    text += f"vbp vbp 0 {pwl(list(vbps), hold, start)}\nvbn vbn 0 {pwl(list(vbns), hold, start)}\n"
    bits = np.array([codes_for(b, f) for b, f in zip(band_codes, fine_codes)])
    for k, name in enumerate(CODE_NAMES):
        text += f"v{name} {name} 0 {pwl(list(vdd * bits[:, k]), hold, start)}\n"
    text += "xring vbp vbn " + " ".join(CODE_NAMES) + " s1p s1n s3p s3n vdd 0 ring\n"

    # loads that the ring's ports see in the loop
    text += "nmpulser s1p vdd s1n vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15\n"
    for node in ("s1p", "s1n", "s3p", "s3n"):
        text += f"nmbufn{node} 0 {node} 0 0 nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15\n"
        text += f"nmbufp{node} vdd {node} vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15\n"

    text += ic_lines(vdd, vbps[0], band_codes[0], fine_codes[0])
    # breakpoints of different sources a rounding error apart stalled trap at ss_hot, so close ones are merged
    text += ".options minbreak=1e-13\n"
    # ngspice gives up on a vanishing last step when the stop time is a whole number of
    # print steps, so the run ends 50.3 ps past the last segment, off the step grid
    end = round(stop * 1e12) * 1e-12 + 50.3e-12
    text += f".tran {step if isinstance(step, str) else step_text(step, end)} {end:.7g}\n"
    return text, stop, vdd


def stepped(folder, corner, name, vbps, vbns, band_codes, fine_codes, hold, step="2p", settle=SETTLE, start=START):
    """Frequency (GHz), s3 lag, supply power (mW) and drift of every segment of one run.

    `hold` and `settle` may each be one value or one per segment. The drift is the
    relative change of frequency from the first to the second half of the measured part."""
    text, stop, vdd = deck(corner, vbps, vbns, band_codes, fine_codes, hold, step, start)
    data = spice.run(text, folder, name, ["v(s1p)", "v(s1n)", "v(s3p)", "v(s3n)", "i(vsupply)"], stop=stop)
    time = data["time"]
    s1 = data["v(s1p)"] - data["v(s1n)"]
    s3 = data["v(s3p)"] - data["v(s3n)"]
    holds = holds_for(hold, len(vbps))
    settles = [settle] * len(vbps) if np.isscalar(settle) else list(settle)
    if len(settles) != len(vbps):
        raise ValueError(f"{len(settles)} settling times for {len(vbps)} segments")
    ends = start + np.concatenate(([0.0], np.cumsum(holds)))
    rows = []
    for k in range(len(vbps)):
        end = ends[k]
        length = start if k == 0 else holds[k - 1]
        begin = end - length + min(settles[k], length / 2)
        frequency, lag = cycle(time, s1, s3, begin, end)
        if not 0.15 < lag < 0.35:
            raise ValueError(f"{name}: segment {k} runs in a harmonic mode (s3 lags s1 by {lag:.2f} periods)")
        window = (time > begin) & (time < end)
        swing = np.ptp(data["v(s1p)"][window])
        if swing < 0.1:
            raise ValueError(f"{name}: segment {k} swings only {swing * 1e3:.0f} mV")
        power = metrics.power(time, data["i(vsupply)"], vdd, begin, end)
        halves = [half_frequency(time, s1, begin, (begin + end) / 2), half_frequency(time, s1, (begin + end) / 2, end)]
        drift = np.nan if None in halves else halves[1] / halves[0] - 1
        rows.append((frequency, lag, power * 1e3, drift))
    return np.array(rows), time


def sized(folder, corner, name, vbps, vbns, band_codes, fine_codes, guess, periods=MEASURE_PERIODS, step=None):
    """Rows of `stepped` for a run sized from guessed frequencies (Hz) of its segments.

    A run whose step, settling or measured part falls below nine tenths of the plan at the
    frequencies it measured is run once more, sized from those frequencies. A segment whose
    frequency moves by more than DRIFT_LIMIT from the first half of its measured part to the
    second has not settled, and the run fails."""
    guess = np.asarray(guess, dtype=float)
    for attempt in range(2):
        run_step, start, holds, settles = plan(guess, periods)
        run_step = run_step if step is None else step
        try:
            rows, _ = stepped(folder, corner, name, vbps, vbns, band_codes, fine_codes, holds, run_step, settles,
                              start)
        except ValueError:
            if attempt:
                raise
            rows = None
        if rows is not None:
            measured = rows[:, 0] * 1e9
            lengths = np.array([start] + holds) - np.array(settles)
            short = (np.any(measured * lengths < 0.9 * periods) or np.any(measured * np.array(settles) < 0.9 * SETTLE_CYCLES)
                     or 1 / (run_step * measured.max()) < 0.9 * STEPS_PER_CYCLE)
            if not short:
                break
            if attempt:
                raise ValueError(f"{name}: the run stays too short for its frequencies after a rerun")
            guess = measured
        else:
            guess = guess / 2
    moved = np.abs(rows[:, 3])
    unsettled = np.flatnonzero(~(moved <= DRIFT_LIMIT))
    if unsettled.size:
        k = unsettled[0]
        raise ValueError(f"{name}: segment {k} has not settled (its frequency moves {moved[k] * 100:.3f}% "
                         "within its measured part)")
    return rows


def scout(folder, corner, law):
    """Rough frequency (Hz) of band 0 at the first vctrl point, from a short run at a fixed step,
    to size the band runs."""
    vbp = [VCTRL[0]]
    text, stop, vdd = deck(corner, vbp, vbn_for(law, np.array(vbp)), [0], [FINE_MID], [], SCOUT_STEP,
                           SCOUT_LENGTH)
    data = spice.run(text, folder, f"scout_{corner}", ["v(s1p)", "v(s1n)"], stop=stop)
    frequency = half_frequency(data["time"], data["v(s1p)"] - data["v(s1n)"], SCOUT_LENGTH / 4, SCOUT_LENGTH)
    if frequency is None:
        raise ValueError(f"band 0 makes less than one cycle in {SCOUT_LENGTH * 1e9:.1f} ns")
    return frequency


def band_guess(band, rows, scouted, shape):
    """Frequencies (Hz) at the vctrl points of VCTRL expected for a band, from the bands run before it.

    1/f is taken as linear in the band code, as the coarse bank is binary."""
    if band == 0:
        return scouted * shape
    if band == 1:
        return rows[0] / BAND_ONE_RATIO
    return 1 / (2 / rows[band - 1] - 1 / rows[band - 2])


def band_table(folder, corner, law=None):
    """Frequency (GHz) of every band at each vctrl point of VCTRL, fine at mid-scale.

    Returns (vctrl points, table[band][point], power in mW [band][point], and the
    frequencies (GHz) of codes 0, 64 and 127 at the middle point in each band). The
    bands run one after another, fastest first, each sized from the ones before."""
    folder = pathlib.Path(folder)
    if law is None:
        law = bias_law(folder, corner)
    vdd = spice.supply(spice.header(corner))
    points = np.array([VCTRL[k] for k, _ in SEGMENTS])
    fines = [fine for _, fine in SEGMENTS]
    vbns = vbn_for(law, points)
    index = [k for k, _ in SEGMENTS]
    scouted = scout(folder / "scout", corner, law)
    shape = law_shape(law, vdd)
    measured, table, power, ends = [], [], [], []
    for band in range(8):
        guess = band_guess(band, measured, scouted, shape)[index]
        rows = sized(folder / f"band{band}", corner, f"band{band}_{corner}", points, vbns, [band] * len(points),
                     fines, guess)
        sweep = rows[1:1 + len(VCTRL)]
        measured.append(sweep[:, 0] * 1e9)
        table.append(sweep[:, 0])
        power.append(sweep[:, 2])
        ends.append([rows[0, 0], sweep[MID, 0], rows[-1, 0]])
    return np.array(VCTRL), np.array(table), np.array(power), np.array(ends)


def fine_ranges(ends):
    """Relative span of codes 0 to 127 in each band, and the halves below and above code 64.

    `ends` holds the frequencies of codes 0, 64 and 127 in each band. A higher
    code must be slower in every band."""
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 2 or ends.shape[1] != 3 or ends.shape[0] < 1:
        raise ValueError("the fine ends need three frequencies (codes 0, 64, 127) for each band")
    if not np.all(np.isfinite(ends)) or np.any(ends <= 0):
        raise ValueError("the fine ends hold a frequency that is not finite and positive")
    fast, middle, slow = ends.T
    if np.any(fast <= middle) or np.any(middle <= slow):
        raise ValueError("a higher fine code is not slower in every band")
    return (fast - slow) / middle, (fast - middle) / middle, (middle - slow) / middle


def coverage(table, low=SPEC_LOW, high=SPEC_HIGH):
    """Contiguous span through the middle of the range, and the least overlap.

    Band b covers min..max of its row. The span is the union of bands that
    contains the centre of low..high. Adjacent bands count for the overlap when
    their overlap (or gap) lies partly inside low..high, as a share of the
    overlap's centre frequency; a gap gives a negative share."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError("the band table needs two or more bands of two or more points")
    if not np.all(np.isfinite(table)):
        raise ValueError("the band table holds NaN or infinite values")
    if np.any(np.diff(table.mean(axis=1)) >= 0):
        raise ValueError("the bands of the table do not run from fast to slow")
    tops, bottoms = table.max(axis=1), table.min(axis=1)
    centre = (low + high) / 2
    intervals = sorted(zip(bottoms, tops))
    span = None
    for bottom, top in intervals:
        if span is None:
            span = [bottom, top]
        elif bottom <= span[1]:
            span[1] = max(span[1], top)
        elif span[0] <= centre <= span[1]:
            break
        else:
            span = [bottom, top]
    if not span[0] <= centre <= span[1]:
        raise ValueError("no band reaches the centre of the range")
    shares = []
    for b in range(len(table) - 1):
        edge_low, edge_high = bottoms[b], tops[b + 1]
        if min(edge_low, edge_high) < high and max(edge_low, edge_high) > low:
            shares.append(100 * (edge_high - edge_low) / ((edge_high + edge_low) / 2))
    if not shares:
        for b in range(len(table) - 1):
            if min(bottoms[b + 1], bottoms[b]) < high and max(tops[b], tops[b + 1]) > low:
                shares.append(100 * (tops[b + 1] - bottoms[b]) / ((tops[b + 1] + bottoms[b]) / 2))
    if not shares:
        raise ValueError("no adjacent bands lie in the range")
    return span[0], span[1], min(shares)


def fine_steps(folder, corner, law, guess):
    """The 63 to 64 step in band 0, the bank's largest step at the band's smallest capacitance,
    in percent of the frequency at code 64, near `guess` (Hz).

    Each code runs from its own start-up at one time step, because a bit turned off takes
    nanoseconds to settle and would bias so small a step."""
    vbp = [VCTRL[MID]]
    step = 1 / (FINE_STEPS_PER_CYCLE * guess * 1.01)
    f = {}
    for code in (FINE_MID, FINE_MID - 1):
        rows = sized(folder / f"fine{code}", corner, f"fine{code}_{corner}", vbp, vbn_for(law, np.array(vbp)), [0],
                     [code], [guess], FINE_PERIODS, step)
        f[code] = rows[0, 0]
    if not f[FINE_MID - 1] > f[FINE_MID]:
        raise ValueError(f"code 63 is not faster than code 64 in band 0: {f}")
    return 100 * (f[FINE_MID - 1] - f[FINE_MID]) / f[FINE_MID]


def band_shape(points, row, middle=MID):
    """Span and relative gain of one band over the vctrl points.

    The span is the frequency at the first point over that at the last, less one. The
    relative gain is the gain at the middle point, from the points either side of it,
    over the frequency there, in 1/V, positive when the ring slows as vctrl rises."""
    points = np.asarray(points, dtype=float)
    row = np.asarray(row, dtype=float)
    if points.ndim != 1 or points.shape != row.shape or not 0 < middle < len(points) - 1:
        raise ValueError("a band's shape needs one frequency at each vctrl point and a middle point inside them")
    if not np.all(np.isfinite(row)) or np.any(row <= 0) or np.any(np.diff(points) <= 0):
        raise ValueError("a band's frequencies must be finite and positive at rising vctrl points")
    gain = (row[middle - 1] - row[middle + 1]) / (points[middle + 1] - points[middle - 1])
    return row[0] / row[-1] - 1, gain / row[middle]


def measure(folder, corner, data=None):
    """Figures of the ring; `data`, if given, receives the band table and fine ends for the model."""
    folder = pathlib.Path(folder)
    law = bias_law(folder, corner)
    vctrl, table, power, ends = band_table(folder, corner, law)
    if np.any(np.diff(table, axis=1) >= 0):
        raise ValueError("a band does not slow down as vctrl rises")
    if np.any(np.diff(table, axis=0) >= 0):
        raise ValueError("a higher band code is not slower")
    low, high, overlap = coverage(table)
    spans, below, above = fine_ranges(ends)
    step_msb = fine_steps(folder / "fine", corner, law, table[0, MID] * 1e9)
    step_mean = spans / 127
    if data is not None:
        data.update({"vctrl": vctrl, "table_ghz": table, "fine_ends_ghz": ends, "fine_range": spans,
                     "fine_below": below, "fine_above": above, "law": law})
    result = {
        "range_low_ghz": low,
        "range_high_ghz": high,
        "band_overlap_pct": overlap,
        "fine_step_max_pct": max(step_msb, 100 * step_mean.max()),
        "fine_step_63_64_pct": step_msb,
        "fine_range_min_pct": 100 * spans.min(),
        "ring_ref_ghz": table[REFERENCE_BAND, MID],
        "ring_power_mw": power[REFERENCE_BAND, MID],
        "vbn_mid_v": float(vbn_for(law, VCTRL[MID])[0]),
    }
    shapes = np.array([band_shape(vctrl, table[band]) for band in range(8)])
    for band in range(8):
        result[f"band{band}_top_ghz"] = table[band, 0]
        result[f"band{band}_mid_ghz"] = table[band, MID]
        result[f"band{band}_bottom_ghz"] = table[band, -1]
        result[f"band{band}_span_pct"] = 100 * shapes[band, 0]
        result[f"kvco_band{band}_ghz_per_v"] = shapes[band, 1] * table[band, MID]
        result[f"band{band}_relative_gain_per_v"] = shapes[band, 1]
        result[f"fine_range_band{band}_pct"] = 100 * spans[band]
    result["band_span_min_pct"] = 100 * shapes[:, 0].min()
    result["band_span_max_pct"] = 100 * shapes[:, 0].max()
    result["relative_gain_min_per_v"] = shapes[:, 1].min()
    result["relative_gain_max_per_v"] = shapes[:, 1].max()
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "/tmp/ring_bench"))
    args = parser.parse_args()
    for name, value in measure(args.dir, args.corner).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
