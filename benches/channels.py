import math

import numpy as np

import pump_bench

F_REF = 250e6
CHANNELS = (14, 15, 16, 17, 18)
FINE_MID = 64
FINE_TOP = 127
FALLBACK_MARGIN = 8


def _table(points, table):
    points = np.asarray(points, dtype=float)
    table = np.asarray(table, dtype=float)
    if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0):
        raise ValueError("the vctrl points must be two or more, rising")
    if table.ndim != 2 or table.shape[1] != points.size:
        raise ValueError(f"the band table must hold {points.size} frequencies a band")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table, axis=1) >= 0):
        raise ValueError("every band of the table must slow down as vctrl rises")
    return points, table


def usable_window(pump_window, points):
    """The vctrl span where the pump works and the band table is measured."""
    low, high = max(pump_window[0], points[0]), min(pump_window[1], points[-1])
    if not low < high:
        raise ValueError(f"the pump window {pump_window[0]:.3f} to {pump_window[1]:.3f} V misses the band table")
    return low, high


def needed_vctrl(points, row, target):
    """vctrl at which one band runs at `target`, or None outside the table."""
    if not row[-1] <= target <= row[0]:
        return None
    return float(np.interp(target, row[::-1], points[::-1]))


def keep_band(points, table, target, window):
    """The band a sequencer keeps for `target`: of the bands that reach it inside the window,
    the one whose needed vctrl is nearest the window's centre. Returns (band, vctrl)."""
    points, table = _table(points, table)
    centre = 0.5 * (window[0] + window[1])
    found = []
    for band, row in enumerate(table):
        vctrl = needed_vctrl(points, row, target)
        if vctrl is not None and window[0] <= vctrl <= window[1]:
            found.append((abs(vctrl - centre), band, vctrl))
    if not found:
        raise ValueError(f"no band reaches {target / 1e9:.3f} GHz inside the vctrl window")
    _, band, vctrl = min(found)
    return band, vctrl


def gain_at(points, row, vctrl):
    """Ring gain d f / d vctrl (Hz/V, negative) of one band at vctrl, from the table's local slopes."""
    slopes = np.gradient(np.asarray(row, dtype=float), np.asarray(points, dtype=float))
    return float(np.interp(vctrl, points, slopes))


def current_at(curve_vctrl, curve, vctrl):
    curve_vctrl = np.asarray(curve_vctrl, dtype=float)
    if not curve_vctrl[0] <= vctrl <= curve_vctrl[-1]:
        raise ValueError(f"the pump current is not known at vctrl = {vctrl:.3f} V")
    value = float(np.interp(vctrl, curve_vctrl, curve))
    if value <= 0:
        raise ValueError(f"the pump current at vctrl = {vctrl:.3f} V is not positive")
    return value


def fine_life(below, above, relative_gain, droop):
    """Time for the parked droop to walk the fine code from mid-scale to the fallback threshold.

    A falling vctrl speeds the ring up, so the code climbs toward 127 - FALLBACK_MARGIN through
    the upper half (`above`, the relative span of codes 64 to 127); a rising vctrl sends it
    down through the lower half to FALLBACK_MARGIN. The bank is binary, so the span is taken
    as linear in the code."""
    if droop == 0:
        return math.inf
    if droop < 0:
        span = above * (FINE_TOP - FALLBACK_MARGIN - FINE_MID) / (FINE_TOP - FINE_MID)
    else:
        span = below * (FINE_MID - FALLBACK_MARGIN) / FINE_MID
    if span <= 0 or relative_gain <= 0:
        raise ValueError("the fine span and the relative gain must be positive")
    return span / (relative_gain * abs(droop))


def channel_figures(ring, pump, channels=CHANNELS, f_ref=F_REF):
    """Band, vctrl, gain, pump current, continuous-time loop, fine life and search residual of
    every channel, from the ring's band table and the pump's measured curves."""
    points, table = _table(ring["vctrl"], np.asarray(ring["table_ghz"]) * 1e9)
    window = usable_window(pump["window_v"], points)
    preset = pump["preset_v"]
    figures, rows = {}, {}
    for n in channels:
        target = n * f_ref
        band, vctrl = keep_band(points, table, target, window)
        gain = gain_at(points, table[band], vctrl)
        icp = current_at(pump["icp_vctrl_v"], pump["icp_curve_a"], vctrl)
        loop = pump_bench.loop_figures(icp, 2 * math.pi * abs(gain), pump["prop_resistance_ohm"], pump["loop_cap_f"], n)
        life = fine_life(ring["fine_below"][band], ring["fine_above"][band], abs(gain) / target, pump["droop_v_per_s"])
        residual = float(np.interp(preset, points, table[band])) / target - 1
        rows[n] = {"band": band, "vctrl": vctrl, "gain": gain, "icp": icp, "life": life, "residual": residual, **loop}
        figures.update({
            f"band_n{n}": band,
            f"vctrl_n{n}_v": vctrl,
            f"kvco_n{n}_ghz_per_v": gain / 1e9,
            f"icp_n{n}_ua": icp * 1e6,
            f"bw_ct_n{n}_mhz": loop["bw"] / 1e6,
            f"zeta_n{n}": loop["zeta"],
            f"peaking_ct_n{n}_db": loop["peak"],
            f"slow_tau_n{n}_ns": 1e9 / loop["slow_pole"],
            f"fine_life_n{n}_ms": life * 1e3,
            f"residual_n{n}_pct": 100 * residual,
        })

    shortest = min(rows, key=lambda n: rows[n]["life"])
    slowest = min(rows, key=lambda n: rows[n]["slow_pole"])
    widest = max(rows, key=lambda n: abs(rows[n]["residual"]))
    figures.update({
        "fine_life_min_ms": rows[shortest]["life"] * 1e3,
        "fine_life_min_channel": shortest,
        "slow_pole_min_per_us": rows[slowest]["slow_pole"] * 1e-6,
        "slow_tau_max_ns": 1e9 / rows[slowest]["slow_pole"],
        "slow_tau_max_channel": slowest,
        "residual_max_pct": 100 * abs(rows[widest]["residual"]),
        "residual_max_channel": widest,
        "bw_ct_min_mhz": min(r["bw"] for r in rows.values()) / 1e6,
        "bw_ct_max_mhz": max(r["bw"] for r in rows.values()) / 1e6,
        "peaking_ct_max_db": max(r["peak"] for r in rows.values()),
        "usable_window_low_v": window[0],
        "usable_window_high_v": window[1],
    })
    return figures, rows
