import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lynlock import measure as metrics, spice  # noqa: E402

PERIOD = 4e-9
CYCLES = 10
MEASURED = 4
SMALL_VPP = 0.2
FULL_EDGE = 100e-12
SOURCE_OHMS = 50
# (maximum step, trtol). A tight truncation-error limit puts fine steps on the edges and long ones between them.
# ngspice can abort on the kit's devices at a step that passes elsewhere, so an aborted run is repeated at 1 ps.
STEPS = ((10e-12, 0.1), (1e-12, 7))


def block_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    return (ROOT / "spice" / "receiver.sp").read_text()


def fet(name, kind, d, g, s, bulk, nfin):
    area = f"{nfin * 1.2e-15:.3g}"
    return f"n{name} {d} {g} {s} {bulk} {kind}mos_lvt l=21n nfin={nfin} asej={area} adej={area}\n"


def full_swing(vdd):
    """Rail-to-rail clock started in the middle of a rising edge, so the coupling capacitor starts at its mean."""
    half_edge = FULL_EDGE / 2
    points = [(0.0, vdd / 2), (half_edge, vdd)]
    for k in range(CYCLES + 1):
        t = k * PERIOD
        points += [(t + PERIOD / 2 - half_edge, vdd), (t + PERIOD / 2 + half_edge, 0.0),
                   (t + PERIOD - half_edge, 0.0), (t + PERIOD + half_edge, vdd)]
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v:.4f}" for t, v in points) + ")"


def deck(corner, step=STEPS[0][0], trtol=STEPS[0][1]):
    head = spice.header(corner)
    vdd = spice.supply(head)
    text = head + "vgnd vss 0 0\n" + block_text() + "\n"
    sources = {"small": f"sin(0 {SMALL_VPP / 2} {1 / PERIOD})", "full": full_swing(vdd)}
    for kind, wave in sources.items():
        text += f"vsup_{kind} vdd_{kind} 0 {vdd}\n"
        text += f"vsrc_{kind} src_{kind} 0 {wave}\n"
        text += f"rsrc_{kind} src_{kind} in_{kind} {SOURCE_OHMS}\n"
        text += f"x{kind} in_{kind} clk_{kind} vdd_{kind} vss receiver\n"

        # pulser input and logic clock root
        for name, nfin in (("pulser", 4), ("root", 32)):
            out = f"{name}_{kind}_out"
            text += fet(f"{name}n_{kind}", "n", out, f"clk_{kind}", "vss", "vss", nfin)
            text += fet(f"{name}p_{kind}", "p", out, f"clk_{kind}", f"vdd_{kind}", f"vdd_{kind}", nfin)
            text += f"c{name}_{kind} {out} vss 1f\n"

    # the operating point of the self-biased chain fails at ff_cold from a zero guess
    text += f".nodeset v(clk_small)={vdd / 2} v(clk_full)={vdd / 2}\n"
    stop = CYCLES * PERIOD
    text += f".options trtol={trtol:g}\n.tran 1p {stop * 1e9:.1f}n 0 {step * 1e12:.1f}p\n"
    return text, vdd, stop


def analyse(t, vin, vout, isup, vdd, kind):
    start = (CYCLES - MEASURED) * PERIOD
    keep = t >= start - PERIOD / 2
    t, vin, vout, isup = t[keep], vin[keep], vout[keep], isup[keep]

    # clean clock: one full-swing edge each way a cycle
    rises = {f: metrics.crossings(t, vout, f * vdd, True) for f in (0.1, 0.5, 0.9)}
    falls = {f: metrics.crossings(t, vout, f * vdd, False) for f in (0.1, 0.5, 0.9)}

    def inside(times):
        return times[times >= start]

    for group in (rises, falls):
        counts = {len(inside(times)) for times in group.values()}
        if counts != {MEASURED}:
            raise ValueError(f"{kind}: ref_clk is not one clean edge a cycle ({sorted(counts)} edges in {MEASURED} cycles)")
    period = np.diff(inside(rises[0.5])).mean()
    if abs(period / PERIOD - 1) > 1e-3:
        raise ValueError(f"{kind}: ref_clk period {period * 1e9:.4f} ns")
    window = t >= start
    if vout[window].max() < 0.95 * vdd or vout[window].min() > 0.05 * vdd:
        raise ValueError(f"{kind}: ref_clk does not reach the rails")

    mid = 0.5 * (vin[window].max() + vin[window].min())
    in_rise = inside(metrics.crossings(t, vin, mid, True))
    out_rise = inside(rises[0.5])
    out_fall = inside(falls[0.5])
    delay = np.mean(metrics.following(in_rise, out_rise))
    high = np.mean(metrics.following(out_rise, out_fall))

    rise_edge = np.mean(metrics.following(inside(rises[0.1]), rises[0.9]))
    fall_edge = np.mean(metrics.following(inside(falls[0.9]), falls[0.1]))

    power = metrics.power(t, isup, vdd, start, min(start + MEASURED * PERIOD, t[-1]))
    return {
        f"rx_{kind}_delay_ps": delay * 1e12,
        f"rx_{kind}_duty_pct": 100 * high / period,
        f"rx_{kind}_edge_ps": max(rise_edge, fall_edge) * 1e12,
        f"rx_{kind}_power_uw": power * 1e6,
    }


def measure(folder, corner):
    kinds = ("small", "full")
    signals = [name for k in kinds for name in (f"v(in_{k})", f"v(clk_{k})", f"i(vsup_{k})")]
    for attempt, (step, trtol) in enumerate(STEPS):
        text, vdd, stop = deck(corner, step, trtol)
        try:
            r = spice.run(text, folder, f"receiver_{corner}", signals, stop=stop)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(STEPS) - 1:
                raise
    figures = {}
    for kind in kinds:
        figures.update(analyse(r["time"], r[f"v(in_{kind})"], r[f"v(clk_{kind})"], r[f"i(vsup_{kind})"], vdd, kind))
    for name in ("delay_ps", "duty_pct", "edge_ps", "power_uw"):
        values = [figures[f"rx_{kind}_{name}"] for kind in kinds]
        figures[f"rx_{name}"] = worst_duty(values) if name == "duty_pct" else metrics.worst(values, "max")
    return figures


def worst_duty(values):
    """The duty cycle farthest from 50%, the lower one when two are equally far."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite duty cycle to pick from")
    distance = np.abs(values - 50)
    return float(values[distance == distance.max()].min())


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default="/tmp/lynlock-runs/pfd/receiver")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="run length; the last four cycles are measured")
    args = parser.parse_args()
    CYCLES = args.cycles
    for key, value in measure(args.dir, args.corner).items():
        print(f"{key} = {value:.4g}")
