import argparse
import concurrent.futures
import json
import pathlib
import re
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lynlock import measure, spice  # noqa: E402
from lynlock.model import FINE_MID, CornerParameters  # noqa: E402
import loop_deck  # noqa: E402

F_REF = loop_deck.F_REF
T_REF = loop_deck.T_REF
STAND_INS = ROOT / "spice" / "behavioural.sp"

HOLD_CYCLES = 32
# a run lasts one comparison past the logic's first judgement of lock, so that the flag shows in its last read
LIMIT_CYCLES = loop_deck.LOGIC_JUDGEMENT_CYCLES + 1
# The last read is the ref_clk rising edge after the last comparison's ref_mark. ref_clk rose 86 ps after its
# reference edge in the tt runs and the receiver's delay is 130 ps at most, so a run stops this long after that edge.
LAST_READ_MARGIN = 0.5e-9
CALIBRATION_CYCLES = 6
# the stand-in runs free between pulses over this span after each reference edge
FREE_SPAN = (0.8e-9, 3.2e-9)
# The injection runs start this far outside the window the parameters give, half its half-width and at least 2 ps:
# on the loop's own inputs at tt the window is estimated from one beta case, and a start 2 ps outside its early
# edge read inside on the deck's detector from the first cycle.
WINDOW_MARGIN = 2e-12
WINDOW_MARGIN_SHARE = 0.5
FALLBACK_STEP = 1 / 8
FALLBACK_N = {"tt": 16, "ss_hot": 18, "ff_cold": 14}
INJECTION_N = 18
# The stand-in's phase stands still through the logic's writes, while it learns vbp's offset from vctrl, and
# moves from half a nanosecond before the entry edge, so that the release of park in acquisition acts on it. The
# switch acts from half a nanosecond before the first comparison edge. inj_en rises before the pulser's start and
# stop lines meet, so the entry edge already gives a full pulse; it is left out, so that each injection run starts
# from its placed error at the first comparison.
PHASE_LEAD = 0.5e-9
# Newton fails at the reference, receiver and detector edges once a step may grow past 10 ps, and ngspice
# then stops with "timestep too small" at every smaller step; limits of 20 to 100 ps, breakpoints around
# the edges and a truncation-error pacer in windows around them all failed or cost more (doc/notes/settle.md).
# The node shunts are 100 Gohm: the loop deck's 100 Mohm drained the parked vctrl at 2.2 mV/us, a thousand
# times the pump's own droop, and without shunts the calibration stalled at 12 ns.
OPTIONS = ".options minbreak=1e-13 trtol=1 reltol=1e-4 rshunt=1e11"

# The tries of a deck, in turn after a stall: integration method, first step and step limit. Only the
# solver changes, and every try's iterations count. At tt trap took half of gear's Newton iterations a
# time point and ran past the point at 70 ns where gear stalled in the tt fallback run; at ff_cold trap stalled on the
# reference's falling edge and gear holds.
STEPS = {"tt": (("trap", 1e-12, 10e-12), ("gear", 1e-12, 10e-12), ("gear", 0.5e-12, 6e-12)),
         "ss": (("trap", 1e-12, 10e-12), ("gear", 1e-12, 10e-12), ("gear", 0.5e-12, 6e-12)),
         "ff": (("gear", 1e-12, 10e-12), ("gear", 1e-12, 8e-12), ("gear", 0.5e-12, 6e-12))}
FB_HIGH_CYCLES = 4
FB_EDGE = 15e-12
FREQUENCY_TOLERANCE = 5e-4
PULL_TOLERANCE = 0.1

RUNS = ("injection_late", "injection_early", "fallback_late", "fallback_early")
RECORD_COLUMNS = ("cycle", "ref_mark_s", "error_s", "early", "late", "fine", "lock")

SIGNALS = ["v(ref_clk)", "v(xtop.ref_mark)", "v(fb)", "v(early)", "v(late)", "v(vctrl)", "v(beh_theta)", "v(beh_freq)",
           "v(xtop.xpulser.gate)", "v(xtop.dn)", *(f"v(fine{bit})" for bit in range(7)), "v(lock)", "v(fallback)",
           "v(div_rstb)"]


def first_edge(run):
    """The run's first comparison edge, a period after the entry edge that follows the logic's writes."""
    writes = loop_deck.register_writes(run["mode"], run["n"], run["band"], run["trim"], run["fine"])
    return loop_deck.earliest_first(len(writes))


def run_stop(first):
    """End of a settling run whose first comparison edge is `first`: just past the read of its last comparison, on
    the reference edge LIMIT_CYCLES periods later."""
    return first + LIMIT_CYCLES * T_REF + LAST_READ_MARGIN


def calibration_stop(first):
    """End of the calibration whose first comparison edge is `first`: just past its last free-running span."""
    return first + (CALIBRATION_CYCLES - 1) * T_REF + FREE_SPAN[1] + 0.1e-9


def phase_start(first):
    return first - T_REF - PHASE_LEAD


def held_outputs(run):
    """The logic's outputs that the bench cuts from the top and ties: inj_en low with the injection disabled, park
    high with the pump disabled."""
    held = {}
    if not run.get("inject", True):
        held["inj_en"] = 0
    if not run.get("pump", True):
        held["park"] = 1
    return held


def logic_signals(run):
    return [f"v({loop_deck.logic_net(name, held_outputs(run))})" for name in ("inj_en", "park")]


# fit of the stand-ins

def pull_points(phase_s, shift_s, period):
    """The pull curve in ps, closed to zero a quarter period from the null on either side.

    The stand-in reads the curve at the nearest crossing of either sense, so it never needs
    more than a quarter period. A pulse halfway between a rising and a falling crossing pulls
    neither way, so the curve runs linearly from its last measured point to zero there and is
    zero beyond. Measured points at or beyond a quarter period are left out."""
    phase = np.asarray(phase_s, dtype=float)
    shift = np.asarray(shift_s, dtype=float)
    if phase.ndim != 1 or phase.size != shift.size or phase.size < 4:
        raise ValueError("the pull curve needs four or more points, each with a phase and a shift")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(shift)):
        raise ValueError("the pull curve holds a value that is not a number")
    if np.any(np.diff(phase) <= 0):
        raise ValueError("the pull curve's phases do not rise")
    quarter = period / 4
    keep = np.abs(phase) < quarter
    if keep.sum() < 4 or phase[keep][0] >= 0 or phase[keep][-1] <= 0:
        raise ValueError("the pull curve needs points on both sides of the null within a quarter period")
    xs = np.concatenate(([-period, -quarter], phase[keep], [quarter, period])) * 1e12
    ys = np.concatenate(([0.0, 0.0], shift[keep], [0.0, 0.0])) * 1e12
    return xs, ys


def basin_edges(phase_s, shift_s, period):
    """Early and late ends of the span around the null where the pull curve restores, in
    seconds from the null, as the stand-in takes the curve."""
    xs, ys = pull_points(phase_s, shift_s, period)
    xs, ys = xs * 1e-12, ys * 1e-12
    signed = np.flatnonzero(ys != 0)
    changes = [(a, b) for a, b in zip(signed[:-1], signed[1:]) if ys[a] > 0 > ys[b]]
    if len(changes) != 1:
        raise ValueError(f"the pull curve restores around {len(changes)} nulls")
    k, after = changes[0]
    if after == k + 1:
        null = xs[k] + (xs[k + 1] - xs[k]) * ys[k] / (ys[k] - ys[k + 1])
    else:
        null = float(np.mean(xs[k + 1:after]))

    def zero(left, right):
        return xs[left] + (xs[right] - xs[left]) * ys[left] / (ys[left] - ys[right])

    early = k
    while early > 0 and ys[early] > 0:
        early -= 1
    late = after
    while late < xs.size - 1 and ys[late] < 0:
        late += 1
    return float(zero(early, early + 1) - null), float(zero(late - 1, late) - null)


def frequency_points(params, band, margin=0.1):
    """Ring frequency against vctrl at fine code 64, as the model interpolates it, with
    the ends carried on linearly."""
    xs = params.vctrl_points_v
    points = np.concatenate(([xs[0] - margin], xs, [xs[-1] + margin]))
    return points, np.array([params.frequency(band, float(v)) for v in points])


def pwl_function(name, xs, ys):
    pairs = ", ".join(f"{x:.9g}, {y:.9g}" for x, y in zip(xs, ys))
    return f".func {name}(x) = pwl(x, {pairs})"


def gain_ratio(params):
    """The ring's gain to vbp alone over its gain to vctrl, from the pump bench of the same corner."""
    if "ring_gain_vbp_ratio" not in params:
        raise ValueError("the parameters lack ring_gain_vbp_ratio, the ring's gain to vbp over its gain to vctrl")
    ratio = float(params["ring_gain_vbp_ratio"])
    if not 0 < ratio <= 1.5:
        raise ValueError(f"a gain ratio of {ratio:.3g} is not that of a ring slowed by vbp")
    return ratio


def divider_delay(loop_delay, pfd_delay):
    """Ring crossing to fb: the model's loop delay runs on to the PFD's decision, and the PFD
    stays as transistors, so its own delay comes off."""
    delay = loop_delay - pfd_delay
    if not 0 < pfd_delay < loop_delay:
        raise ValueError(f"a PFD delay of {pfd_delay * 1e12:.1f} ps does not fit a loop delay of {loop_delay * 1e12:.1f} ps")
    return delay


def edge_sharpness(n, high=FB_HIGH_CYCLES, edge=FB_EDGE):
    """Steepness of the fb stand-in's tanh, for a 10 to 90% edge of `edge` at N f_ref."""
    slope = np.sin(np.pi * high / n) * 2 * np.pi * F_REF
    return 2.1972 / (slope * edge)


def start_phase(frequency, crossing, n, run=0.0):
    """Start value of beh_theta and the divider's count origin that put a rising crossing at time
    `crossing` and make it one the divider counts. The phase stands still against N f_ref until
    `run` and moves at `frequency` from then on."""
    f_nom = n * F_REF
    cycles = f_nom * crossing + (frequency - f_nom) * (crossing - run)
    theta = -(cycles - np.floor(cycles))
    if theta < -0.5:
        theta += 1
    return theta, round(cycles + theta) % n


# pass rule

def lock_cycle(errors, inside, hold=HOLD_CYCLES):
    """First cycle of the held stretch, or -1.

    A run passes when its error has fallen below a quarter of its first value in magnitude
    and the detector has then read inside the window on every cycle to the end of the
    record, for `hold` cycles or more."""
    errors = np.asarray(errors, dtype=float)
    inside = np.asarray(inside)
    if errors.ndim != 1 or errors.size == 0 or inside.shape != errors.shape:
        raise ValueError("a record needs one error and one decision a cycle")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a record holds an error that is not a number")
    if inside.dtype != bool:
        if not np.all(np.isin(inside, (0, 1))):
            raise ValueError("a decision is neither inside nor outside")
        inside = inside.astype(bool)
    if errors[0] == 0:
        raise ValueError("a run that starts on its zero has nothing to settle")

    fallen = np.flatnonzero(np.abs(errors) < abs(errors[0]) / 4)
    if fallen.size == 0 or not inside[-1]:
        return -1
    outside = np.flatnonzero(~inside)
    held = int(outside[-1]) + 1 if outside.size else 0
    first = max(held, int(fallen[0]))
    return first if errors.size - first >= hold else -1


def started_outside(early, late, step):
    """Whether the detector read outside the window on the run's own side at its first cycle: late for a
    late start, early for an early one. A run that starts inside does not test its settling."""
    early, late = np.asarray(early), np.asarray(late)
    if early.size == 0 or early.shape != late.shape or step == 0:
        raise ValueError("a run needs its first decisions and a start off the zero")
    return bool(late[0]) if step > 0 else bool(early[0])


def run_passes(figures, name):
    """An enabled run passes when the bench's criterion holds, it started outside on its own side, and the logic
    entered the run's mode and reads lock at the end of a record that reaches its first judgement."""
    tag = f"settle_{name}_"
    return all(figures.get(tag + key, 0) for key in ("locked", "started_outside", "logic_mode_entered",
                                                      "logic_judged", "logic_lock"))


def twin_fails(figures, name):
    """A disabled run fails when the logic entered the run's mode and reached its first judgement, and neither
    the bench's criterion nor the logic's lock flag holds at the end."""
    tag = f"settle_{name}_"
    judged = figures.get(tag + "logic_mode_entered", 0) and figures.get(tag + "logic_judged", 0)
    return bool(judged and not figures.get(tag + "locked", 1) and not figures.get(tag + "logic_lock", 1))


def write_record(path, command, record):
    lines = [f"# generated by {command}", ",".join(RECORD_COLUMNS)]
    for k in range(len(record["errors"])):
        lines.append(f"{k},{record['marks'][k]:.6e},{record['errors'][k]:.4e},{int(record['early'][k])},"
                     f"{int(record['late'][k])},{int(record['fine'][k])},{int(record['lock'][k])}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def record_rows(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated by "):
        raise ValueError(f"{path}: no generator line or no rows")
    if tuple(lines[1].split(",")) != RECORD_COLUMNS:
        raise ValueError(f"{path}: the columns are not {','.join(RECORD_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:]):
        cells = line.split(",")
        if len(cells) != len(RECORD_COLUMNS) or int(cells[0]) != number:
            raise ValueError(f"{path}: row {number} is garbled")
        if any(cells[k] not in ("0", "1") for k in (3, 4, 6)):
            raise ValueError(f"{path}: row {number} has a decision or a lock flag that is not 0 or 1")
        rows.append({"mark": float(cells[1]), "error": float(cells[2]), "early": cells[3] == "1",
                     "late": cells[4] == "1", "fine": int(cells[5]), "lock": cells[6] == "1"})
    return rows


def read_record(path):
    """errors and inside decisions of a record written by write_record."""
    rows = record_rows(path)
    errors = np.array([row["error"] for row in rows])
    inside = np.array([not row["early"] and not row["late"] for row in rows], dtype=bool)
    return errors, inside


def read_logic_lock(path):
    """The logic's lock flag at each cycle of a record written by write_record."""
    return np.array([row["lock"] for row in record_rows(path)], dtype=bool)


# deck

def stand_in_cells():
    cells = loop_deck.split_cells(spice.netlist())
    for block in ("ring", "divider", "buffer"):
        if block not in cells:
            raise spice.SimulationError(f"the netlist has no {block} cell to replace")
        del cells[block]
    for helper in ("ring_stage", "ring_bank"):
        if helper not in cells:
            raise spice.SimulationError(f"the netlist has no {helper} cell for the ring's loads")
    return "\n".join(cells.values()) + "\n" + STAND_INS.read_text()


def fit_lines(params, band, n, width, delay, theta, origin, arm, moving, null, vbp_offset, vbp_ratio, lag=0.0):
    f_nom = n * F_REF
    phase, shift = pull_points(params.pull_phase_s + null, params.pull_shift_s, 1 / f_nom)
    return "\n".join([
        pwl_function("beh_ftable", *frequency_points(params, band)),
        pwl_function("beh_pull", phase, shift),
        f".param beh_f_nom={f_nom:.9g} beh_fine_step={params.fine_step[band]:.9g}",
        f".param beh_width_ps={width * 1e12:.6g} beh_lag_ps={lag * 1e12:.6g} beh_delay={delay:.6g} beh_high={FB_HIGH_CYCLES}",
        f".param beh_sharp={edge_sharpness(n):.6g} beh_origin={origin} beh_arm={arm:.6g} beh_run={moving:.6g}",
        f".param beh_vbp_ratio={vbp_ratio:.6g}",
        "ebeh_gate beh_gate 0 xtop.xpulser.gate 0 1",
        "ebeh_vctrl beh_vctrl 0 vctrl 0 1",
        f".ic v(xtop.xring.offset)={vbp_offset:.6g}",
        f".ic v(beh_theta)={theta:.9f}",
    ])


# a single operating point of the pump failed at ff_cold, so vctrl is swept up to the run's value
SWEEP_START = 0.15
# where the sweep fails too, the pump settles from rest in a transient of its own
SETTLE_STOP = 300e-9
SETTLE_STEP = 100e-12


def deep_nodes(cells, name):
    """Internal nodes of a cell and of every cell it holds, as instance paths."""
    lines = cells[name].splitlines()
    ports = set(word.lower() for word in lines[0].split()[2:])
    nodes, paths = set(), []
    for line in lines[1:]:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            nodes.update(word.lower() for word in words[1:-1])
            paths += [f"{words[0].lower()}.{node}" for node in deep_nodes(cells, words[-1].lower())]
        else:
            count = {"n": 4, "r": 2, "c": 2}.get(kind, 0)
            nodes.update(word.lower() for word in words[1:1 + count])
    return sorted(nodes - ports - {"0"}) + paths


PFD_PORTS = ("up", "upb", "dn", "dnb", "early", "late")


# the pulser at rest with the injection off and trim code 0 stalls at the ff process's reference edge on a 5 ps
# limit, and passes on 2 ps
REST_STEPS = (5e-12, 2e-12)


def block_rest(folder, corner, name, cell, instance, stimuli, ports, levels):
    """Every node of a block at rest at the end of a short run of it alone, keyed as the settling deck
    names them, and the Newton iterations spent.

    `instance` is the block's line in the top cell, `stimuli` the sources of its inputs, `ports` its
    output ports as the deck names them, and `levels` the level, False for low and True for high,
    that each output must rest at."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    cells = loop_deck.split_cells(spice.netlist())
    used = [cell] + [other for other in cells if other.startswith(cell + "_")]
    label = instance.split()[0].lower()
    nodes = deep_nodes(cells, cell)
    names = [f"v({label}.{node})" for node in nodes] + [f"v({port})" for port in ports]
    folder = pathlib.Path(folder)
    iterations = 0
    for number, step in enumerate(REST_STEPS):
        text = "\n".join([f"{cell} at rest", header, *(cells[other] for other in used), f"vsupply vdd 0 {vdd}",
                          *stimuli, instance.replace(" vss ", " 0 "), ".options method=gear",
                          f".tran 1p 5n 0 {step:.4g} uic"])
        try:
            data = spice.run(text, folder, name, names, stop=5e-9)
        except spice.SimulationError:
            iterations += log_effort(folder, name)
            log = folder / f"{name}.log"
            if "timestep too small" not in log.read_text().lower() or number == len(REST_STEPS) - 1:
                raise
            log.replace(log.with_name(f"{name}.try{number}.log"))
            continue
        iterations += log_effort(folder, name)
        break
    values = {key: float(data[key][-1]) for key in names}
    for port, high in levels.items():
        level = values[f"v({port})"]
        if not (level > 0.9 * vdd if high else level < 0.1 * vdd):
            raise spice.SimulationError(f"the {cell} does not come to rest: {port} at {level:.3f} V")
    state = {}
    for key, value in values.items():
        node = key[2:-1]
        state[node if node in TOP_NETS else "xtop." + node] = value
    return state, iterations


# nets of the settling deck's own top level; every other node is inside the lynlock instance xtop
TOP_NETS = ("early", "late", "ref_clk", "fb", "vctrl")


def pfd_rest(folder, corner):
    """The PFD at rest after a reference and a feedback edge that come together. The deck's operating
    point holds it, so that the PFD starts idle with both pumps off rather than in whatever state the
    operating point finds for its flops."""
    edge = f"pwl(0 0 0.5n 0 0.52n {{vdd}} 1.5n {{vdd}} 1.52n 0)"
    return block_rest(folder, corner, "pfd_rest", "pfd",
                      "xpfd ref_mark fb div_rstb up upb dn dnb early late vdd vss pfd",
                      [f"vref ref_mark 0 {edge}", f"vfb fb 0 {edge}", "vrun div_rstb 0 {vdd}"], PFD_PORTS,
                      {"up": False, "dn": False, "upb": True, "dnb": True})


def pulser_rest(folder, corner, inject, trim, ports_v):
    """The pulser at rest after one reference cycle, with the run's enable and trim and its switch's
    ends at the stages' common mode. From the operating point alone ref_mark started high at ss_hot,
    so the first reference edge gave no marker."""
    bits = [f"vtrim{k} trim{k} 0 {{{trim >> k & 1}*vdd}}" for k in range(3)]
    return block_rest(folder, corner, "pulser_rest", "pulser",
                      "xpulser ref_clk inj_en trim0 trim1 trim2 s1p s1n ref_mark vdd vss pulser",
                      [f"vref ref_clk 0 pwl(0 0 0.5n 0 0.52n {{vdd}} 2.5n {{vdd}} 2.52n 0)",
                       f"ven inj_en 0 {{{int(inject)}*vdd}}", *bits, f"vs1p s1p 0 {ports_v:.6g}",
                       f"vs1n s1n 0 {ports_v:.6g}"],
                      ("ref_mark",), {"ref_mark": False})


def bias_point(folder, corner, vctrl, park):
    """Every node of the pump and of the ring's stages at rest at their operating point for this
    vctrl, and the Newton iterations spent. From rest the stages' tails kicked vbn and vbp, and the
    ring ran some percent off its table for tens of ns."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    cells = loop_deck.split_cells(spice.netlist())
    pump, stage = cells["pump"], cells["ring_stage"]
    names = ["v(vbp)", "v(vbn)", "v(cm)", *(f"v(xpump.{node})" for node in deep_nodes(cells, "pump"))]
    names += [f"v(o{k}{side})" for k in range(1, 5) for side in "pn"]
    names += [f"v(xstage{k}.{node})" for k in range(1, 5) for node in deep_nodes(cells, "ring_stage")]
    common = ["pump and ring bias", header, pump, stage, f"vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {vctrl:.6g}",
              f"vpark park 0 {vdd if park else 0}", "vpreset preset 0 0", "vup up 0 0", f"vupb upb 0 {vdd}",
              "vdn dn 0 0", f"vdnb dnb 0 {vdd}", "xpump up upb dn dnb park preset vctrl vbp vbn vdd 0 pump",
              *(f"xstage{k} cm cm o{k}p o{k}n vbp vbn vdd 0 ring_stage" for k in range(1, 5)),
              "bcm cmraw 0 v = 0.5*(v(o1p) + v(o1n))", "rcm cmraw cm 100k", "ccm cm 0 10f"]
    folder = pathlib.Path(folder)
    step = (vctrl - SWEEP_START) / 20
    try:
        data = spice.run("\n".join(common + [f".dc vvctrl {SWEEP_START} {vctrl + step / 2:.9g} {step:.9g}"]),
                         folder, "pump_bias", names)
        if abs(data["v-sweep"][-1] - vctrl) > 1e-6:
            raise spice.SimulationError(f"the pump's sweep ended at {data['v-sweep'][-1]:.4f} V, not at {vctrl:.4f} V")
        values = {name: float(data[name][-1]) for name in names}
        iterations = log_effort(folder, "pump_bias")
    except spice.SimulationError:
        iterations = log_effort(folder, "pump_bias")
        settle = common + [".options method=gear", f".ic v(vbp)={vdd} v(vbn)=0",
                           f".tran {SETTLE_STEP:.4g} {SETTLE_STOP:.4g} 0 {SETTLE_STEP:.4g} uic"]
        data = spice.run("\n".join(settle), folder, "pump_settle", names, stop=SETTLE_STOP)
        iterations += log_effort(folder, "pump_settle")
        late = data["time"] > SETTLE_STOP - 20e-9
        for name in ("v(vbp)", "v(vbn)"):
            drift = np.ptp(data[name][late])
            if drift > 1e-4:
                raise spice.SimulationError(f"the pump's {name} still moves {drift * 1e3:.2f} mV at the end of its settling run")
        values = {name: float(data[name][-1]) for name in names}

    def deck_node(name):
        node = name[2:-1]
        if node.startswith("xpump."):
            return "xtop." + node
        if node in ("vbp", "vbn"):
            return "xtop." + node
        # stages 1 and 3 drive the ring's ports, which are nets of the top cell
        if node in ("o1p", "o1n", "o3p", "o3n"):
            return "xtop.s" + node[1:]
        return "xtop.xring." + node

    return {deck_node(name): value for name, value in values.items()}, iterations


def start_lines(corner, band, fine, bias, trip):
    """.ic lines of the start state, with the ring's banks at `band` and `fine`."""
    vdd = spice.supply(spice.header(corner))
    lines = [f".ic v({node})={value:.5f}" for node, value in bias.items()]
    # the coupling capacitor starts charged to the reference's mean, as in the loop deck, because from
    # the trip point the input sat 5 mV off trip at the end of every falling edge and crept across it
    lines.append(f".ic v(xtop.xreceiver.a)={trip - vdd / 2:.4f} v(xtop.xreceiver.b)={vdd:.4f}")
    codes = [(f"band{k}", band >> k & 1) for k in range(3)] + [(f"fine{k}", fine >> k & 1) for k in range(7)]
    for side in "pn":
        lines += [f".ic v(xtop.xring.xbank1{side}.x{name})={vdd:.4f}" for name, bit in codes if not bit]
    return "\n".join(lines)


# Breakpoints every 20 ps through the stretches of each reference cycle where the receiver, the pulser, the marker,
# fb and the PFD switch. ngspice lands on each and takes its next step from a tenth of the gap, so those edges come
# on short steps. Without them the tt fallback run stalled at 50 ns on trap and at 70 ns on gear, as ref_mark and fb
# came together near lock, and the same deck with them ran on trap past both.
LANDINGS = ((20e-12, 320e-12), (2.02e-9, 2.12e-9))
LANDING_SPACING = 20e-12


def landing_points(first, stop):
    """The landings of every reference cycle from the entry edge on."""
    points = []
    for k in range(-1, int(np.ceil((stop - first) / T_REF)) + 1):
        for begin, end in LANDINGS:
            at = first + k * T_REF + np.arange(begin, end + LANDING_SPACING / 2, LANDING_SPACING)
            points += [float(t) for t in at if t < stop]
    return points


def deck(corner, run, first, stop, fit, start):
    """The top level with the stand-ins and the whole logic, which takes the run's codes through its registers and
    enters the run's mode on the entry edge, a period before `first`. A run with `inject` false ties the top's
    inj_en low, and one with `pump` false ties park high."""
    mode, n = run["mode"], run["n"]
    vdd = spice.supply(spice.header(corner))
    edges = first + T_REF * np.arange(int(np.ceil((stop - first) / T_REF)))
    landings = " ".join(f"{at:.6g} {1e-6 * (k % 2):g}" for k, at in enumerate(landing_points(first, stop)))
    lines = [f"lynlock settling, {mode} at N = {n}", spice.header(corner), stand_in_cells(),
             f".include {ROOT / 'spice' / 'lynlock.sp'}", OPTIONS, fit,
             "vsupply vdd 0 {vdd}", "vground vss 0 0", f"vlanding landing 0 pwl(0 0 {landings})",
             "rlanding landing 0 1k",
             *loop_deck.entry_lines(mode, n, run["band"], run["trim"], run["fine"], first, edges, vdd,
                                    held_outputs(run)),
             "xtop ref_in clk_out ref_clk fb early late band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6",
             "+ trim0 trim1 trim2 nsel0 nsel1 nsel2 inj_en park preset div_rstb vctrl vdd vss lynlock",
             f"cload clk_out vss {loop_deck.OUTPUT_LOAD:.6g}",
             f".ic v(vctrl)={run['vctrl']:.6g}", start,
             ".options method=trap", f".tran {STEPS['tt'][0][1]:.4g} {stop:.6g} 0 {STEPS['tt'][0][2]:.4g}"]
    return "\n".join(lines)


# measurement

def rising(waves, name, vdd, after=0.0):
    edges = measure.crossings(waves["time"], waves[name], vdd / 2)
    return edges[edges > after]


def gate_pulses(waves, vdd):
    """(start, end) of every switch pulse, at half supply on the gate."""
    time, gate = waves["time"], waves["v(xtop.xpulser.gate)"]
    if np.all(gate >= vdd / 2):
        return np.zeros((0, 2))
    on = measure.crossings(time, gate, vdd / 2, rising=False)
    off = measure.crossings(time, gate, vdd / 2)
    pulses = []
    for start in on:
        later = off[off > start]
        if later.size and later[0] - start < T_REF / 4:
            pulses.append((start, later[0]))
    return np.array(pulses).reshape(-1, 2)


# the stand-in's switch is on as 0.5 * (1 - tanh((gate - vdd / 2) / SWITCH_SCALE)), spice/behavioural.sp
SWITCH_SCALE = 0.03


def switch_shape(waves, vdd, pulses, margin=50e-12):
    """Mean time integral of the stand-in's switch over each pulse, and the mean lag of its median on the
    midpoint of the gate's half-supply crossings. The integral is the width over which the stand-in spreads
    the pull curve's shift, so that a whole pulse gives the curve's value; it differs from the width at half
    supply by a few percent (30.1 against 29.6 ps at tt, 50.2 against 49.0 ps at ss_hot). The stand-in finds
    its pulse centre at the median, and the lag, 0.2 to 0.4 ps at tt and ss_hot, takes it back to the midpoint,
    where the beta bench and this bench read the crossing's offset."""
    time, gate = waves["time"], waves["v(xtop.xpulser.gate)"]
    on = 0.5 * (1 - np.tanh((gate - vdd / 2) / SWITCH_SCALE))
    widths, lags = [], []
    for start, end in pulses:
        window = (time >= start - margin) & (time <= end + margin)
        t, o = time[window], on[window]
        area = np.concatenate(([0.0], np.cumsum(0.5 * (o[1:] + o[:-1]) * np.diff(t))))
        widths.append(float(area[-1]))
        lags.append(float(np.interp(area[-1] / 2, area, t)) - 0.5 * (start + end))
    return float(np.mean(widths)), float(np.mean(lags))


def ring_phase(waves, n, at):
    """The stand-in ring's phase in cycles at the given instants."""
    theta = np.interp(at, waves["time"], waves["v(beh_theta)"])
    return n * F_REF * np.asarray(at) + theta


def free_frequency(waves, n, begin, end):
    """Mean frequency of the phase node over [begin, end]."""
    phase = ring_phase(waves, n, np.array([begin, end]))
    return (phase[1] - phase[0]) / (end - begin)


def pulse_shift(waves, n, pulse, guard=100e-12):
    """Phase of the ring's nearest crossing against the pulse centre and the shift the pulse
    gave, both in seconds, from the phase node on either side of the pulse."""
    start, end = pulse
    centre = 0.5 * (start + end)
    f = 1e9 * float(np.interp(centre, waves["time"], waves["v(beh_freq)"]))
    before = ring_phase(waves, n, start - guard) + f * (centre - (start - guard))
    after = ring_phase(waves, n, end + guard) - f * ((end + guard) - centre)
    half_turns = 2 * before
    offset = (half_turns - np.floor(half_turns + 0.5)) / 2
    return float(-offset / f), float(-(after - before) / f)


def ring_errors(waves, n, centres, null, guard=100e-12):
    """The ring's rising crossing against the null at each pulse centre, in seconds, positive
    when the ring is late, from the phase before the pulse acts and within half a period."""
    centres = np.asarray(centres, dtype=float)
    f = 1e9 * np.interp(centres, waves["time"], waves["v(beh_freq)"])
    before = ring_phase(waves, n, centres - guard) + f * guard
    ahead = before - np.floor(before + 0.5)
    errors = -ahead / f - null
    period = 1 / f
    return (errors + period / 2) % period - period / 2


def decisions(waves, vdd, marks):
    """Early and late at the first ref_clk rising edge after each ref_mark edge, where the
    integral path samples them, for the marks that have one, and those edges."""
    clocks = rising(waves, "v(ref_clk)", vdd)
    reads = []
    for mark in marks:
        later = clocks[clocks > mark]
        if not later.size or later[0] - mark > T_REF:
            break
        reads.append(later[0])
    reads = np.array(reads)
    early = np.interp(reads, waves["time"], waves["v(early)"]) > vdd / 2
    late = np.interp(reads, waves["time"], waves["v(late)"]) > vdd / 2
    return early, late, reads


def fine_codes(waves, vdd, at):
    bits = [(np.interp(at, waves["time"], waves[f"v(fine{bit})"]) > vdd / 2).astype(int) << bit for bit in range(7)]
    return np.sum(bits, axis=0)


def pfd_delay(waves, vdd, after):
    """fb rising to dn rising, averaged over the record after `after`."""
    fb = rising(waves, "v(fb)", vdd, after)
    dn = rising(waves, "v(xtop.dn)", vdd, after)
    delays = []
    for edge in fb:
        later = dn[dn > edge]
        if later.size and later[0] - edge < T_REF / 4:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise ValueError("too few dn edges follow fb to give the PFD's delay")
    return float(np.mean(delays))


def log_effort(folder, name):
    log = pathlib.Path(folder) / f"{name}.log"
    if not log.exists():
        raise ValueError(f"{name}: no log to count Newton iterations from")
    iterations = spice.log_iterations(log.read_text())
    if not iterations:
        raise ValueError(f"{name}: the log gives no Newton iterations")
    return iterations


def run_deck(text, folder, name, stop, corner, signals=SIGNALS):
    """spice.run with the tries of STEPS in turn after a stall; returns the waves, the
    iterations of every try, and the step limit and number of the try that passed. A stalled
    try's log is kept."""
    iterations = 0
    tries = STEPS[spice.process(corner)]
    for number, (method, first, step) in enumerate(tries):
        deck_text = re.sub(r"(?m)^\.options method=\w+$", f".options method={method}", text)
        deck_text = re.sub(r"(?m)^\.tran .*$", f".tran {first:.4g} {stop:.6g} 0 {step:.4g}", deck_text)
        try:
            waves = spice.run(deck_text, folder, name, signals, stop=stop)
        except spice.SimulationError as error:
            iterations += log_effort(folder, name)
            if "timestep too small" not in str(error).lower() or number == len(tries) - 1:
                raise
            log = pathlib.Path(folder) / f"{name}.log"
            log.replace(log.with_name(f"{name}.try{number}.log"))
            continue
        return waves, iterations + log_effort(folder, name), step, number


# runs

def calibrate(folder, corner, params, run, trip, null, ratio, bias):
    """A run that enters injection as the runs do, with the switch pulsing but not yet acting on the ring: the
    pulse's width and centre, the marker's lead on it, the PFD's delay, and the free-running ring against the
    parameters. `bias` is the start state of the pump, the stages, the pulser and the PFD."""
    n, band, fine, vctrl = run["n"], run["band"], run["fine"], run["vctrl"]
    vdd = spice.supply(spice.header(corner))
    setting = dict(run, mode="injection", inject=True, pump=True)
    first = first_edge(setting)
    stop = calibration_stop(first)
    f0 = params.frequency(band, vctrl, fine)
    theta, origin = start_phase(f0, first + 0.5 * T_REF, n, phase_start(first))
    provisional = divider_delay(params.loop_delay_s, 0.5 * params.loop_delay_s)
    fit = fit_lines(params, band, n, 30e-12, provisional, theta, origin, 1.0, phase_start(first), null,
                    bias["xtop.vbp"] - vctrl, ratio)
    text = deck(corner, setting, first, stop, fit, start_lines(corner, loop_deck.RESET_BAND, fine, bias, trip))
    loop_deck.link_logic(folder, loop_deck.LOGIC_VVP)
    waves, effort, step, attempt = run_deck(text, folder, "calibration", stop, corner)

    # the entry edge's pulse does not act on the phase and is left out
    pulses = gate_pulses(waves, vdd)
    pulses = pulses[pulses[:, 0] > first - T_REF / 2]
    sources = first + T_REF * np.arange(CALIBRATION_CYCLES)
    if len(pulses) != CALIBRATION_CYCLES:
        raise ValueError(f"calibration: {len(pulses)} switch pulses for {CALIBRATION_CYCLES} reference edges")
    marks = rising(waves, "v(xtop.ref_mark)", vdd, first - T_REF / 2)
    if marks.size != CALIBRATION_CYCLES:
        raise ValueError(f"calibration: {marks.size} ref_mark edges for {CALIBRATION_CYCLES} reference edges")
    width = float(np.mean(pulses[:, 1] - pulses[:, 0]))
    acting, lag = switch_shape(waves, vdd, pulses)
    # the receiver's self-bias may still move the pulse centre over these cycles, and the first pulse's own
    # is the one a run starts from
    centre = float(pulses[0].mean() - sources[0])
    # the integral path tracks from the entry edge on, so each cycle is held against its own fine code
    free = [free_frequency(waves, n, source + FREE_SPAN[0], source + FREE_SPAN[1]) for source in sources]
    codes = fine_codes(waves, vdd, sources + FREE_SPAN[0])
    errors = [measured / params.frequency(band, vctrl, int(code)) - 1 for measured, code in zip(free, codes)]
    return {"width": width, "acting": acting, "lag": lag, "centre": centre, "mark": float(marks[0] - sources[0]),
            "mark_lead": float(np.mean(marks - pulses.mean(axis=1))),
            "pfd_delay": pfd_delay(waves, vdd, first - T_REF / 2), "frequency_error": max(errors, key=abs),
            "iterations": effort, "step": step, "try": attempt}


def start_key(run):
    """What a run's start state depends on. Every run starts from the logic's reset, with the pump parked, the
    injection off and the reset trim code, so only its vctrl is left."""
    return run["vctrl"]


def start_states(folder, corner, keys, jobs):
    """The start state of the pump, the stages, the pulser and the PFD for each start key, and the Newton
    iterations spent on them. Runs of one call with the same key share it."""
    folder = pathlib.Path(folder)
    rest, total = pfd_rest(folder / "pfd_rest", corner)
    ordered = sorted(keys)

    def one(item):
        k, vctrl = item
        bias, iterations = bias_point(folder / f"bias_{k}", corner, vctrl, park=True)
        pulser, effort = pulser_rest(folder / f"pulser_{k}", corner, False, loop_deck.RESET_TRIM, bias["xtop.s1p"])
        return bias | pulser, iterations + effort

    states = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for key, (state, iterations) in zip(ordered, pool.map(one, enumerate(ordered))):
            states[key] = state | rest
            total += iterations
    return states, total


def settling_run(folder, corner, params, name, run, calibration, trip, null, ratio, bias):
    n, band, fine, vctrl, mode = run["n"], run["band"], run["fine"], run["vctrl"], run["mode"]
    vdd = spice.supply(spice.header(corner))
    vbp_offset = bias["xtop.vbp"] - vctrl
    f0 = params.frequency(band, vctrl, fine)
    delay = divider_delay(params.loop_delay_s, calibration["pfd_delay"])
    first = first_edge(run)
    if mode == "injection":
        # placed from the marker, as the error is read, so that the first error is the intended start
        first_crossing = first + calibration["mark"] - calibration["mark_lead"] + null + run["step_s"]
    else:
        first_crossing = first + calibration["mark"] + run["step_s"] - delay
    theta, origin = start_phase(f0, first_crossing, n, phase_start(first))
    fit = fit_lines(params, band, n, calibration["acting"], delay, theta, origin, first - PHASE_LEAD,
                    phase_start(first), null, vbp_offset, ratio, calibration["lag"])
    stop = run_stop(first)
    text = deck(corner, run, first, stop, fit, start_lines(corner, loop_deck.RESET_BAND, fine, bias, trip))
    loop_deck.link_logic(folder / name, loop_deck.LOGIC_VVP)
    waves, effort, step, attempt = run_deck(text, folder / name, name, stop, corner, SIGNALS + logic_signals(run))
    figures, record = analyse(waves, params, name, run, vdd, null, calibration, first)
    figures |= logic_flags(waves, name, run, vdd, first, record["reads"])
    record["lock"] = logic_reads(waves, vdd, record["reads"])
    figures[f"settle_{name}_ngspice_iterations"] = effort
    figures[f"settle_{name}_max_step_ps"] = step * 1e12
    figures[f"settle_{name}_try"] = attempt
    return figures, record


def logic_reads(waves, vdd, reads):
    """The logic's lock flag at each read instant."""
    return np.interp(reads, waves["time"], waves["v(lock)"]) > vdd / 2


def logic_flags(waves, name, run, vdd, first, reads):
    """The logic's own flags at the run's end: lock and fallback, whether it entered the run's mode, and whether
    the record reaches the logic's first judgement of lock (loop_deck.LOGIC_JUDGEMENT_CYCLES); and the cycle at
    whose read the lock flag first stood high, or -1.

    The mode is read on the logic's own outputs, which in a disabled run drive nets of their own."""
    time = waves["time"]
    end = len(time) - 1
    inj_en, park = logic_signals(run)
    high = {key: bool(waves[signal][end] > vdd / 2)
            for key, signal in (("lock", "v(lock)"), ("fallback", "v(fallback)"), ("div_rstb", "v(div_rstb)"),
                                ("inj_en", inj_en), ("park", park))}
    entered = loop_deck.mode_entered(run["mode"], high["div_rstb"], high["inj_en"], high["park"])
    compared = int(np.floor((time[end] - first) / T_REF)) + 1
    flags = logic_reads(waves, vdd, reads)
    rose = np.flatnonzero(flags)
    tag = f"settle_{name}_logic"
    return {f"{tag}_lock": int(high["lock"]), f"{tag}_fallback": int(high["fallback"]),
            f"{tag}_mode_entered": int(entered),
            f"{tag}_judged": int(compared > loop_deck.LOGIC_JUDGEMENT_CYCLES),
            f"{tag}_lock_cycle": int(rose[0]) if rose.size else -1}


def check_first_feedback(name, feedback, marks):
    """The divider gives no edge in the entry cycle, and its first edge after the entry is the first comparison's."""
    if not feedback.size or not marks.size or abs(feedback[0] - marks[0]) > T_REF / 4:
        raise ValueError(f"{name}: the divider's first edge after the entry is not the first comparison's")


def analyse(waves, params, name, run, vdd, null, calibration, first_edge):
    """Figures and per-cycle record of one settling run from its waveforms, whose first comparison edge is
    `first_edge`."""
    n, band, mode = run["n"], run["band"], run["mode"]
    marks = rising(waves, "v(xtop.ref_mark)", vdd, first_edge - T_REF / 2)
    early, late, reads = decisions(waves, vdd, marks)
    if early.size < LIMIT_CYCLES:
        raise ValueError(f"{name}: {early.size} detector decisions in {LIMIT_CYCLES} cycles")
    marks, early, late, reads = marks[:LIMIT_CYCLES], early[:LIMIT_CYCLES], late[:LIMIT_CYCLES], reads[:LIMIT_CYCLES]
    feedback = rising(waves, "v(fb)", vdd, first_edge - T_REF)
    check_first_feedback(name, feedback, marks)
    if mode == "injection":
        errors = ring_errors(waves, n, marks - calibration["mark_lead"], null)
    else:
        errors = measure.phase_error(feedback, marks)
        if errors.size < LIMIT_CYCLES:
            raise ValueError(f"{name}: {errors.size} comparisons in {LIMIT_CYCLES} cycles")
    inside = ~early & ~late
    first = lock_cycle(errors, inside)
    outside = started_outside(early, late, run["step_s"])
    codes = fine_codes(waves, vdd, marks)

    # the ring free running between pulses in the last eight cycles, against the parameters at the
    # deck's own vctrl and code; the worse of them is kept
    errors_free = []
    for mark, code in zip(marks[-9:-1], codes[-9:-1]):
        begin, end = mark + FREE_SPAN[0], mark + FREE_SPAN[1]
        window = (waves["time"] >= begin) & (waves["time"] <= end)
        expected = params.frequency(band, float(np.mean(waves["v(vctrl)"][window])), int(code))
        errors_free.append(free_frequency(waves, n, begin, end) / expected - 1)
    free_error = max(errors_free, key=abs)

    figures = {
        f"settle_{name}_locked": int(first >= 0),
        f"settle_{name}_started_outside": int(outside),
        f"settle_{name}_lock_cycle": first,
        f"settle_{name}_step_ps": run["step_s"] * 1e12,
        f"settle_{name}_error_start_ps": errors[0] * 1e12,
        f"settle_{name}_error_end_ps": errors[-1] * 1e12,
        f"settle_{name}_fine_min": int(codes.min()),
        f"settle_{name}_fine_max": int(codes.max()),
        f"settle_{name}_cycles": int(errors.size),
        f"settle_{name}_free_error_ppm": 1e6 * free_error,
    }
    if "basin_s" in run:
        figures[f"settle_{name}_basin_ps"] = run["basin_s"] * 1e12
    if "vctrl_preset" in run:
        # how far the fitted table sits from the channel's own preset, found on the transistor loop
        figures[f"settle_{name}_vctrl_v"] = run["vctrl"]
        figures[f"settle_{name}_table_offset_ppm"] = 1e6 * (params.frequency(band, run["vctrl_preset"]) / (n * F_REF) - 1)
    if mode == "injection" and run.get("inject", True):
        pulses = gate_pulses(waves, vdd)
        pulses = pulses[pulses[:, 0] > first_edge - T_REF / 2]
        if not pulses.size:
            raise ValueError(f"{name}: no switch pulse with the injection on")
        phase, shift = pulse_shift(waves, n, pulses[0])
        curve = pull_points(params.pull_phase_s + null, params.pull_shift_s, 1 / (n * F_REF))
        expected = float(np.interp(phase * 1e12, *curve)) * 1e-12
        figures[f"settle_{name}_pull_phase_ps"] = phase * 1e12
        figures[f"settle_{name}_pull_shift_ps"] = shift * 1e12
        figures[f"settle_{name}_pull_expected_ps"] = expected * 1e12
        figures[f"settle_{name}_pull_error_pct"] = 100 * (shift / expected - 1)
    return figures, {"marks": marks, "errors": errors, "early": early, "late": late, "fine": codes, "reads": reads}


def disabled(run):
    """The run with the injection or, in fallback, the pump held off."""
    return dict(run, inject=False) if run["mode"] == "injection" else dict(run, pump=False)


def enabled(run):
    return run.get("inject", True) and run.get("pump", True)


def settle(folder, corner, params, runs, records=None, jobs=1):
    """Settling runs with the behavioural ring and divider; figures by run. The per-cycle
    records are returned in `records` when a dict is given, and `jobs` runs go at once after
    the shared calibration."""
    folder = pathlib.Path(folder)
    cp = CornerParameters.from_dict(params)
    # the parameters place the pull curve against its null; without null_s the null is taken at the pulse centre
    null = float(params.get("null_s", 0.0))
    for name, run in runs.items():
        missing = [key for key in ("mode", "n", "band", "vctrl", "fine", "trim", "step_s") if key not in run]
        if missing:
            raise ValueError(f"run {name} lacks {', '.join(missing)}")
        if run["mode"] not in ("injection", "fallback"):
            raise ValueError(f"run {name} has mode {run['mode']!r}")
    if not runs:
        raise ValueError("no settling run is given")
    ratio = gain_ratio(params)
    trip = loop_deck.receiver_trip(folder / "receiver", corner)
    total = log_effort(folder / "receiver", "receiver_trip")

    # one calibration a trim code, at the injection channel where there is one
    ordered = sorted(runs.items(), key=lambda item: item[1]["mode"] != "injection")
    calibrated = {}
    for name, run in ordered:
        calibrated.setdefault(run["trim"], run)
    keys = {start_key(run) for run in runs.values()}
    states, effort = start_states(folder / "start", corner, keys, jobs)
    total += effort
    figures = {"settle_start_iterations": effort}
    calibrations = {}
    for trim, run in calibrated.items():
        c = calibrations[trim] = calibrate(folder / f"calibration_trim{trim}", corner, cp, run, trip, null, ratio,
                                           states[start_key(run)])
        tag = f"settle_trim{trim}"
        figures[f"{tag}_pulse_width_ps"] = c["width"] * 1e12
        figures[f"{tag}_switch_integral_ps"] = c["acting"] * 1e12
        figures[f"{tag}_switch_lag_ps"] = c["lag"] * 1e12
        figures[f"{tag}_pulse_centre_ps"] = c["centre"] * 1e12
        figures[f"{tag}_mark_lead_ps"] = c["mark_lead"] * 1e12
        figures[f"{tag}_pfd_delay_ps"] = c["pfd_delay"] * 1e12
        figures[f"{tag}_free_error_ppm"] = c["frequency_error"] * 1e6
        figures[f"{tag}_calibration_iterations"] = c["iterations"]
        figures[f"{tag}_calibration_max_step_ps"] = c["step"] * 1e12
        figures[f"{tag}_calibration_try"] = c["try"]
        total += c["iterations"]

    def one(item):
        name, run = item
        try:
            return name, *settling_run(folder, corner, cp, name, run, calibrations[run["trim"]], trip, null, ratio,
                                       states[start_key(run)])
        except spice.SimulationError as error:
            # a run that ngspice could not finish is reported and counts as neither passing nor failing
            print(f"{name}: {error}", flush=True)
            effort = sum(spice.log_iterations(path.read_text()) for path in (folder / name).glob("*.log"))
            return name, {f"settle_{name}_simulated": 0, f"settle_{name}_locked": 0,
                          f"settle_{name}_ngspice_iterations": effort}, None

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, result, record in pool.map(one, runs.items()):
            figures |= result
            total += result[f"settle_{name}_ngspice_iterations"]
            if record is None:
                continue
            figures[f"settle_{name}_simulated"] = 1
            if records is not None:
                records[name] = record
            print(f"{name}: error start {result[f'settle_{name}_error_start_ps']:.2f} ps, end "
                  f"{result[f'settle_{name}_error_end_ps']:.2f} ps, lock cycle {result[f'settle_{name}_lock_cycle']}, "
                  f"logic lock {result[f'settle_{name}_logic_lock']} (from cycle "
                  f"{result[f'settle_{name}_logic_lock_cycle']}), "
                  f"{result[f'settle_{name}_ngspice_iterations']} Newton iterations", flush=True)

    fit_ok = all(abs(c["frequency_error"]) <= FREQUENCY_TOLERANCE for c in calibrations.values())
    fit_ok = fit_ok and all(abs(figures.get(f"settle_{name}_free_error_ppm", np.inf)) <= 1e6 * FREQUENCY_TOLERANCE
                            for name in runs)
    pulls = [figures[key] for key in figures if key.endswith("_pull_error_pct")]
    fit_ok = fit_ok and all(abs(value) <= 100 * PULL_TOLERANCE for value in pulls)
    figures["settle_fit_ok"] = int(fit_ok)
    simulated = all(figures[f"settle_{name}_simulated"] for name in runs)
    for name in runs:
        if figures[f"settle_{name}_simulated"]:
            figures[f"settle_{name}_passed"] = int(run_passes(figures, name))
    passing = simulated and all(run_passes(figures, name) for name, run in runs.items() if enabled(run))
    failing = simulated and all(twin_fails(figures, name) for name, run in runs.items() if not enabled(run))
    figures["settle_locked"] = int(fit_ok and passing and failing)
    figures["settle_ngspice_iterations"] = total
    return figures


def loop_runs(params, channels, corner):
    """The four settling runs from the channels' presets and the model inputs.

    Each run takes its channel's N, band and trim, and the vctrl at which the fitted ring runs at N f_ref in that
    band, as a preset is trimmed to frequency; the channel's own vctrl, found on the transistor loop, is kept to
    print how far the table sits from it. The injection runs start outside the detector's window, which lies
    t_off_s ± delta_s from the null in ring phase, by half its half-width and at least 2 ps, and the fallback runs an
    eighth of a ring period off."""
    t_off, delta = float(params["t_off_s"]), float(params["delta_s"])
    cp = CornerParameters.from_dict(params)
    for mode in ("injection", "fallback"):
        missing = [key for key in ("n", "band", "vctrl", "trim") if key not in channels.get(mode, {})]
        if missing:
            raise ValueError(f"the {mode} channel lacks {', '.join(missing)}")
    expected = {"injection": INJECTION_N, "fallback": FALLBACK_N.get(corner)}
    for mode, n in expected.items():
        if n is not None and channels[mode]["n"] != n:
            raise ValueError(f"the {mode} channel is N = {channels[mode]['n']}, the runs are made at N = {n}")

    def settings(mode, step):
        channel = channels[mode]
        n, band = int(channel["n"]), int(channel["band"])
        vctrl = cp.vctrl_for(band, n * F_REF)
        if vctrl is None:
            raise ValueError(f"band {band} does not reach N = {n} within the pump's window")
        return {"mode": mode, "n": n, "band": band, "vctrl": float(vctrl), "vctrl_preset": float(channel["vctrl"]),
                "fine": FINE_MID, "trim": int(channel["trim"]), "step_s": step}

    period = 1 / (channels["injection"]["n"] * F_REF)
    early_edge, late_edge = basin_edges(params["pull_phase_s"], params["pull_shift_s"], period)
    margin = max(WINDOW_MARGIN, WINDOW_MARGIN_SHARE * delta)
    runs = {"injection_late": settings("injection", t_off + delta + margin) | {"basin_s": late_edge},
            "injection_early": settings("injection", t_off - delta - margin) | {"basin_s": early_edge}}
    fallback_period = 1 / (channels["fallback"]["n"] * F_REF)
    runs["fallback_late"] = settings("fallback", FALLBACK_STEP * fallback_period)
    runs["fallback_early"] = settings("fallback", -FALLBACK_STEP * fallback_period)
    return runs


def development_runs(params, corner, trim):
    """Channels from the parameters alone: each channel's band and vctrl on frequency at fine code 64."""
    cp = CornerParameters.from_dict(params)
    channels = {}
    for mode, n in (("injection", INJECTION_N), ("fallback", FALLBACK_N[corner])):
        band = cp.channel_band(n)
        if band is None:
            raise ValueError(f"no band holds N = {n} at {corner}")
        channels[mode] = {"n": n, "band": band, "vctrl": cp.vctrl_for(band, n * F_REF), "trim": trim}
    return loop_runs(params, channels, corner)


def main():
    global LIMIT_CYCLES
    parser = argparse.ArgumentParser(description="settling runs of the loop with a behavioural ring and divider")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--params", required=True, help="model_inputs.json, copied into the run folder")
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--runs", default=",".join(RUNS))
    parser.add_argument("--disabled", action="store_true",
                        help="the same runs with the injection or, in fallback, the pump held off, which must fail")
    parser.add_argument("--records", help="folder for each run's per-cycle record (CORNER_RUN.csv)")
    parser.add_argument("--jobs", type=int, default=1, help="settling runs at once, one ngspice each")
    parser.add_argument("--cycles", type=int, default=LIMIT_CYCLES,
                        help=f"reference cycles a run lasts; fewer than {LIMIT_CYCLES} reach no judgement of the logic's, so "
                             "they cannot pass and serve only to try a deck")
    parser.add_argument("--calibration-only", action="store_true",
                        help="the calibration run of the first run's trim, with its free-running check")
    args = parser.parse_args()
    LIMIT_CYCLES = args.cycles

    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "model_inputs.json"
    if pathlib.Path(args.params).resolve() != copy.resolve():
        shutil.copyfile(args.params, copy)
    params = json.loads(copy.read_text())
    every = development_runs(params, args.corner, args.trim)
    names = args.runs.split(",")
    unknown = [name for name in names if name not in every]
    if unknown:
        raise SystemExit(f"unknown runs: {', '.join(unknown)}")
    runs = {name: every[name] for name in names}
    if args.disabled:
        runs = {f"{name}_disabled": disabled(run) for name, run in runs.items()}
    (folder / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")
    if args.calibration_only:
        run = next(iter(runs.values()))
        trip = loop_deck.receiver_trip(folder / "receiver", args.corner)
        key = start_key(run)
        states, _ = start_states(folder / "start", args.corner, {key}, 1)
        result = calibrate(folder / f"calibration_trim{run['trim']}", args.corner, CornerParameters.from_dict(params),
                           run, trip, float(params.get("null_s", 0.0)), gain_ratio(params), states[key])
        for name, value in result.items():
            print(f"{name} = {float(value):.6g}")
        return
    records = {}
    figures = settle(folder, args.corner, params, runs, records, args.jobs)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    if args.records:
        target = pathlib.Path(args.records)
        target.mkdir(parents=True, exist_ok=True)
        command = " ".join(["python3", "benches/loop_settle.py", *sys.argv[1:]])
        for name, record in records.items():
            write_record(target / f"{args.corner}_{name}.csv", command, record)


if __name__ == "__main__":
    main()
