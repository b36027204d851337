import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import channels  # noqa: E402
import loop_deck  # noqa: E402
from lynlock import measure, spice  # noqa: E402

FREQUENCY_TOLERANCE = 1e-4
# From their start state the bias lines take about 10 ns to settle with the ring running: at ss_hot vbn
# creeps up 0.1 mV and the ring speeds up by 750 ppm, so a probe read before 6 ns set the loop's ring
# 1238 ppm fast of N f_ref. The probe is read from 12 ns on.
PROBE_STOP = 16e-9
PROBE_FIT = 4e-9
PROBES = 4
TRIAL_TAIL = 0.4e-9
# the trial's frequency is read over the periods just before the entry, after the band write's transient
TRIAL_FIT = 2 * loop_deck.T_REF
# the ring's band follows the band write one reference edge later, through the receiver and the logic
BAND_SETTLE = 0.5e-9
START_SETTLE = 0.3e-9


def table_setting(common, corner, target, substitutes):
    """Band that the sequencer keeps for the channel (needed vctrl nearest the window's centre), the vctrl the ring
    table gives there, and the ring's gain (Hz/V) at that point."""
    if "ring" in substitutes:
        for band in range(8):
            scale = 1 - 0.06 * band
            vctrl = 0.3 + (4.5e9 - target / scale) / 2.5e9
            if 0.15 <= vctrl <= 0.45:
                return band, vctrl, -2.5e9 * scale
        raise spice.SimulationError(f"no behavioural band reaches {target / 1e9:.3f} GHz")
    points, table = common["table"]
    try:
        band, vctrl = channels.keep_band(points, table * 1e9, target, (points[0], points[-1]))
    except ValueError as error:
        raise spice.SimulationError(f"{error} at {corner}") from None
    return band, vctrl, channels.gain_at(points, table[band] * 1e9, vctrl)


def ring_model(folder, header, tag):
    """Replica law and the ring's frequency (GHz) in every band at three vctrl points.

    The band capacitors are binary, so the period is close to linear in the band code at one vctrl, and two ring
    runs (bands 0 and 4) stand in for the ring bench's eight."""
    import beta_bench
    folder = pathlib.Path(folder)
    law = beta_bench.bias_law(header, folder, f"law_{tag}")
    points, rows = beta_bench.frequency_model(header, law, folder, tag)
    return law, points, rows


def band_table(points, rows):
    import beta_bench
    low, high = beta_bench.MODEL_BANDS
    periods = np.array([rows[low] + (band - low) / (high - low) * (rows[high] - rows[low]) for band in range(8)])
    return points, 1e-9 / periods


def trim_result(folder, corner):
    """The pulse-width trim chosen as at test by the beta bench's own procedure, with the test's ring model."""
    import beta_bench
    test = beta_bench.test_result(folder, corner)
    return int(test["code"]), (test["law"], test["points"], test["rows"]), test


def common_presets(folder, corner, substitutes):
    """What every run of a corner needs: the trim, the replica law, the band table and the receiver's trip."""
    import beta_bench
    folder = pathlib.Path(folder)
    header = spice.header(corner)
    same = beta_bench.conditions(header) == beta_bench.conditions(beta_bench.test_header(corner))
    common = {"trim": 0}
    ring = "ring" not in substitutes
    with ThreadPoolExecutor(max_workers=3) as pool:
        trim = None if "pulser" in substitutes or not ring else pool.submit(trim_result, folder / "trim", corner)
        model = pool.submit(ring_model, folder / "ring", header, corner) if ring and not (same and trim) else None
        trip = None if "receiver" in substitutes else pool.submit(loop_deck.receiver_trip, folder / "receiver", corner)
        if trim:
            common["trim"], test_model, test = trim.result()
            common["trim_test"] = {key: test[key] for key in ("code", "beta", "betas", "early", "late", "nulls", "null",
                                                              "window_offset", "band", "vbp", "period")}
        if ring:
            common["law"], points, rows = model.result() if model else test_model
            common["table"] = band_table(points, rows)
            common["table_from_test"] = model is None
        if trip:
            common["trip"] = trip.result()
    return common


def run_start(common, corner, band, fine, vctrl, substitutes):
    return loop_deck.start_lines(corner, band, fine, vctrl, common.get("law"), common.get("trip", 0.0), substitutes)


def probe(folder, corner, n, band, vctrl, common):
    """Ring frequency at one vctrl in the ring-and-pump deck, fine code at mid-scale."""
    vdd = spice.supply(spice.header(corner))
    start = run_start(common, corner, band, loop_deck.FINE_MID, vctrl, ("receiver",))
    text = loop_deck.ring_pump_deck(corner, n, band, vctrl, PROBE_STOP, trim=common["trim"], start=start)
    waves = spice.run(text, folder, "probe", ["v(clk_out)", "v(xtop.vbn)"], stop=PROBE_STOP)
    output = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    return measure.frequency(output[output > PROBE_STOP - PROBE_FIT])


def on_frequency(folder, corner, n, common, substitutes, scale=1.0, tell=None):
    """Band and the vctrl that put the ring at N f_ref at mid-scale fine code.

    The first probe is at the table's estimate and the second is moved from it along the table's gain. The secant
    through the two probes nearest the target is then taken until a probe lands within the tolerance.

    The table comes from bare ring runs and sits about 1% off the loop deck, by nearly the same ratio in every
    channel of a corner. `scale` is that ratio (the deck's frequency over the table's) as another channel's first
    probe found it, and this channel's first probe aims at N f_ref / scale in the table. `tell`, if given, receives
    this channel's own ratio from its first probe."""
    folder = pathlib.Path(folder)
    target = n * loop_deck.F_REF
    band, vctrl, gain = table_setting(common, corner, target / scale, substitutes)
    gain *= scale
    if "ring" in substitutes:
        if tell:
            tell(1.0)
        return {"band": band, "vctrl": vctrl, "error": 0.0, "probes": []}
    history = []
    for attempt in range(PROBES):
        history.append((vctrl, probe(folder / f"probe{attempt}", corner, n, band, vctrl, common)))
        if attempt == 0 and tell:
            tell(history[0][1] / (target / scale))
        if abs(history[-1][1] / target - 1) <= FREQUENCY_TOLERANCE:
            break
        if len(history) > 1:
            (v0, f0), (v1, f1) = sorted(history, key=lambda item: abs(item[1] - target))[:2]
            gain = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
            vctrl, found = v0, f0
        else:
            found = history[-1][1]
        if gain >= 0:
            raise spice.SimulationError(f"ring frequency does not fall with vctrl at N = {n} ({history})")
        vctrl += (target - found) / gain
    best_vctrl, best = min(history, key=lambda item: abs(item[1] - target))
    error = best / target - 1
    if abs(error) > FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"the probes left the ring {error * 1e6:.0f} ppm off N f_ref at N = {n}")
    return {"band": band, "vctrl": best_vctrl, "error": error, "probes": history}


def trial(folder, corner, mode, n, band, fine, vctrl, common, substitutes):
    """The run's own deck with the logic's writes and entry, up to the divider's first edge after the release.

    It enters acquisition whatever the run's mode, because the pump stays parked there until after that edge, so
    nothing but the band write acts on the ring. It gives the divider clock's edges, the ring's frequency before
    and after the band write takes effect, the divider's clock-to-fb delay and the delay from the entry edge to
    ref_mark."""
    vdd = spice.supply(spice.header(corner))
    folder = pathlib.Path(folder)
    loop_deck.link_logic(folder, loop_deck.LOGIC_VVP)
    start = run_start(common, corner, band, fine, vctrl, substitutes)
    writes = loop_deck.register_writes("fallback", n, band, common["trim"], fine)
    first = loop_deck.earliest_first(len(writes))
    edges = loop_deck.entry_edges(first, len(writes))
    entry = edges[-1]
    stop = np.ceil((first + TRIAL_TAIL) * 1e12) * 1e-12
    text = loop_deck.logic_deck(corner, "fallback", n, band, vctrl, first, [], stop, substitutes, fine=fine,
                                trim=common["trim"], start=start)
    waves = spice.run(text, folder, "trial", [*loop_deck.SIGNALS, "v(xtop.clk_div)", "v(band0)"], stop=stop)
    time = waves["time"]
    released = measure.crossings(time, waves["v(div_rstb)"], vdd / 2)
    released = released[released > entry]
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2)
    marks = measure.crossings(time, waves["v(xtop.ref_mark)"], vdd / 2)
    marks = marks[marks > entry]
    clock = measure.crossings(time, waves["v(xtop.clk_div)"], vdd / 2)
    if not len(released) or not len(marks):
        raise spice.SimulationError(f"trial in {folder}: the divider was not released or ref_mark did not follow "
                                    "the entry edge")
    feedback = feedback[feedback > released[0]]
    if not len(feedback):
        raise spice.SimulationError(f"trial in {folder}: no feedback edge after the release")
    # the band write takes effect on the edge after it
    switch = edges[1] + BAND_SETTLE
    before = clock[(clock > START_SETTLE) & (clock < edges[1])]
    after = clock[(clock > switch) & (clock < entry)]
    output = measure.crossings(time, waves["v(clk_out)"], vdd / 2)
    # before the entry, where the pump is parked as in the injection run; its release moves vbp
    frequency = measure.frequency(output[(output > max(switch, entry - TRIAL_FIT)) & (output < entry)])
    return {"entry": float(entry), "release": float(released[0]), "first_feedback": float(feedback[0]),
            "clock": clock, "divider_delay": float(feedback[0] - clock[clock < feedback[0]][-1]),
            "mark_delay": float(marks[0] - entry), "ratio": measure.frequency(before) / measure.frequency(after),
            "error": frequency / (n * loop_deck.F_REF) - 1}


def placed_first(found, n, start_error):
    """The run's first comparison edge, placed so that its first comparison reads `start_error`.

    The divider's first edge after the release comes N clock edges after the clock edge it counts from and one
    clock-to-fb delay later. Moving every reference edge by a time D moves the band write with them, so the ring
    runs D longer at the reset band's frequency and its later edges move by D (1 - ratio), where ratio is that
    frequency over the channel band's. The error then moves by -ratio D. For a given error the release keeps the
    same place against the edge counted from, whichever edge that is, so of the edges near the entry the one that
    needs the least move is taken."""
    clock = np.asarray(found["clock"])
    first = found["entry"] + loop_deck.T_REF
    best = None
    for k in np.flatnonzero(np.abs(clock - found["entry"]) < loop_deck.T_REF / n * 1.5):
        if k + n >= clock.size:
            continue
        error = clock[k + n] + found["divider_delay"] - first - found["mark_delay"]
        move = (error - start_error) / found["ratio"]
        if best is None or abs(move) < abs(best):
            best = move
    if best is None:
        raise spice.SimulationError("the trial's clock ends before the run's first feedback edge")
    return float(first + best)


def drift(folder, corner, n, band, vctrl, trim, stop, window=4e-9):
    """Frequency error and bias lines of the parked ring over a long ring-and-pump run, one row a window."""
    import beta_bench
    header = spice.header(corner)
    vdd = spice.supply(header)
    folder = pathlib.Path(folder)
    law = beta_bench.bias_law(header, folder, "law")
    start = loop_deck.start_lines(corner, band, loop_deck.FINE_MID, vctrl, law, 0.0, ("receiver",))
    text = loop_deck.ring_pump_deck(corner, n, band, vctrl, stop, trim=trim, start=start)
    waves = spice.run(text, folder, "drift", ["v(clk_out)", "v(vctrl)", "v(xtop.vbp)", "v(xtop.vbn)"], stop=stop)
    output = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    rows = []
    for begin in np.arange(2e-9, stop - window + 1e-12, window):
        inside = output[(output > begin) & (output < begin + window)]
        middle = min(np.searchsorted(waves["time"], begin + window / 2), len(waves["time"]) - 1)
        rows.append((begin, measure.frequency(inside) / (n * loop_deck.F_REF) - 1,
                     *(waves[key][middle] for key in ("v(vctrl)", "v(xtop.vbp)", "v(xtop.vbn)"))))
    return rows


def main():
    import argparse
    parser = argparse.ArgumentParser(description="parked ring in the ring-and-pump deck over a long run")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default="build/ring_pump")
    parser.add_argument("--n", type=int, default=18)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--trim", type=int, default=0)
    parser.add_argument("--stop", type=float, default=40e-9)
    args = parser.parse_args()
    print("start (ns), frequency error (ppm), vctrl, vbp, vbn (V)")
    for begin, error, vctrl, vbp, vbn in drift(args.dir, args.corner, args.n, args.band, args.vctrl, args.trim,
                                               args.stop):
        print(f"{begin * 1e9:5.1f} {error * 1e6:8.1f} {vctrl:.6f} {vbp:.6f} {vbn:.6f}")
    print(f"ring_pump_iterations = {spice.effort['iterations']}")


if __name__ == "__main__":
    main()
