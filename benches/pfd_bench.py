import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lynlock import measure as metrics, spice  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
START = 1e-9
# ngspice can abort on the kit's devices at any of these; each is a complete run, so the next is tried
STEP_LADDER = (3e-12, 2.5e-12, 2e-12)

# one reference cycle per phase, fb minus ref in ps (positive: fb late)
FINE = [0.5 * k for k in range(6, 21)]
PHASES_PS = sorted({0.0, *FINE, *[-p for p in FINE],
                    *[s * p for p in (1, 2, 12, 15, 20, 50, 300) for s in (1, -1)]})
SETTLE_CYCLES = 1


def block_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return (ROOT / "spice" / "pfd.sp").read_text()


def source(name, node, edges, vdd):
    """Ideal clock, low-going at each entry of `edges` (the driver inverts it)."""
    points = [(0.0, vdd)]
    for t in edges:
        points += [(t, vdd), (t + EDGE, 0.0), (t + PERIOD / 2, 0.0), (t + PERIOD / 2 + EDGE, vdd)]
    text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"v{name} {node} 0 pwl({text})\n"


def fet(name, kind, d, g, s, nfin):
    bulk = "vss" if kind == "n" else "vdd"
    area = f"{nfin * 1.2e-15:.3g}"
    return f"n{name} {d} {g} {s} {bulk} {kind}mos_lvt l=21n nfin={nfin} asej={area} adej={area}\n"


def gate_load(name, node, nfin):
    out = f"{name}_out"
    return (fet(name + "n", "n", out, node, "vss", nfin) + fet(name + "p", "p", out, node, "vdd", nfin)
            + f"c{name} {out} vss 1f\n")


def deck(corner, step):
    head = spice.header(corner)
    vdd = spice.supply(head)
    cycles = SETTLE_CYCLES + len(PHASES_PS)
    ref_edges = [START + k * PERIOD for k in range(cycles)]
    fb_edges = [t + 1e-12 * p for t, p in zip(ref_edges, [0.0] * SETTLE_CYCLES + PHASES_PS)]

    text = head + f"vsup vdd 0 {vdd}\nvgnd vss 0 0\n"
    text += block_text() + "\n"

    # drivers as the pulser and divider would be, with their route
    text += source("ref", "ref_ideal", ref_edges, vdd) + source("fb", "fb_ideal", fb_edges, vdd)
    for net in ("ref", "fb"):
        text += f"rsrc_{net} {net}_ideal {net}_src 1k\n"
        text += fet(f"drv{net}n", "n", net, f"{net}_src", "vss", 2) + fet(f"drv{net}p", "p", net, f"{net}_src", "vdd", 2)
        text += f"cwire_{net} {net} vss 1f\n"

    text += "xpfd ref fb up upb dn dnb early late vdd vss pfd\n"

    # pump switch gates and synchroniser inputs
    for net in ("up", "upb", "dn", "dnb"):
        text += gate_load(f"load{net}", net, 4)
    for net in ("early", "late"):
        text += gate_load(f"load{net}", net, 2)

    # start from rest, because the operating point balances the reset loop at mid-supply
    stop = START + cycles * PERIOD
    text += f".tran 1p {stop * 1e9:.3f}n 0 {step * 1e12:.1f}p uic\n"
    return text, vdd, stop, ref_edges


def first_after(times, t0, t1):
    hits = times[(times >= t0) & (times < t1)]
    return hits[0] if len(hits) else None


def pulse_width(rises, falls, t0, t1):
    """Width of the first pulse whose rising edge falls in [t0, t1), or 0 if none."""
    rise = first_after(rises, t0, t1)
    if rise is None:
        return 0.0
    fall = first_after(falls, rise, rise + PERIOD / 2)
    if fall is None:
        raise ValueError("a pfd pulse did not end within half a period")
    return fall - rise


def following_within(rises, edge, reach=0.2e-9):
    """Delay from an input edge to the first output rise after it, which must come within `reach`."""
    rise = first_after(rises, edge, edge + reach)
    if rise is None:
        raise ValueError(f"no output rises within {reach * 1e12:.0f} ps of the input edge at {edge * 1e9:.3f} ns")
    return rise - edge


def level_at(t, v, when):
    return float(np.interp(when, t, v))


def switch_on(phases, states):
    """Phase between the last off and the first on sample, walking outward from zero."""
    order = np.argsort(np.abs(phases))
    phases, states = phases[order], states[order]
    on = np.nonzero(states)[0]
    if len(on) == 0:
        raise ValueError("the window output never switched on")
    first = on[0]
    if first == 0 or not states[first:].all():
        raise ValueError("the window output is not monotonic in phase")
    return 0.5 * (phases[first - 1] + phases[first])


def analyse(r, vdd, ref_edges):
    t = r["time"]
    half = vdd / 2
    ref_cross = metrics.crossings(t, r["v(ref)"], half)
    fb_cross = metrics.crossings(t, r["v(fb)"], half)
    pulses = {name: (metrics.crossings(t, r[f"v({name})"], half), metrics.crossings(t, r[f"v({name})"], half, False))
              for name in ("up", "dn")}

    rows = []
    for k, edge in enumerate(ref_edges):
        if k < SETTLE_CYCLES:
            continue
        t_ref = first_after(ref_cross, edge - 0.5e-9, edge + 0.5e-9)
        t_fb = first_after(fb_cross, edge - 0.5e-9, edge + 0.5e-9)
        if t_ref is None or t_fb is None:
            raise ValueError(f"cycle {k}: missing ref or fb edge")
        window = (min(t_ref, t_fb) - 0.2e-9, max(t_ref, t_fb) + 0.5e-9)
        up = pulse_width(*pulses["up"], *window)
        dn = pulse_width(*pulses["dn"], *window)
        early = [level_at(t, r["v(early)"], t_ref + d) for d in (1.0e-9, 3.5e-9)]
        late = [level_at(t, r["v(late)"], t_fb + d) for d in (1.0e-9, 3.5e-9)]
        for pair in (early, late):
            if abs(pair[0] - pair[1]) > 0.1 * vdd or min(pair[0], vdd - pair[0]) > 0.1 * vdd:
                raise ValueError(f"cycle {k}: early or late not settled to a level within the cycle")
        rows.append(((t_fb - t_ref) * 1e12, up * 1e12, dn * 1e12, early[0] > half, late[0] > half, t_ref, t_fb))

    phase = np.array([row[0] for row in rows])
    up = np.array([row[1] for row in rows])
    dn = np.array([row[2] for row in rows])
    early = np.array([row[3] for row in rows])
    late = np.array([row[4] for row in rows])
    net = up - dn

    # senses: fb late means ref leads, so up and late
    for p, u, d, e, l_ in zip(phase, up, dn, early, late):
        if abs(p) >= 40 and (np.sign(u - d) != np.sign(p) or bool(l_) != (p > 0) or bool(e) != (p < 0)):
            raise ValueError(f"wrong sense at {p:.1f} ps: up {u:.1f}, dn {d:.1f}, early {e}, late {l_}")

    near = np.abs(phase) <= 20
    gain, intercept = np.polyfit(phase[near], net[near], 1)
    if not 0.7 < gain < 1.3:
        raise ValueError(f"pfd gain {gain:.2f} ps/ps is far from one")
    offset = -intercept / gain

    error = np.abs(phase - offset)
    dead = (error >= 0.9) & (error <= 20) & ((np.sign(net) != np.sign(phase - offset)) | (np.abs(net) < 0.5 * error))
    dead_zone = 2 * error[dead].max() if dead.any() else 0.0

    # clock-to-output of each side, the PFD's share of the loop delay
    fb_to_dn = [following_within(pulses["dn"][0], row[6]) for row in rows]
    ref_to_up = [following_within(pulses["up"][0], row[5]) for row in rows]

    zero = np.argmin(np.abs(phase - offset))
    reset = 0.5 * (up[zero] + dn[zero])
    if up[zero] <= 0 or dn[zero] <= 0:
        raise ValueError("no up or dn pulse at the pfd zero")

    late_on = switch_on(phase[phase > 0], late[phase > 0])
    early_on = switch_on(phase[phase < 0], early[phase < 0])
    if early[phase > 0].any() or late[phase < 0].any():
        raise ValueError("early and late overlap")

    # complement skew and window output settling
    skew = 0.0
    settled = t > ref_edges[SETTLE_CYCLES] - PERIOD / 2
    for a, b in (("up", "upb"), ("dn", "dnb")):
        for rising in (True, False):
            ta = metrics.crossings(t[settled], r[f"v({a})"][settled], half, rising)
            tb = metrics.crossings(t[settled], r[f"v({b})"][settled], half, not rising)
            if len(ta) < 10 or len(ta) != len(tb):
                raise ValueError(f"{a} and {b} edges do not pair up")
            skew = max(skew, np.abs(ta - tb).max())
    settle = 0.0
    for name, col in (("early", 5), ("late", 6)):
        moves = metrics.transitions(t, r[f"v({name})"], half)
        for row in rows:
            hit = moves[(moves > row[col]) & (moves < row[col] + PERIOD)]
            if len(hit):
                settle = max(settle, hit[-1] - row[col])

    return {
        "pfd_reset_ps": reset,
        "pfd_dead_zone_ps": dead_zone,
        "pfd_offset_ps": offset,
        "pfd_gain": gain,
        "pfd_skew_ps": skew * 1e12,
        "window_delta_early_ps": -early_on,
        "window_delta_late_ps": late_on,
        "window_offset_ps": 0.5 * (late_on + early_on) - offset,
        "window_settle_ps": settle * 1e12,
        "pfd_fb_to_dn_ps": float(np.median(fb_to_dn)) * 1e12,
        "pfd_ref_to_up_ps": float(np.median(ref_to_up)) * 1e12,
    }


def measure(folder, corner):
    signals = ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(early)", "v(late)"]
    for attempt, step in enumerate(STEP_LADDER):
        text, vdd, stop, ref_edges = deck(corner, step)
        try:
            r = spice.run(text, folder, f"pfd_{corner}", signals, stop=stop)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(STEP_LADDER) - 1:
                raise
            continue
        figures = analyse(r, vdd, ref_edges)
        figures["pfd_step_ps"] = step * 1e12
        return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default="/tmp/lynlock-runs/pfd/bench")
    args = parser.parse_args()
    for key, value in measure(args.dir, args.corner).items():
        print(f"{key} = {value:.4g}")
