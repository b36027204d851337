import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lynlock import measure as metrics, spice  # noqa: E402

PERIOD = 4e-9
SHORT = 1e-9
EDGE = 20e-12
START = 1e-9
# (maximum step, trtol) of each plan, tried in turn when ngspice aborts. Fixed 3 ps steps left the arbiters' race
# 0.45 ps wide of 1 ps runs, while a tight truncation-error limit puts fine steps on the edges and lands within
# 0.04 ps of them in fewer iterations. The last plan is the 1 ps reference itself.
STEP_LADDER = ((10e-12, 0.03), (1e-12, 7.0))

# the decision is static, so the sweep runs 1 ns cycles. Early and late must still hold for a whole
# reference period, which these two phases check at its full length.
HELD_PS = (50.0, -50.0)
SWEEP_PS = sorted({0.0, *[s * p for p in (1, 2, 4, 6, 8, 10, 20, 300) for s in (1, -1)]})
# the window's edges and the clock-to-output delays alone, for a bench that reads no more of the detector
WINDOW_PS = [p for p in SWEEP_PS if abs(p) <= 20]
RESOLUTION_PS = 0.5
SETTLE_CYCLES = 1


def plan(phases):
    """(phase in ps, cycle length) of every cycle, the settling cycle first."""
    cycles = [(0.0, SHORT)] * SETTLE_CYCLES
    cycles += [(p, PERIOD) for p in phases if p in HELD_PS]
    cycles += [(p, SHORT) for p in sorted(phases) if p not in HELD_PS]
    return cycles


def block_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return (ROOT / "spice" / "pfd.sp").read_text()


def source(name, node, edges, lengths, vdd):
    """Ideal clock, low-going at each entry of `edges` for half its cycle (the driver inverts it)."""
    points = [(0.0, vdd)]
    for t, length in zip(edges, lengths):
        points += [(t, vdd), (t + EDGE, 0.0), (t + length / 2, 0.0), (t + length / 2 + EDGE, vdd)]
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


def deck(corner, plan_step, cycles):
    step, trtol = plan_step
    head = spice.header(corner)
    vdd = spice.supply(head)
    lengths = [length for _, length in cycles]
    ref_edges = list(START + np.concatenate(([0.0], np.cumsum(lengths[:-1]))))
    fb_edges = [t + 1e-12 * p for t, (p, _) in zip(ref_edges, cycles)]

    text = head + f"vsup vdd 0 {vdd}\nvgnd vss 0 0\n"
    text += block_text() + "\n"

    # drivers as the pulser and divider would be, with their route
    text += source("ref", "ref_ideal", ref_edges, lengths, vdd) + source("fb", "fb_ideal", fb_edges, lengths, vdd)
    for net in ("ref", "fb"):
        text += f"rsrc_{net} {net}_ideal {net}_src 1k\n"
        text += fet(f"drv{net}n", "n", net, f"{net}_src", "vss", 2) + fet(f"drv{net}p", "p", net, f"{net}_src", "vdd", 2)
        text += f"cwire_{net} {net} vss 1f\n"

    # the release delay starts charged, so the flops are free from the start
    text += f"vrun run vss {vdd}\nxpfd ref fb run up upb dn dnb early late vdd vss pfd\n.ic v(xpfd.rund)={vdd}\n"

    # pump switch gates and synchroniser inputs
    for net in ("up", "upb", "dn", "dnb"):
        text += gate_load(f"load{net}", net, 4)
    for net in ("early", "late"):
        text += gate_load(f"load{net}", net, 2)

    # start from rest, because the operating point balances the reset loop at mid-supply
    stop = START + sum(lengths)
    text += f".options trtol={trtol:g}\n.tran 1p {stop * 1e9:.3f}n 0 {step * 1e12:.1f}p uic\n"
    return text, vdd, stop, ref_edges


def first_after(times, t0, t1):
    hits = times[(times >= t0) & (times < t1)]
    return hits[0] if len(hits) else None


def pulse_width(rises, falls, t0, t1, span=PERIOD / 2):
    """Width of the first pulse whose rising edge falls in [t0, t1), or 0 if none."""
    rise = first_after(rises, t0, t1)
    if rise is None:
        return 0.0
    fall = first_after(falls, rise, rise + span)
    if fall is None:
        raise ValueError("a pfd pulse did not end within half a cycle")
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


def refinement(phases, states, resolution=RESOLUTION_PS):
    """Phases on the planned grid strictly between the last off and the first on sample of one side."""
    order = np.argsort(np.abs(phases))
    phases, states = np.asarray(phases, dtype=float)[order], np.asarray(states)[order]
    on = np.nonzero(states)[0]
    if len(on) == 0 or on[0] == 0:
        return []
    low, high = phases[on[0] - 1], phases[on[0]]
    count = int(round(abs(high - low) / resolution))
    return [float(low + np.sign(high - low) * resolution * k) for k in range(1, count)]


def window_moves(t, v, half):
    """Crossings of a window output, none when a short run leaves it at one level throughout."""
    if np.all(v > half) or np.all(v < half):
        return np.array([])
    return metrics.transitions(t, v, half)


def cycle_rows(r, vdd, ref_edges, cycles):
    """Phase at the pins, pulse widths, window outputs and edge times of every measured cycle."""
    t = r["time"]
    half = vdd / 2
    ref_cross = metrics.crossings(t, r["v(ref)"], half)
    fb_cross = metrics.crossings(t, r["v(fb)"], half)
    pulses = {name: (metrics.crossings(t, r[f"v({name})"], half), metrics.crossings(t, r[f"v({name})"], half, False))
              for name in ("up", "dn")}
    moves = {name: window_moves(t, r[f"v({name})"], half) for name in ("early", "late")}

    rows = []
    for k, (edge, (planned, length)) in enumerate(zip(ref_edges, cycles)):
        if k < SETTLE_CYCLES:
            continue
        t_ref = first_after(ref_cross, edge - 0.5e-9, edge + 0.5e-9)
        t_fb = first_after(fb_cross, edge - 0.5e-9, edge + 0.5e-9)
        if t_ref is None or t_fb is None:
            raise ValueError(f"cycle {k}: missing ref or fb edge")
        window = (min(t_ref, t_fb) - 0.2e-9, max(t_ref, t_fb) + 0.5e-9)
        up = pulse_width(*pulses["up"], *window, span=length / 2)
        dn = pulse_width(*pulses["dn"], *window, span=length / 2)

        # both outputs read once settled and again just before the next cycle
        reads = (max(t_ref, t_fb) + 0.25 * length, t_ref + 0.875 * length)
        early = [level_at(t, r["v(early)"], when) for when in reads]
        late = [level_at(t, r["v(late)"], when) for when in reads]
        for pair in (early, late):
            if abs(pair[0] - pair[1]) > 0.1 * vdd or min(pair[0], vdd - pair[0]) > 0.1 * vdd:
                raise ValueError(f"cycle {k}: early or late not settled to a level within the cycle")

        # both are held by a clock taken from ref, so both settle from the ref edge
        settle = 0.0
        for name in ("early", "late"):
            hit = moves[name][(moves[name] > t_ref) & (moves[name] < t_ref + length)]
            if len(hit):
                settle = max(settle, hit[-1] - t_ref)
        rows.append({"planned": planned, "phase": (t_fb - t_ref) * 1e12, "up": up * 1e12, "dn": dn * 1e12,
                     "early": early[0] > half, "late": late[0] > half, "t_ref": t_ref, "t_fb": t_fb,
                     "settle": settle})
    return rows


def complement_skew(r, vdd, ref_edges, cycles):
    """Largest crossing skew of up against upb and dn against dnb after the settling cycles."""
    t = r["time"]
    half = vdd / 2
    settled = t > ref_edges[SETTLE_CYCLES] - cycles[SETTLE_CYCLES - 1][1] / 2
    least = len(cycles) - SETTLE_CYCLES
    skew = 0.0
    for a, b in (("up", "upb"), ("dn", "dnb")):
        for rising in (True, False):
            ta = metrics.crossings(t[settled], r[f"v({a})"][settled], half, rising)
            tb = metrics.crossings(t[settled], r[f"v({b})"][settled], half, not rising)
            if len(ta) < least or len(ta) != len(tb):
                raise ValueError(f"{a} and {b} edges do not pair up")
            skew = max(skew, np.abs(ta - tb).max())
    return skew


def analyse(rows, skew):
    phase = np.array([row["phase"] for row in rows])
    up = np.array([row["up"] for row in rows])
    dn = np.array([row["dn"] for row in rows])
    early = np.array([row["early"] for row in rows])
    late = np.array([row["late"] for row in rows])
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
    fb_to_dn = [row["fb_to_dn"] for row in rows]
    ref_to_up = [row["ref_to_up"] for row in rows]

    zero = np.argmin(np.abs(phase - offset))
    reset = 0.5 * (up[zero] + dn[zero])
    if up[zero] <= 0 or dn[zero] <= 0:
        raise ValueError("no up or dn pulse at the pfd zero")

    late_on = switch_on(phase[phase > 0], late[phase > 0])
    early_on = switch_on(phase[phase < 0], early[phase < 0])
    if early[phase > 0].any() or late[phase < 0].any():
        raise ValueError("early and late overlap")

    return {
        "pfd_reset_ps": reset,
        "pfd_dead_zone_ps": dead_zone,
        "pfd_offset_ps": offset,
        "pfd_gain": gain,
        "pfd_skew_ps": skew * 1e12,
        "window_delta_early_ps": -early_on,
        "window_delta_late_ps": late_on,
        "window_offset_ps": 0.5 * (late_on + early_on) - offset,
        "window_settle_ps": max(row["settle"] for row in rows) * 1e12,
        "pfd_fb_to_dn_ps": float(np.median(fb_to_dn)) * 1e12,
        "pfd_ref_to_up_ps": float(np.median(ref_to_up)) * 1e12,
    }


def simulate(folder, corner, phases, name, ladder=STEP_LADDER):
    """Rows and skew of one run over `phases`, at the first step of `ladder` that ngspice completes."""
    signals = ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(early)", "v(late)"]
    cycles = plan(phases)
    for attempt, step in enumerate(ladder):
        text, vdd, stop, ref_edges = deck(corner, step, cycles)
        try:
            r = spice.run(text, folder, name, signals, stop=stop)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(ladder) - 1:
                raise
            continue
        rows = cycle_rows(r, vdd, ref_edges, cycles)
        ups = metrics.crossings(r["time"], r["v(up)"], vdd / 2)
        dns = metrics.crossings(r["time"], r["v(dn)"], vdd / 2)
        for row in rows:
            row["fb_to_dn"] = following_within(dns, row["t_fb"])
            row["ref_to_up"] = following_within(ups, row["t_ref"])
        return rows, complement_skew(r, vdd, ref_edges, cycles), step


def measure(folder, corner, phases=None):
    """Figures of the detector over `phases` (ps), by default the whole sweep with the two held
    cycles, each window edge refined. With WINDOW_PS the sense at large phases and the hold over a
    whole period are not checked."""
    phases = SWEEP_PS + list(HELD_PS) if phases is None else list(phases)
    rows, skew, step = simulate(folder, corner, phases, f"pfd_{corner}")

    # each window edge again on the finer grid between its two bracketing phases
    finer = []
    for side in (1, -1):
        inside = [row for row in rows if side * row["planned"] > 0]
        finer += refinement([row["planned"] for row in inside], [row["late" if side > 0 else "early"] for row in inside])
    steps = [step]
    if finer:
        more, more_skew, more_step = simulate(folder, corner, finer, f"pfd_{corner}_refine",
                                              STEP_LADDER[STEP_LADDER.index(step):])
        rows += more
        skew = max(skew, more_skew)
        steps.append(more_step)

    figures = analyse(rows, skew)
    figures["pfd_step_ps"] = max(step for step, _ in steps) * 1e12
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default="/tmp/lynlock-runs/pfd/bench")
    args = parser.parse_args()
    for key, value in measure(args.dir, args.corner).items():
        print(f"{key} = {value:.4g}")
