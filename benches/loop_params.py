import argparse
import json
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import beta_bench  # noqa: E402
import blocks  # noqa: E402
import channels as channel_figures  # noqa: E402
import divider_bench  # noqa: E402
import pfd_bench  # noqa: E402
import pump_bench  # noqa: E402
import ring_bench  # noqa: E402
from lynlock import model, spice  # noqa: E402

F_REF = 250e6
BANDS = 8
CHANNEL_KEYS = ("n", "band", "vctrl", "trim", "mode")
PRESET_KEYS = ("trim", "law", "table")
MODES = ("injection", "fallback")


def check_channels(channels):
    if not channels:
        raise ValueError("no loop channels were given")
    checked = []
    for index, channel in enumerate(channels):
        missing = [key for key in CHANNEL_KEYS if key not in channel]
        if missing:
            raise ValueError(f"channel {index} lacks {missing}")
        if channel["mode"] not in MODES:
            raise ValueError(f"channel {index} has mode {channel['mode']!r}, not one of {MODES}")
        if channel["n"] not in model.CHANNELS:
            raise ValueError(f"channel {index} has N = {channel['n']}")
        if not 0 <= int(channel["band"]) < BANDS:
            raise ValueError(f"channel {index} has band {channel['band']}")
        kept = {key: channel[key] for key in CHANNEL_KEYS}
        if "frequency_hz" in channel:
            kept["frequency_hz"] = float(channel["frequency_hz"])
        checked.append(kept)
    if not any(channel["mode"] == "injection" for channel in checked):
        raise ValueError("no injection channel, so the pull curve cannot be measured")
    return checked


def check_presets(presets_data):
    missing = [key for key in PRESET_KEYS if key not in presets_data]
    if missing:
        raise ValueError(f"the presets' data lacks {missing}")
    points, table = presets_data["table"]
    points = np.asarray(points, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, points.size) or points.size < 2:
        raise ValueError(f"the presets' band table is {table.shape}, not {BANDS} bands of {points.size} points")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table, axis=1) >= 0):
        raise ValueError("the presets' band table holds a band that does not slow as vctrl rises")
    return points, table


def fine_ends(folder, corner, law, band, vctrl, frequency):
    """Ring frequency (GHz) at codes 0, 64 and 127 in one band at the channel's vctrl.

    The codes run in that order, so that a bit is only ever turned on, and the run
    is sized by the ring bench from the band's frequency in the presets' table."""
    vbps = np.full(3, float(vctrl))
    rows = ring_bench.sized(folder, corner, f"fine_b{band}_{corner}", vbps, ring_bench.vbn_for(law, vbps), [band] * 3,
                            [0, ring_bench.FINE_MID, ring_bench.FINE_TOP], frequency * np.array([1.02, 1.0, 0.98]))
    return rows[:, 0]


def anchored_table(points, table, channels):
    """The band table through the loop deck's own frequency at each channel's band and vctrl (fine code at
    mid-scale), and the table's error there before the correction.

    Each anchor's vctrl joins the table's points, so the corrected row passes exactly through it. A band with one
    anchor is scaled by one ratio, a band with two by a ratio linear in vctrl between them and held outside."""
    anchors = {}
    for channel in channels:
        if "frequency_hz" in channel:
            anchors.setdefault(int(channel["band"]), {})[float(channel["vctrl"])] = channel["frequency_hz"]
    points = np.asarray(points, dtype=float)
    table = np.asarray(table, dtype=float)
    if not anchors:
        return points, table, {}
    grid = np.unique(np.concatenate([points, [v for band in anchors.values() for v in band]]))
    if grid[0] < points[0] or grid[-1] > points[-1]:
        raise ValueError("a channel's vctrl lies outside the band table")
    rows = np.array([np.interp(grid, points, row) for row in table])
    offsets = {}
    for band, measured in anchors.items():
        where = np.array(sorted(measured))
        ratios = np.array([measured[v] / (1e9 * np.interp(v, points, table[band])) for v in where])
        for v, ratio in zip(where, ratios):
            offsets[(band, v)] = 1 / ratio - 1
        rows[band] *= np.interp(grid, where, ratios)
    return grid, rows, offsets


def fine_table(measured, points, table):
    """Fine span of every band from the bands measured, and which bands were measured.

    The fine bank is the same in every band, so its relative span falls as the
    band's capacitance grows. A band not measured takes the span of the nearest
    measured band scaled by the two bands' frequency ratio at mid-window. The
    ring bench's eight bands follow this within 2% between neighbours from band
    1 up, and within 8% from band 0 to band 1."""
    if not measured:
        raise ValueError("no band's fine range was measured")
    middle = np.asarray(table)[:, len(points) // 2]
    spans = {}
    for band, ends in measured.items():
        span, _, _ = ring_bench.fine_ranges(np.atleast_2d(ends))
        spans[band] = float(span[0])
    result = []
    for band in range(BANDS):
        nearest = min(spans, key=lambda measured_band: (abs(measured_band - band), measured_band))
        result.append(spans[nearest] * middle[band] / middle[nearest])
    return result, sorted(spans)


def pull_case(cases):
    """The case whose fast-side hold is least, as the blocks bench keeps it."""
    return min(cases, key=lambda case: case["hold_early"])


def assemble(corner, points, table, fine, pump, pfd, divider, cases):
    """The model's inputs from what each bench measured in this folder."""
    inputs = {"corner": corner, "f_ref_hz": F_REF,
              "vctrl_points_v": [float(v) for v in points],
              "band_hz": [[float(f) * 1e9 for f in row] for row in table],
              "fine_step": [span / 127 for span in fine], "fine_range": list(fine)}

    inputs |= {"vctrl_preset_v": pump["preset_v"], "pump_window_v": list(pump["window_v"]), "icp_a": pump["icp_a"],
               "icp_vctrl_v": [float(v) for v in pump["icp_vctrl_v"]],
               "icp_curve_a": [float(i) for i in pump["icp_curve_a"]],
               "prop_resistance_ohm": pump["prop_resistance_ohm"], "loop_cap_f": pump["loop_cap_f"],
               "droop_v_per_s": pump["droop_v_per_s"], "ring_gain_vbp_ratio": pump["ring_gain_vbp_ratio"],
               "vctrl_window_v": list(channel_figures.usable_window(pump["window_v"], points))}

    figures = pfd | divider
    inputs["loop_delay_s"] = blocks.loop_delay(figures)

    worst = pull_case(cases)
    phase, shift = beta_bench.pull_curve(worst)
    inputs["pull_phase_s"] = [float(v) for v in phase]
    inputs["pull_shift_s"] = [float(v) for v in shift]
    inputs["pull_channel"] = int(worst["n"])
    inputs["pull_band"] = int(worst["band"])
    inputs["beta_early"] = min(case["beta_early_low"] for case in cases)
    inputs["beta_late"] = min(case["beta_late_low"] for case in cases)
    inputs["hold_early"] = min(case["hold_early"] for case in cases)
    inputs["hold_late"] = min(case["hold_late"] for case in cases)

    windows = blocks.window_in_ring_phase(cases, figures)
    inputs["delta_s"] = max(delta for delta, _ in windows)
    inputs["t_off_s"] = max((offset for _, offset in windows), key=abs)

    # the comparison reads fb - ref_mark, which follows the ring's phase at the marker's slope with injection
    inputs["marker_slope"] = float(worst["marker_slope"])
    inputs["window_centre_s"] = 0.5 * (pfd["window_delta_late_ps"] - pfd["window_delta_early_ps"]) * 1e-12
    model.CornerParameters.from_dict(inputs)
    return inputs


def measure(folder, corner, channels, presets_data, noise=None):
    """Model inputs of this corner for the loop's channels, written to <folder>/model_inputs.json.

    The trim, replica law and band table come from the presets of the same run.
    The ring noise is measured at tt unless `noise` says otherwise."""
    import noise_bench

    folder = pathlib.Path(folder)
    channels = check_channels(channels)
    points, table = check_presets(presets_data)
    law = presets_data["law"]
    noise = corner == "tt" if noise is None else noise
    injection = {(c["n"], int(c["band"])): c for c in channels if c["mode"] == "injection"}
    # a band shared by two channels takes its fine range at the injection channel's vctrl, where the code moves
    bands = {int(c["band"]): float(c["vctrl"]) for c in sorted(channels, key=lambda c: c["mode"] == "injection")}

    pump = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        # the reset pulses and the start-up and preset settling are the blocks bench's, and the model takes nothing
        # from them
        pump_job = pool.submit(pump_bench.measure, folder / "pump", corner, pump, model_only=True)
        # the loop reads the detector's window and delays; its sense and hold are the blocks bench's
        pfd_job = pool.submit(pfd_bench.measure, folder / "pfd", corner, pfd_bench.WINDOW_PS)
        ends_jobs = {band: pool.submit(fine_ends, folder / f"ring_b{band}", corner, law, band, vctrl,
                                       float(np.interp(vctrl, points, table[band])) * 1e9)
                     for band, vctrl in bands.items()}
        case_jobs = [pool.submit(beta_bench.channel_case, folder / f"beta_n{n}_b{band}", corner, n, band,
                                 float(c["vctrl"]), int(c["trim"]), basin=beta_bench.BASIN_TARGETS)
                     for (n, band), c in injection.items()]
        # the loop reads the divider's delay alone, at the preset vctrl; its counting is the blocks bench's
        pump_job.result()
        # the noise run is for the FoM with injection, so it runs at the injection channels' N alone; it
        # takes their bands from the presets' table and puts them on frequency itself
        ring = {"vctrl": points, "table_ghz": table, "law": law}
        noise_n = tuple(sorted({n for n, _ in injection}, reverse=True))
        noise_job = pool.submit(noise_bench.measure, folder / "noise", corner, ring, pump, True,
                                noise_n) if noise else None
        divider = divider_bench.path_delay(folder / "divider", corner, pump["preset_v"])
        if divider["div_typical_counts_ok"] != 1.0:
            raise spice.SimulationError(f"the divider miscounted N = 18 at 4.5 GHz at {corner}, "
                                        "so its delay means nothing")
        pfd = pfd_job.result()
        ends = {band: job.result() for band, job in ends_jobs.items()}
        cases = [job.result() for job in case_jobs]
        ring_noise = None
        if noise_job:
            try:
                ring_noise = noise_bench.ring_noise(noise_job.result())
            except (ValueError, RuntimeError) as error:
                print(f"note: the noise bench failed, so the comparison gives no fom_db: {error}")

    fine, measured = fine_table(ends, points, table)
    grid, rows, offsets = anchored_table(points, table, channels)
    inputs = assemble(corner, grid, rows, fine, pump, pfd, divider, cases)
    inputs["fine_bands_measured"] = measured
    inputs["table_corrections"] = [{"band": band, "vctrl_v": v, "offset": offset}
                                   for (band, v), offset in sorted(offsets.items())]
    if ring_noise is not None:
        inputs["ring_noise"] = ring_noise
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_inputs.json").write_text(json.dumps(inputs, indent=1) + "\n")
    return inputs


def main():
    import presets

    parser = argparse.ArgumentParser(description="the loop's own model inputs at one corner")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", required=True)
    parser.add_argument("--channel", action="append", required=True,
                        help="mode:n:band:vctrl, for example injection:18:2:0.2208")
    parser.add_argument("--trim", type=int, required=True, help="pulse-width trim of the presets")
    parser.add_argument("--parallel", type=int, default=1)
    args = parser.parse_args()

    folder = pathlib.Path(args.dir)
    spice.limit_runs(args.parallel)
    header = spice.header(args.corner)
    law, points, rows = presets.ring_model(folder / "preset_ring", header, args.corner)
    channels = []
    for text in args.channel:
        mode, n, band, vctrl = text.split(":")
        channels.append({"mode": mode, "n": int(n), "band": int(band), "vctrl": float(vctrl), "trim": args.trim})
    before = spice.effort["iterations"]
    inputs = measure(folder / "params", args.corner, channels,
                     {"trim": args.trim, "law": law, "table": presets.band_table(points, rows)})
    print(f"loop_params_ngspice_iterations = {spice.effort['iterations'] - before}")
    print(f"wrote {folder / 'params' / 'model_inputs.json'} with {len(inputs)} keys")


if __name__ == "__main__":
    main()
