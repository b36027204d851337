import pathlib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import loop_deck
from lynlock import measure, spice

TRIAL_TAIL = 3.5e-9
TRIAL_REFERENCE = loop_deck.RELEASE + 2e-9
ALIGN_TAIL = 0.6e-9
FREQUENCY_TOLERANCE = 2e-4
TRIALS = 4


def table_setting(common, corner, target, substitutes):
    """Band whose vctrl span holds the channel nearest its middle, the vctrl the ring table gives there, and the
    ring's gain (Hz/V) at that point."""
    if "ring" in substitutes:
        for band in range(8):
            scale = 1 - 0.06 * band
            vctrl = 0.3 + (4.5e9 - target / scale) / 2.5e9
            if 0.15 <= vctrl <= 0.45:
                return band, vctrl, -2.5e9 * scale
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
            vctrl = float(np.interp(target, row[order], points[order]))
            gain = float(np.gradient(row, points)[min(np.searchsorted(points, vctrl), len(points) - 1)])
            best = (centre, band, vctrl, gain)
    if best is None:
        raise spice.SimulationError(f"no band of the ring reaches {target / 1e9:.3f} GHz at {corner}")
    return best[1], best[2], best[3]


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


def trim_code(folder, corner):
    """The pulse-width trim chosen as at test by the beta bench's own procedure, with the test's ring model for reuse."""
    import beta_bench
    test = beta_bench.test_result(folder, corner)
    return int(test["code"]), (test["law"], test["points"], test["rows"])


def common_presets(folder, corner, substitutes):
    """What every run of a corner needs: the trim, the replica law, the band table and the receiver's trip."""
    import beta_bench
    folder = pathlib.Path(folder)
    header = spice.header(corner)
    same = beta_bench.conditions(header) == beta_bench.conditions(beta_bench.test_header(corner))
    common = {"trim": 0}
    ring = "ring" not in substitutes
    with ThreadPoolExecutor(max_workers=3) as pool:
        trim = None if "pulser" in substitutes or not ring else pool.submit(trim_code, folder / "trim", corner)
        model = pool.submit(ring_model, folder / "ring", header, corner) if ring and not (same and trim) else None
        trip = None if "receiver" in substitutes else pool.submit(loop_deck.receiver_trip, folder / "receiver", corner)
        if trim:
            common["trim"], test_model = trim.result()
        if ring:
            common["law"], points, rows = model.result() if model else test_model
            common["table"] = band_table(points, rows)
        if trip:
            common["trip"] = trip.result()
    return common


def run_start(common, corner, band, fine, vctrl, substitutes):
    return loop_deck.start_lines(corner, band, fine, vctrl, common.get("law"), common.get("trip", 0.0), substitutes)


def trial(folder, corner, mode, n, band, fine, vctrl, common, substitutes, stop):
    """The run's own deck from rest with the reference held back until after the divider's first edge.

    Returns the ring frequency after the release, the delay from the reference source's first edge to ref_mark,
    and the time of the first feedback edge."""
    vdd = spice.supply(spice.header(corner))
    folder = pathlib.Path(folder)
    if mode == "injection":
        loop_deck.link_logic(folder)
    start = run_start(common, corner, band, fine, vctrl, substitutes)
    text = loop_deck.deck(corner, mode, n, band, vctrl, TRIAL_REFERENCE, stop, substitutes, fine=fine,
                          trim=common["trim"], start=start, wake=stop)
    waves = spice.run(text, folder, "trial", loop_deck.SIGNALS, stop=stop)
    output = measure.crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    marks = measure.crossings(waves["time"], waves["v(xtop.ref_mark)"], vdd / 2)
    marks = marks[marks > TRIAL_REFERENCE]
    feedback = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2)
    feedback = feedback[feedback > loop_deck.RELEASE]
    if not len(feedback) or not len(marks) or feedback[0] > TRIAL_REFERENCE:
        raise spice.SimulationError(f"trial in {folder}: {len(feedback)} feedback and {len(marks)} reference edges, "
                                    "or the divider's first edge after the reference")
    return {"frequency": measure.frequency(output[output > loop_deck.RELEASE]), "mark_delay": marks[0] - TRIAL_REFERENCE,
            "first_feedback": feedback[0]}


def channel_presets(folder, corner, n, common, substitutes, runs):
    """Band, vctrl and the reference's start time for every run of one channel.

    `runs` maps each run's name to its mode, fine code and phase step (a share of the output period, positive
    when the ring is late). Preset runs of the whole loop with the pump parked put the ring at N times the
    reference at mid-scale fine code, through the pump's own bias generator. Each run then gets an alignment
    trial of its own deck, codes and start state, because the divider's prescaler is not reset and takes its phase
    from how the ring starts up. The reference is placed so that the run's first feedback edge lags its first
    ref_mark edge by the step."""
    folder = pathlib.Path(folder)
    target = n * loop_deck.F_REF
    band, vctrl, gain = table_setting(common, corner, target, substitutes)
    frequency_stop = TRIAL_REFERENCE + TRIAL_TAIL
    align_stop = TRIAL_REFERENCE + ALIGN_TAIL

    # a fallback run at mid-scale is the probe's own deck until the pump wakes
    shared = [name for name, (mode, fine, _) in runs.items() if mode == "fallback" and fine == loop_deck.FINE_MID]
    history = []
    for attempt in range(TRIALS):
        found = trial(folder / f"probe{attempt}", corner, "preset", n, band, loop_deck.FINE_MID, vctrl, common,
                      substitutes, frequency_stop)
        history.append((vctrl, found["frequency"]))
        error = found["frequency"] / target - 1
        if abs(error) <= FREQUENCY_TOLERANCE:
            break
        if len(history) > 1:
            (v0, f0), (v1, f1) = history[-2:]
            if f1 != f0:
                gain = (f1 - f0) / (v1 - v0)
        if gain >= 0:
            raise spice.SimulationError(f"ring frequency does not fall with vctrl (gain {gain:.3g} Hz/V)")
        vctrl += (target - found["frequency"]) / gain
    else:
        raise spice.SimulationError(f"the preset runs left the ring {error * 1e6:.0f} ppm off N f_ref at N = {n}")

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(trial, folder / name, corner, mode, n, band, fine, vctrl, common, substitutes,
                                  align_stop)
                for name, (mode, fine, _) in runs.items() if name not in shared}
        aligned = {name: job.result() for name, job in jobs.items()} | {name: found for name in shared}

    settings = {}
    for name, (mode, fine, step) in runs.items():
        found = aligned[name]
        ref_start = found["first_feedback"] - step / target - found["mark_delay"]
        if ref_start < loop_deck.RELEASE + 0.1e-9:
            raise spice.SimulationError(f"{name}: first feedback edge at {found['first_feedback'] * 1e9:.3f} ns leaves "
                                        "no room for the reference after the release")
        settings[name] = {"band": band, "vctrl": vctrl, "ref_start": ref_start, "trim": common["trim"], "fine": fine,
                          "start": run_start(common, corner, band, fine, vctrl, substitutes),
                          "preset_error_ppm": error * 1e6, "first_feedback": found["first_feedback"]}
    return settings
