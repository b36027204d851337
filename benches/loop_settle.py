import argparse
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
LIMIT_CYCLES = 44
CALIBRATION_CYCLES = 6
REF_START = 2.0e-9
ARM = REF_START - 0.5e-9
# Trap stalled on ref_in, ref_clk and the pulser's nodes ("timestep too small") once the step may
# grow past 4 ps, with the default options and also with gear. A tighter truncation and relative
# tolerance hold up to a 10 ps step, and the short first step gets the blocks through the start
# from rest. The node shunts are 100 Gohm: the loop deck's 100 Mohm drained the parked vctrl at
# 2.2 mV/us, a thousand times the pump's own droop, and without shunts the calibration stalled at 12 ns.
OPTIONS = ".options method=trap minbreak=1e-13 trtol=1 reltol=1e-4 rshunt=1e11"
FIRST_STEP = 4e-12
MAX_STEP = 10e-12

# These stalls come and go with small changes of the deck, so a deck that stalls is run again with a
# shorter first step and step limit. Only the solver's steps change, and the tries' iterations all count.
STEPS = ((FIRST_STEP, MAX_STEP), (2e-12, 8e-12), (1e-12, 6e-12))
FB_HIGH_CYCLES = 4
FB_EDGE = 15e-12
FREQUENCY_TOLERANCE = 5e-4
PULL_TOLERANCE = 0.1

# steps are shares of the output period, positive for a ring late of the reference
RUNS = {
    "injection_late": {"mode": "injection", "n": 18, "step": 1 / 8},
    "injection_early": {"mode": "injection", "n": 18, "step": -1 / 24},
    "fallback": {"mode": "fallback", "n": {"tt": 16, "ss_hot": 18, "ff_cold": 14}, "step": 1 / 8},
}

SIGNALS = ["v(xtop.ref_mark)", "v(fb)", "v(early)", "v(late)", "v(vctrl)", "v(beh_theta)", "v(beh_freq)",
           "v(xtop.xpulser.gate)", "v(xtop.dn)", *(f"v(fine{bit})" for bit in range(7))]


# fit of the stand-ins

def pull_points(phase_s, shift_s, period):
    """The pull curve in ps, closed to zero a quarter period from the null on either side.

    A pulse halfway between a rising and a falling crossing of the differential stage
    pulls neither way, so the curve is taken linearly from its last measured point to zero
    there and held at zero beyond."""
    phase = np.asarray(phase_s, dtype=float)
    shift = np.asarray(shift_s, dtype=float)
    if phase.ndim != 1 or phase.size != shift.size or phase.size < 4:
        raise ValueError("the pull curve needs four or more points, each with a phase and a shift")
    if np.any(np.diff(phase) <= 0):
        raise ValueError("the pull curve's phases do not rise")
    quarter = period / 4
    if phase[0] <= -quarter or phase[-1] >= quarter:
        raise ValueError("the pull curve reaches a quarter period from the null")
    xs = np.concatenate(([-period, -quarter], phase, [quarter, period])) * 1e12
    ys = np.concatenate(([0.0, 0.0], shift, [0.0, 0.0])) * 1e12
    return xs, ys


def frequency_points(params, band, margin=0.1):
    """Ring frequency against vctrl at fine code 64, as the model interpolates it, with
    the ends carried on linearly."""
    xs = params.vctrl_points_v
    points = np.concatenate(([xs[0] - margin], xs, [xs[-1] + margin]))
    return points, np.array([params.frequency(band, float(v)) for v in points])


def pwl_function(name, xs, ys):
    pairs = ", ".join(f"{x:.9g}, {y:.9g}" for x, y in zip(xs, ys))
    return f".func {name}(x) = pwl(x, {pairs})"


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


def held_from(inside, consecutive=HOLD_CYCLES):
    """First index of the final unbroken run of inside decisions, or None when that run does
    not reach the end or is shorter than `consecutive`."""
    inside = np.asarray(inside, dtype=bool)
    if inside.ndim != 1 or inside.size == 0:
        raise ValueError("no decisions")
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    first = int(outside[-1]) + 1 if outside.size else 0
    return first if inside.size - first >= consecutive else None


# deck

def stand_in_cells():
    cells = loop_deck.split_cells(spice.netlist())
    for block in ("ring", "divider"):
        if block not in cells:
            raise spice.SimulationError(f"the netlist has no {block} cell to replace")
        del cells[block]
    for helper in ("ring_stage", "ring_bank"):
        if helper not in cells:
            raise spice.SimulationError(f"the netlist has no {helper} cell for the ring's loads")
    return "\n".join(cells.values()) + "\n" + STAND_INS.read_text()


def fit_lines(params, band, n, width, delay, theta, origin, arm, null):
    f_nom = n * F_REF
    phase, shift = pull_points(params.pull_phase_s + null, params.pull_shift_s, 1 / f_nom)
    return "\n".join([
        pwl_function("beh_ftable", *frequency_points(params, band)),
        pwl_function("beh_pull", phase, shift),
        f".param beh_f_nom={f_nom:.9g} beh_fine_step={params.fine_step[band]:.9g}",
        f".param beh_width_ps={width * 1e12:.6g} beh_delay={delay:.6g} beh_high={FB_HIGH_CYCLES}",
        f".param beh_sharp={edge_sharpness(n):.6g} beh_origin={origin} beh_arm={arm:.6g} beh_run={ARM:.6g}",
        "ebeh_gate beh_gate 0 xtop.xpulser.gate 0 1",
        "ebeh_vctrl beh_vctrl 0 vctrl 0 1",
        f".ic v(beh_theta)={theta:.9f}",
    ])


# a single operating point of the pump failed at ff_cold, so vctrl is swept up to the run's value
SWEEP_START = 0.15


def cell_nodes(cell):
    """Internal nodes of a cell, from its transistor, resistor and capacitor lines."""
    lines = cell.splitlines()
    ports = set(lines[0].split()[2:])
    nodes = set()
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(words[0][0].lower(), 0)
        nodes.update(word.lower() for word in words[1:1 + count])
    return sorted(nodes - ports - {"0"})


def bias_point(folder, corner, vctrl, park):
    """Every node of the pump at its operating point for this vctrl, so that its bias generator
    starts settled. From rest it moved vbp by some mV over tens of ns, and the ring with it."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    cell = loop_deck.split_cells(spice.netlist())["pump"]
    nodes = cell_nodes(cell)
    step = (vctrl - SWEEP_START) / 20
    text = "\n".join(["pump bias", header, cell, f"vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {vctrl:.6g}",
                      f"vpark park 0 {vdd if park else 0}", "vpreset preset 0 0", "vup up 0 0", f"vupb upb 0 {vdd}",
                      "vdn dn 0 0", f"vdnb dnb 0 {vdd}", "xpump up upb dn dnb park preset vctrl vbp vbn vdd 0 pump",
                      f".dc vvctrl {SWEEP_START} {vctrl + step / 2:.9g} {step:.9g}"])
    names = ["v(vbp)", "v(vbn)", *(f"v(xpump.{node})" for node in nodes)]
    data = spice.run(text, folder, "pump_bias", names)
    if abs(data["v-sweep"][-1] - vctrl) > 1e-6:
        raise spice.SimulationError(f"the pump's sweep ended at {data['v-sweep'][-1]:.4f} V, not at {vctrl:.4f} V")
    return {name[2:-1].replace("xpump.", "xtop.xpump.", 1) if "xpump." in name else "xtop." + name[2:-1]:
            float(data[name][-1]) for name in names}


def start_lines(corner, band, fine, bias, trip):
    vdd = spice.supply(spice.header(corner))
    vbp = bias["xtop.vbp"]
    lines = [f".ic v({node})={value:.5f}" for node, value in bias.items()]
    lines.append(f".ic v(xtop.xring.vbpslow)={vbp:.5f}")

    # the stages at rest sit at the ring's common mode
    common = (vdd + vbp) / 2
    nodes = ["xtop.xring.cm", "xtop.s1p", "xtop.s1n", "xtop.s3p", "xtop.s3n"] + [f"xtop.xring.s{k}{side}" for k in (2, 4) for side in "pn"]
    lines += [f".ic v({node})={common:.4f}" for node in nodes]
    lines += [f".ic v(xtop.{name}.g{side})={vdd / 2:.4f}" for name in ("xbufdiv", "xbufout") for side in "pn"]
    lines.append(f".ic v(xtop.xreceiver.a)={trip - 0.005:.4f} v(xtop.xreceiver.b)={trip + 0.05:.4f}")
    codes = [(f"band{k}", band >> k & 1) for k in range(3)] + [(f"fine{k}", fine >> k & 1) for k in range(7)]
    for side in "pn":
        lines += [f".ic v(xtop.xring.xbank1{side}.x{name})={vdd:.4f}" for name, bit in codes if not bit]
    return "\n".join(lines)


def deck(corner, mode, n, band, fine, vctrl, trim, stop, fit, start, inject=True):
    """The top level with the stand-ins. `mode` is injection (pump parked, fine code from the
    integral path) or fallback (pump on, fine code held)."""
    inj_en = 1 if mode == "injection" and inject else 0
    if mode == "fallback":
        wake = REF_START - 0.2e-9
        park = f"pwl(0 {{vdd}} {wake:.6g} {{vdd}} {wake + 20e-12:.6g} 0)"
    else:
        park = "{vdd}"
    release = ARM
    lines = [f"lynlock settling, {mode} at N = {n}", spice.header(corner), stand_in_cells(),
             f".include {ROOT / 'spice' / 'lynlock.sp'}", OPTIONS, fit,
             "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vref ref_source vss pulse(0 {{vdd}} {REF_START:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
             "rref ref_source ref_in 50",
             *loop_deck.code_bits("band", band, 3), *loop_deck.code_bits("nsel", n - 14, 3),
             *loop_deck.code_bits("trim", trim, 3),
             loop_deck.logic_lines(1, fine) if inj_en else "\n".join(loop_deck.code_bits("fine", fine, 7)),
             f"vinj_en inj_en vss {{{inj_en}*vdd}}", f"vpark park vss {park}", "vpreset preset vss 0",
             f"vdiv_rstb div_rstb vss pwl(0 0 {release:.6g} 0 {release + 20e-12:.6g} {{vdd}})",
             "xtop ref_in clk_out ref_clk fb early late band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6",
             "+ trim0 trim1 trim2 nsel0 nsel1 nsel2 inj_en park preset div_rstb vctrl vdd vss lynlock",
             f"cload clk_out vss {loop_deck.OUTPUT_LOAD:.6g}",
             f".ic v(vctrl)={vctrl:.6g}", start,
             f".tran {FIRST_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g} uic"]
    return "\n".join(lines)


# measurement

def rising(waves, name, vdd, after=0.0):
    edges = measure.crossings(waves["time"], waves[name], vdd / 2)
    return edges[edges > after]


def gate_pulses(waves, vdd):
    """(start, end) of every switch pulse, at half supply on the gate."""
    time, gate = waves["time"], waves["v(xtop.xpulser.gate)"]
    on = measure.crossings(time, gate, vdd / 2, rising=False)
    off = measure.crossings(time, gate, vdd / 2)
    pulses = []
    for start in on:
        later = off[off > start]
        if later.size and later[0] - start < T_REF / 4:
            pulses.append((start, later[0]))
    return np.array(pulses).reshape(-1, 2)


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


def decisions(waves, vdd, marks):
    """Early and late at mid-cycle after each ref_mark edge."""
    at = marks + T_REF / 2
    early = np.interp(at, waves["time"], waves["v(early)"]) > vdd / 2
    late = np.interp(at, waves["time"], waves["v(late)"]) > vdd / 2
    return early, late


def fine_codes(waves, vdd, at):
    bits = [(np.interp(at, waves["time"], waves[f"v(fine{bit})"]) > vdd / 2).astype(int) << bit for bit in range(7)]
    return np.sum(bits, axis=0)


def pfd_delay(waves, vdd):
    """fb rising to dn rising, averaged over the record."""
    fb = rising(waves, "v(fb)", vdd, ARM)
    dn = rising(waves, "v(xtop.dn)", vdd, ARM)
    delays = []
    for edge in fb:
        later = dn[dn > edge]
        if later.size and later[0] - edge < T_REF / 4:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise ValueError("too few dn edges follow fb to give the PFD's delay")
    return float(np.mean(delays))


def run_deck(text, folder, name, stop):
    """spice.run with the steps of STEPS in turn after a stall; returns the waves, the
    iterations of every try and the step limit that passed."""
    iterations = 0
    for first, step in STEPS:
        deck_text = re.sub(r"(?m)^\.tran .*$", f".tran {first:.4g} {stop:.6g} 0 {step:.4g} uic", text)
        try:
            waves = spice.run(deck_text, folder, name, SIGNALS, stop=stop)
        except spice.SimulationError as error:
            iterations += effort_of(folder, name)
            if "timestep too small" not in str(error).lower() or (first, step) == STEPS[-1]:
                raise
            continue
        return waves, iterations + effort_of(folder, name), step


def effort_of(folder, name):
    log = (pathlib.Path(folder) / f"{name}.log").read_text()
    found = re.findall(r"(?m)^Transient iterations = (\d+)", log)
    if not found:
        raise ValueError(f"{name}: the log gives no Newton iterations")
    return int(found[-1])


# runs

def calibrate(folder, corner, params, run, trip, null):
    """A run with the switch pulsing but not yet acting on the ring: the pulse's width and
    centre, the PFD's delay, and the free-running ring against the parameters."""
    n, band, fine, vctrl, trim = run["n"], run["band"], run["fine"], run["vctrl"], run["trim"]
    vdd = spice.supply(spice.header(corner))
    bias = bias_point(folder, corner, vctrl, park=True)
    stop = REF_START + CALIBRATION_CYCLES * T_REF
    f0 = params.frequency(band, vctrl, fine)
    theta, origin = start_phase(f0, REF_START + 0.5 * T_REF, n, ARM)
    provisional = divider_delay(params.loop_delay_s, 0.5 * params.loop_delay_s)
    fit = fit_lines(params, band, n, 30e-12, provisional, theta, origin, 1.0, null)
    text = deck(corner, "injection", n, band, fine, vctrl, trim, stop, fit,
                start_lines(corner, band, fine, bias, trip))
    loop_deck.link_logic(folder)
    waves, iterations, step = run_deck(text, folder, "calibration", stop)

    pulses = gate_pulses(waves, vdd)
    sources = REF_START + T_REF * np.arange(CALIBRATION_CYCLES)
    if len(pulses) != CALIBRATION_CYCLES:
        raise ValueError(f"calibration: {len(pulses)} switch pulses for {CALIBRATION_CYCLES} reference edges")
    width = float(np.mean(pulses[:, 1] - pulses[:, 0]))
    # the receiver's self-bias is still settling, so the centre moves some 15 ps over these cycles at tt
    # and the first pulse's own is the one a run starts from
    centre = float(pulses[0].mean() - sources[0])
    measured = free_frequency(waves, n, REF_START, stop)
    return {"width": width, "centre": centre, "pfd_delay": pfd_delay(waves, vdd),
            "frequency": measured, "expected": f0, "frequency_error": measured / f0 - 1,
            "iterations": iterations, "step": step}


def settling_run(folder, corner, params, name, run, calibration, trip, null):
    n, band, fine, vctrl, trim, mode = run["n"], run["band"], run["fine"], run["vctrl"], run["trim"], run["mode"]
    vdd = spice.supply(spice.header(corner))
    bias = bias_point(folder / name, corner, vctrl, park=mode == "injection")
    f0 = params.frequency(band, vctrl, fine)
    delay = divider_delay(params.loop_delay_s, calibration["pfd_delay"])
    first_crossing = REF_START + calibration["centre"] + null + run["step_s"]
    theta, origin = start_phase(f0, first_crossing, n, ARM)
    fit = fit_lines(params, band, n, calibration["width"], delay, theta, origin, ARM, null)
    stop = REF_START + (LIMIT_CYCLES + 0.5) * T_REF
    text = deck(corner, mode, n, band, fine, vctrl, trim, stop, fit, start_lines(corner, band, fine, bias, trip))
    if mode == "injection":
        loop_deck.link_logic(folder / name)
    waves, iterations, step = run_deck(text, folder / name, name, stop)
    figures, record = analyse(waves, params, name, run, vdd, null)
    figures[f"settle_{name}_ngspice_iterations"] = iterations
    figures[f"settle_{name}_max_step_ps"] = step * 1e12
    return figures, record


def analyse(waves, params, name, run, vdd, null):
    """Figures and per-cycle record of one settling run from its waveforms."""
    n, band, fine, mode = run["n"], run["band"], run["fine"], run["mode"]
    stop = waves["time"][-1]
    marks = rising(waves, "v(xtop.ref_mark)", vdd, ARM)
    feedback = rising(waves, "v(fb)", vdd, ARM)
    if marks.size < LIMIT_CYCLES or feedback.size < 2:
        raise ValueError(f"{name}: {marks.size} ref_mark and {feedback.size} fb edges in {LIMIT_CYCLES} cycles")
    errors = measure.phase_error(feedback, marks)
    marks = marks[:errors.size]
    early, late = decisions(waves, vdd, marks[marks + T_REF / 2 < stop])
    inside = ~early & ~late
    first = held_from(inside)
    periods = np.diff(feedback)
    held = periods[-HOLD_CYCLES:]
    counts = bool(held.size == HOLD_CYCLES and np.all(np.abs(held - T_REF) < 0.25 / (n * F_REF)))
    codes = fine_codes(waves, vdd, marks)

    # the ring free running between pulses in the last eight cycles, against the parameters at the
    # deck's own vctrl and code; the worse of them is kept
    errors_free = []
    for mark, code in zip(marks[-9:-1], codes[-9:-1]):
        begin, end = mark + 0.8e-9, mark + 3.2e-9
        window = (waves["time"] >= begin) & (waves["time"] <= end)
        expected = params.frequency(band, float(np.mean(waves["v(vctrl)"][window])), int(code))
        errors_free.append(free_frequency(waves, n, begin, end) / expected - 1)
    free_error = max(errors_free, key=abs)

    figures = {
        f"settle_{name}_locked": int(first is not None and counts),
        f"settle_{name}_lock_cycle": first if first is not None else -1,
        f"settle_{name}_step_ps": run["step_s"] * 1e12,
        f"settle_{name}_phase_error_start_ps": errors[0] * 1e12,
        f"settle_{name}_phase_error_end_ps": errors[-1] * 1e12,
        f"settle_{name}_fine_min": int(codes.min()),
        f"settle_{name}_fine_max": int(codes.max()),
        f"settle_{name}_cycles": int(inside.size),
        f"settle_{name}_free_error_ppm": 1e6 * free_error,
    }
    if mode == "injection":
        pulses = gate_pulses(waves, vdd)
        phase, shift = pulse_shift(waves, n, pulses[0])
        curve = pull_points(params.pull_phase_s + null, params.pull_shift_s, 1 / (n * F_REF))
        expected = float(np.interp(phase * 1e12, *curve)) * 1e-12
        figures[f"settle_{name}_pull_phase_ps"] = phase * 1e12
        figures[f"settle_{name}_pull_shift_ps"] = shift * 1e12
        figures[f"settle_{name}_pull_expected_ps"] = expected * 1e12
        figures[f"settle_{name}_pull_error_pct"] = 100 * (shift / expected - 1)
    return figures, {"marks": marks, "errors": errors, "inside": inside, "fine": codes}


def settle(folder, corner, params, runs):
    """Settling runs with the behavioural ring and divider; figures by run."""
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
    trip = loop_deck.receiver_trip(folder / "receiver", corner)

    figures = {}
    calibrations = {}
    for name, run in runs.items():
        if run["trim"] not in calibrations:
            calibrations[run["trim"]] = calibrate(folder / f"calibration_trim{run['trim']}", corner, cp, run, trip, null)
            c = calibrations[run["trim"]]
            tag = f"settle_trim{run['trim']}"
            figures[f"{tag}_pulse_width_ps"] = c["width"] * 1e12
            figures[f"{tag}_pulse_centre_ps"] = c["centre"] * 1e12
            figures[f"{tag}_pfd_delay_ps"] = c["pfd_delay"] * 1e12
            figures[f"{tag}_free_error_ppm"] = c["frequency_error"] * 1e6
            figures[f"{tag}_calibration_iterations"] = c["iterations"]
            figures[f"{tag}_calibration_max_step_ps"] = c["step"] * 1e12

    total = sum(c["iterations"] for c in calibrations.values())
    records = {}
    for name, run in runs.items():
        result, records[name] = settling_run(folder, corner, cp, name, run, calibrations[run["trim"]], trip, null)
        figures |= result
        total += result[f"settle_{name}_ngspice_iterations"]

    fit_ok = all(abs(c["frequency_error"]) <= FREQUENCY_TOLERANCE for c in calibrations.values())
    fit_ok = fit_ok and all(abs(figures[f"settle_{name}_free_error_ppm"]) <= 1e6 * FREQUENCY_TOLERANCE for name in runs)
    pulls = [figures[key] for key in figures if key.endswith("_pull_error_pct")]
    fit_ok = fit_ok and all(abs(value) <= 100 * PULL_TOLERANCE for value in pulls)
    figures["settle_fit_ok"] = int(fit_ok)
    figures["settle_locked"] = int(fit_ok and all(figures[f"settle_{name}_locked"] for name in runs))
    figures["settle_ngspice_iterations"] = total
    return figures


def development_runs(params, corner, trim, names):
    """Presets from the parameters alone: each run's band and vctrl on frequency at fine code 64."""
    runs = {}
    for name in names:
        spec = RUNS[name]
        n = spec["n"][corner] if isinstance(spec["n"], dict) else spec["n"]
        band = params.channel_band(n)
        if band is None:
            raise ValueError(f"no band holds N = {n} at {corner}")
        vctrl = params.vctrl_for(band, n * F_REF)
        runs[name] = {"mode": spec["mode"], "n": n, "band": band, "vctrl": vctrl, "fine": FINE_MID, "trim": trim,
                      "step_s": spec["step"] / (n * F_REF)}
    return runs


def main():
    parser = argparse.ArgumentParser(description="settling runs of the loop with a behavioural ring and divider")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--params", required=True, help="model_inputs.json, copied into the run folder")
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--runs", default=",".join(RUNS))
    parser.add_argument("--calibration-only", action="store_true",
                        help="the calibration run of the first run's trim, with its free-running check")
    args = parser.parse_args()

    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "model_inputs.json"
    if pathlib.Path(args.params).resolve() != copy.resolve():
        shutil.copyfile(args.params, copy)
    params = json.loads(copy.read_text())
    runs = development_runs(CornerParameters.from_dict(params), args.corner, args.trim, args.runs.split(","))
    (folder / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")
    if args.calibration_only:
        run = next(iter(runs.values()))
        trip = loop_deck.receiver_trip(folder / "receiver", args.corner)
        result = calibrate(folder / f"calibration_trim{run['trim']}", args.corner, CornerParameters.from_dict(params),
                           run, trip, float(params.get("null_s", 0.0)))
        for name, value in result.items():
            print(f"{name} = {float(value):.6g}")
        return
    for name, value in settle(folder, args.corner, params, runs).items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
