import argparse
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lynlock import measure as metrics, spice  # noqa: E402

VCTRL = (0.19, 0.21, 0.23, 0.25, 0.27)
MID = 2
REFERENCE_BAND = 3
FINE_MID = 64
CODE_NAMES = ["band0", "band1", "band2"] + [f"fine{k}" for k in range(7)]
START = 2.0e-9

# share of a ring node's swing that reaches each bit's switch node while the bit is off
COUPLING = {"band0": 0.95, "band1": 0.95, "band2": 0.95, "fine0": 0.13, "fine1": 0.18, "fine2": 0.24,
            "fine3": 0.33, "fine4": 0.43, "fine5": 0.54, "fine6": 0.66}
SETTLE = 0.3e-9
FINE_SETTLE = 2.5e-9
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
.dc vbn 0.2 {vdd:.4f} 0.002 vbp 0.15 0.325 0.01
"""
    data = spice.run(deck, folder, f"replica_{corner}", ["v(low)", "i(vsupply)"])
    sweep, low, current = data["v-sweep"], data["v(low)"], -data["i(vsupply)"]
    starts = np.concatenate(([0], np.where(np.diff(sweep) < 0)[0] + 1, [len(sweep)]))
    points = 0.15 + 0.01 * np.arange(len(starts) - 1)
    if len(points) < 17:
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


def hold_time(band, law):
    """Segment length for a band, long enough for two periods at the slow end.

    The lengths suit a replica current of 90 uA at the slow end of the window,
    and a corner with less current gets proportionally longer segments."""
    valid = np.isfinite(law[:, 2])
    current = np.interp(VCTRL[-1], law[valid, 0], law[valid, 2]) if valid.any() else np.nan
    if not current > 0:
        raise ValueError(f"the replica gives no stage current at vbp = {VCTRL[-1]} V")
    return (1.2e-9 + 0.3e-9 * band) * max(1.0, 90e-6 / current)


def codes_for(band, fine):
    return [(band >> k) & 1 for k in range(3)] + [(fine >> k) & 1 for k in range(7)]


def holds_for(hold, count):
    """Segment lengths after the start-up, from one length or a list of them."""
    holds = [hold] * (count - 1) if np.isscalar(hold) else list(hold)
    if len(holds) != count - 1:
        raise ValueError(f"{len(holds)} segment lengths for {count - 1} segments after the start-up")
    return holds


def pwl(levels, hold, edge=20e-12):
    points = [(0.0, levels[0])]
    t = START
    for level, length in zip(levels[1:], holds_for(hold, len(levels))):
        points += [(t, points[-1][1]), (t + edge, level)]
        t += length
    return "pwl(" + " ".join(f"{a:.5g} {b:.5f}" for a, b in points) + ")"


def deck(corner, vbps, vbns, band_codes, fine_codes, hold, step="2p"):
    """The ring loaded as in the loop, with vbp, vbn and the codes stepped
    together every `hold` after a start-up of START."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    stop = float(f"{START + sum(holds_for(hold, len(vbps))):.5g}")
    text = header + netlist() + f"vsupply vdd 0 {vdd}\n"
    text += f"vbp vbp 0 {pwl(list(vbps), hold)}\nvbn vbn 0 {pwl(list(vbns), hold)}\n"
    bits = np.array([codes_for(b, f) for b, f in zip(band_codes, fine_codes)])
    for k, name in enumerate(CODE_NAMES):
        text += f"v{name} {name} 0 {pwl(list(vdd * bits[:, k]), hold)}\n"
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
    text += f".tran {step} {round(stop * 1e12) * 1e-12 + 50.3e-12:.7g}\n"
    return text, stop, vdd


def stepped(folder, corner, name, vbps, vbns, band_codes, fine_codes, hold, step="2p", settle=SETTLE):
    """Frequency, s3 lag and supply power for every segment of one run.

    `hold` and `settle` may each be one value or one per segment after the start-up."""
    text, stop, vdd = deck(corner, vbps, vbns, band_codes, fine_codes, hold, step)
    data = spice.run(text, folder, name, ["v(s1p)", "v(s1n)", "v(s3p)", "v(s3n)", "i(vsupply)"], stop=stop)
    time = data["time"]
    s1 = data["v(s1p)"] - data["v(s1n)"]
    s3 = data["v(s3p)"] - data["v(s3n)"]
    holds = holds_for(hold, len(vbps))
    settles = holds_for(settle, len(vbps))
    ends = START + np.concatenate(([0.0], np.cumsum(holds)))
    rows = []
    for k in range(len(vbps)):
        end = ends[k]
        length = START if k == 0 else holds[k - 1]
        begin = end - length + min(settles[max(k - 1, 0)], length / 2)
        frequency, lag = cycle(time, s1, s3, begin, end)
        if not 0.15 < lag < 0.35:
            raise ValueError(f"{name}: segment {k} runs in a harmonic mode (s3 lags s1 by {lag:.2f} periods)")
        window = (time > begin) & (time < end)
        swing = np.ptp(data["v(s1p)"][window])
        if swing < 0.1:
            raise ValueError(f"{name}: segment {k} swings only {swing * 1e3:.0f} mV")
        power = metrics.power(time, data["i(vsupply)"], vdd, begin, end)
        rows.append((frequency, lag, power * 1e3))
    return np.array(rows)


def band_table(folder, corner, law=None, fine_ends=False):
    """Frequency (GHz) of every band at each vctrl point of VCTRL, fine at mid-scale.

    Returns (vctrl points, table[band][point], power in mW [band][point]). With
    `fine_ends` every run goes on to codes 127 and 0 at the middle point, and a
    fourth item gives the frequencies (GHz) of codes 0, 64 and 127 in each band."""
    folder = pathlib.Path(folder)
    if law is None:
        law = bias_law(folder, corner)
    vctrl = list(VCTRL) + ([VCTRL[MID]] * 2 if fine_ends else [])
    fines = [FINE_MID] * len(VCTRL) + ([0, 127] if fine_ends else [])
    vbns = vbn_for(law, np.array(vctrl))

    # Code 0 comes before 127 because turning every bit off at once stalled trap at ss_hot,
    # and it waits for the switch node of bit 6 to charge back to vdd.
    def one(band):
        hold = hold_time(band, law)
        holds = [hold] * (len(VCTRL) - 1) + ([hold + FINE_SETTLE, hold + 0.5e-9] if fine_ends else [])
        settles = [SETTLE] * (len(VCTRL) - 1) + ([FINE_SETTLE, 0.5e-9] if fine_ends else [])
        return stepped(folder / f"band{band}", corner, f"band{band}_{corner}", vctrl, vbns, [band] * len(vctrl),
                       fines, holds, settle=settles)

    # each run gets its own folder, as the runner rewrites .spiceinit on every call
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(one, range(8)))
    table = np.array([r[:len(VCTRL), 0] for r in rows])
    power = np.array([r[:len(VCTRL), 2] for r in rows])
    if not fine_ends:
        return np.array(VCTRL), table, power
    ends = np.array([[r[-2, 0], r[MID, 0], r[-1, 0]] for r in rows])
    return np.array(VCTRL), table, power, ends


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


def fine_steps(folder, corner, law):
    """The 63 to 64 step in band 0, the bank's largest step at the band's smallest capacitance,
    taken against the mean of its neighbours (codes 64, 63, 64), in percent of the frequency
    at code 64. Every segment waits 2.5 ns for the switch node of a bit just turned off."""
    fines = [64, 64, 63, 64]
    vbp = [VCTRL[MID]] * len(fines)
    rows = stepped(folder, corner, f"fine_{corner}", vbp, vbn_for(law, np.array(vbp)), [0] * len(fines), fines,
                   4.0e-9, settle=FINE_SETTLE)
    f = rows[:, 0]
    if not f[1] < f[2] > f[3]:
        raise ValueError(f"code 63 is not faster than code 64 in band 0: {f}")
    return 100 * abs(f[2] - (f[1] + f[3]) / 2) / f[3]


def measure(folder, corner, data=None):
    """Figures of the ring; `data`, if given, receives the band table and fine ends for the model."""
    folder = pathlib.Path(folder)
    law = bias_law(folder, corner)
    vctrl, table, power, ends = band_table(folder, corner, law, fine_ends=True)
    if np.any(np.diff(table, axis=1) >= 0):
        raise ValueError("a band does not slow down as vctrl rises")
    if np.any(np.diff(table, axis=0) >= 0):
        raise ValueError("a higher band code is not slower")
    low, high, overlap = coverage(table)
    spans, below, above = fine_ranges(ends)
    step_msb = fine_steps(folder, corner, law)
    step_mean = spans / 127
    if data is not None:
        data.update({"vctrl": vctrl, "table_ghz": table, "fine_ends_ghz": ends, "fine_range": spans,
                     "fine_below": below, "fine_above": above})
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
    for band in range(8):
        result[f"band{band}_top_ghz"] = table[band, 0]
        result[f"band{band}_mid_ghz"] = table[band, MID]
        result[f"band{band}_bottom_ghz"] = table[band, -1]
        result[f"band{band}_span_pct"] = 100 * (table[band, 0] / table[band, -1] - 1)
        result[f"kvco_band{band}_ghz_per_v"] = (table[band, MID - 1] - table[band, MID + 1]) / (VCTRL[MID + 1] - VCTRL[MID - 1])
        result[f"fine_range_band{band}_pct"] = 100 * spans[band]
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
