import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loop
from lynlock import measure, spice

PRE_CYCLES = 3
VCTRL_PROBE = 0.01
FREQUENCY_TOLERANCE = 2e-4


def table_setting(common, corner, target, substitutes):
    """Band whose vctrl span holds the channel nearest its middle, and the vctrl the ring table gives there."""
    if "ring" in substitutes:
        for band in range(8):
            scale = 1 - 0.06 * band
            vctrl = 0.3 + (4.5e9 - target / scale) / 2.5e9
            if 0.15 <= vctrl <= 0.45:
                return band, vctrl
        raise spice.SimulationError(f"no behavioural band reaches {target / 1e9:.3f} GHz")
    points, table = common["table"]
    best = None
    for band, row in enumerate(table * 1e9):
        low, high = min(row), max(row)
        if not low <= target <= high:
            continue
        centre = abs(np.log(target / np.sqrt(low * high)))
        if best is None or centre < best[0]:
            order = np.argsort(row)
            best = (centre, band, float(np.interp(target, row[order], points[order])))
    if best is None:
        raise spice.SimulationError(f"no band of the ring reaches {target / 1e9:.3f} GHz at {corner}")
    return best[1], best[2]


def common_presets(folder, corner, substitutes):
    """What both runs of a corner share: the ring's band table and bias law, the receiver's trip point and the trim."""
    folder = pathlib.Path(folder)
    common = {"trim": trim_code(folder / "trim", corner, substitutes)}
    if "ring" not in substitutes:
        import ring_bench
        common["law"] = ring_bench.bias_law(folder / "ring", corner)
        points, table, _ = ring_bench.band_table(folder / "ring", corner, common["law"])
        common["table"] = (points, table)
    if "receiver" not in substitutes:
        common["trip"] = receiver_trip(folder / "receiver", corner)
    return common


def trim_code(folder, corner, substitutes):
    if "pulser" in substitutes or "ring" in substitutes:
        return 0
    import beta_bench
    return beta_bench.test_trim(folder, corner)


def start_lines(common, corner, band, vctrl, substitutes):
    """Initial values for a run from rest (uic).

    The whole loop has no reliable operating point (the TSPC and PFD latches
    have several, and the self-biased receiver and buffers sit at their trip
    points), so each run starts from rest with the slow nodes set here: the
    ring in motion, the bias lines at the replica's law, and the self-biased
    inputs at their trip points."""
    vdd = spice.supply(spice.header(corner))
    if "ring" in substitutes:
        return ""
    import ring_bench
    vbn = float(ring_bench.vbn_for(common["law"], vctrl)[0])
    lines = ring_bench.ic_lines(vdd, vctrl, band, 64, prefix="xtop.xring.")
    lines = re.sub(r"v\((s[13][pn])\)", r"v(xtop.\1)", lines)
    lines += f".ic v(xtop.vbp)={vctrl:.4f} v(xtop.vbn)={vbn:.4f}\n"
    if "buffer" not in substitutes:
        lines += "".join(f".ic v(xtop.{name}.g{side})={vdd / 2:.4f}\n" for name in ("xbufdiv", "xbufout") for side in "pn")
    if "receiver" not in substitutes:
        trip = common["trip"]
        # just below the trip point, so that ref_clk starts low and the first reference edge is seen
        lines += f".ic v(xtop.xreceiver.a)={trip - 0.005:.4f} v(xtop.xreceiver.b)={trip + 0.05:.4f}\n"
    return lines


def receiver_trip(folder, corner):
    """The receiver's self-biased input level, from its own operating point."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    text = "\n".join(["receiver bias", header, spice.netlist(["receiver"]), f"vsupply vdd 0 {vdd}",
                      "vinput ref_in 0 0", "xreceiver ref_in ref_clk vdd 0 receiver",
                      f".nodeset v(ref_clk)={vdd / 2:.4f}", ".dc vinput 0 0.001 0.001"])
    data = spice.run(text, folder, "receiver_trip", ["v(xreceiver.a)"])
    return float(data["v(xreceiver.a)"][0])


def trial(folder, name, corner, n, band, vctrl, common, substitutes, vdd):
    """A short run with the pump parked and injection off: ring frequency and first edges."""
    start = loop.RELEASE + 2e-9
    stop = start + (PRE_CYCLES + 0.5) * loop.T_REF
    loop.link_logic(folder / name)
    lines = start_lines(common, corner, band, vctrl, substitutes)
    text = loop.deck(corner, "preset", n, band, vctrl, start, stop, substitutes, trim=common["trim"], start=lines)
    waves = spice.run(text, folder / name, "preset", loop.SIGNALS, stop=stop)
    output = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    marks = measure.crossings(waves["time"], waves["v(xtop.ref_mark)"], vdd / 2)
    marks = marks[marks > start]
    feedback = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2)
    feedback = feedback[feedback > loop.RELEASE]
    if len(feedback) < 2 or len(marks) < 2:
        raise spice.SimulationError(f"preset run {name}: {len(feedback)} feedback and {len(marks)} reference edges")
    return measure.frequency(output[output > loop.RELEASE]), marks[0] - start, feedback[0]


def loop_presets(folder, corner, n, substitutes, common):
    """Codes, vctrl and the reference's start time for a loop run.

    Two short runs of the whole loop with the pump parked find the vctrl that
    puts the ring at N times the reference through the pump's own bias
    generator. A third, at that vctrl, finds where the divider's first edge
    falls, and the reference is then placed so that the first feedback edge
    lags the first ref_mark edge by an eighth of the output period."""
    folder = pathlib.Path(folder)
    target = n * loop.F_REF
    vdd = spice.supply(spice.header(corner))
    band, vctrl = table_setting(common, corner, target, substitutes)

    with ThreadPoolExecutor(max_workers=2) as pool:
        probes = [vctrl, vctrl + VCTRL_PROBE]
        found = list(pool.map(lambda item: trial(folder, f"probe{item[0]}", corner, n, band, item[1], common, substitutes, vdd),
                              enumerate(probes)))
    frequencies = [result[0] for result in found]
    slope = (frequencies[1] - frequencies[0]) / VCTRL_PROBE
    if slope >= 0:
        raise spice.SimulationError(f"ring frequency does not fall with vctrl ({frequencies[0]:.4g} to {frequencies[1]:.4g} Hz)")
    vctrl = vctrl + (target - frequencies[0]) / slope

    frequency, mark_delay, first_feedback = trial(folder, "aligned", corner, n, band, vctrl, common, substitutes, vdd)
    if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
        vctrl += (target - frequency) / slope
        frequency, mark_delay, first_feedback = trial(folder, "aligned2", corner, n, band, vctrl, common, substitutes, vdd)

    # first feedback edge an eighth of a period after the first ref_mark edge, so
    # that the tri-state detector pairs the edges of the same cycle from the start
    ref_start = first_feedback - 1 / (8 * target) - mark_delay
    if ref_start < 0.2e-9:
        raise spice.SimulationError(f"first feedback edge at {first_feedback * 1e9:.3f} ns leaves no room for the reference")
    return {"band": band, "vctrl": vctrl, "ref_start": ref_start, "trim": common["trim"],
            "start": start_lines(common, corner, band, vctrl, substitutes),
            "preset_error_ppm": (frequency / target - 1) * 1e6}
