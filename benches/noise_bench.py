import argparse
import os
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lynlock import measure as metrics, noise, spice  # noqa: E402
import channels  # noqa: E402
import ring_bench  # noqa: E402

F_REF = 250e6
CHANNELS = (18, 14)
FINE = ring_bench.FINE_MID
VBN_STEP = 0.005
# a channel taken from a coarse band table is put on frequency by sized ring runs of two vctrl steps
VCTRL_STEP = 0.01
ON_TARGET = 2e-3
SETTING_RUNS = 3

KICK_CHARGE = 0.25e-15
KICK_WIDTH = 4e-12
# well below the 200 steps a cycle usual for jitter, because the grid fit over many crossings
# leaves some 10 fs rms against kick shifts of picoseconds
STEPS_PER_CYCLE = 70
BEGIN_CYCLES = 2
PRE_CYCLES = 5
# two minus the golden ratio, which spreads the phases as evenly as the ratio itself in fewer cycles
SPACING_CYCLES = 1.382
PAIR_CYCLES = 2.0
SETTLE_CYCLES = 0.75
TAIL = "xring.xstage1.tail"
# node, charge in units of KICK_CHARGE, and cycles to the next kick; a pair of kicks a whole
# number of cycles apart lands at nearly one phase, so its two sizes check the response is linear
KICK_PLAN = ([("s1p", 1, SPACING_CYCLES)] * 20 + [("s1n", 1, SPACING_CYCLES)] * 12
             + [(TAIL, 1, SPACING_CYCLES)] * 10 + [("s1p", 1, PAIR_CYCLES), ("s1p", 2, SPACING_CYCLES)] * 4)
LINEARITY_LIMIT = 0.1

STAGES = 4
BIAS_PHASES = 16
CYCLE_POINTS = 256
DEVICE_FIT = (1e4, 1e9)
BIAS_FIT = (1e4, 1e7)
OFFSET = noise.REFERENCE_OFFSET

# Limits of the bias lines' noise at vctrl, 1 MHz (V/sqrt(Hz)), from the architecture's Budgets table as set by
# the design review's finding 30 for beta = 0.25 and today's stage devices. They are the plan's, not this run's.
VCTRL_BUDGET = {"tt": 8.4e-9, "ss_hot": 6.3e-9, "ff_cold": 8.7e-9}
TOP_DEVICES = 3
# every device's contributions must add up to the output noise to this ratio, or the split is refused
DEVICE_SUM_TOLERANCE = 0.01

WAVES = ["v(s1p)", "v(s1n)", "v(xring.s2p)", "v(xring.s2n)", "v(s3p)", "v(s3n)", "v(xring.s4p)", "v(xring.s4n)",
         f"v({TAIL})"]


# band and vctrl of a channel

def channel_settings(ring, pump=None, channels_n=CHANNELS):
    """Band, vctrl and ring gain (Hz/V, negative) of every channel, chosen from the ring bench's
    band table as the channel figures choose them. Without the pump's window the whole
    vctrl span of the table is usable."""
    points = np.asarray(ring["vctrl"], dtype=float)
    table = np.asarray(ring["table_ghz"], dtype=float) * 1e9
    window = channels.usable_window(pump["window_v"], points) if pump else (points[0], points[-1])
    settings = {}
    for n in channels_n:
        band, vctrl = channels.keep_band(points, table, n * F_REF, window)
        settings[n] = (band, vctrl, channels.gain_at(points, table[band], vctrl))
    return settings


def measured_setting(folder, corner, law, n, band, vctrl):
    """Vctrl and ring gain (Hz/V, negative) of channel n in `band`, from an estimate off a coarse
    band table. A sized ring run at vctrl - VCTRL_STEP / 2 and + VCTRL_STEP / 2, vbn on the replica
    law, gives the frequency and the local gain there, and vctrl moves along that gain until the
    middle lies within ON_TARGET of N f_ref."""
    target = n * F_REF
    for attempt in range(SETTING_RUNS):
        vbps = np.array([vctrl - VCTRL_STEP / 2, vctrl + VCTRL_STEP / 2])
        rows = ring_bench.sized(folder, corner, f"setting{attempt}_n{n}_{corner}", vbps, ring_bench.vbn_for(law, vbps),
                                [band] * 2, [FINE] * 2, [target] * 2)
        low, high = rows[:, 0] * 1e9
        gain = (high - low) / VCTRL_STEP
        if not gain < 0:
            raise ValueError(f"the ring does not slow as vctrl rises in band {band} at {vctrl:.4f} V")
        middle = 0.5 * (low + high)
        if abs(middle / target - 1) <= ON_TARGET:
            return vctrl, gain
        vctrl += (target - middle) / gain
    raise ValueError(f"channel {n} stays more than {ON_TARGET:.1%} off N f_ref after {SETTING_RUNS} runs in band {band}")


def vbn_gain(folder, corner, law, band, vctrl, target):
    """Ring gain to vbn alone (Hz/V) at vbp = vctrl, from vbn stepped by VBN_STEP either side,
    and the mean frequency of the two steps. `target` (Hz) sizes the run."""
    centre = float(ring_bench.vbn_for(law, vctrl)[0])
    rows = ring_bench.sized(folder, corner, f"vbn{band}_{corner}", [vctrl] * 2, [centre - VBN_STEP, centre + VBN_STEP],
                            [band] * 2, [FINE] * 2, [target] * 2)
    return (rows[1, 0] - rows[0, 0]) * 1e9 / (2 * VBN_STEP), float(np.mean(rows[:, 0])) * 1e9


def law_slope(law, vctrl):
    """dvbn/dvbp of the replica law at vctrl."""
    low, high = ring_bench.vbn_for(law, np.array([vctrl - VBN_STEP, vctrl + VBN_STEP]))
    return (high - low) / (2 * VBN_STEP)


# impulse sensitivity

def kick_schedule(period):
    """Start time and charge of every kick, and the node it goes into."""
    kicks = []
    start = PRE_CYCLES * period
    for node, size, spacing in KICK_PLAN:
        kicks.append((node, start, size * KICK_CHARGE))
        start += spacing * period
    return kicks, start + SETTLE_CYCLES * period + 2 * period


def kick_sources(kicks):
    text = ""
    for index, node in enumerate(dict.fromkeys(node for node, _, _ in kicks)):
        points = ["0 0"]
        for _, start, charge in (kick for kick in kicks if kick[0] == node):
            peak = 2 * charge / KICK_WIDTH
            points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
        text += f"ikick{index} 0 {node} pwl({' '.join(points)})\n"
    return text


def kick_run(folder, corner, name, band, vctrl, vbn, period):
    kicks, stop = kick_schedule(period)
    step = f"{period / STEPS_PER_CYCLE * 1e12:.4f}p"
    text, stop, _ = ring_bench.deck(corner, [vctrl] * 2, [vbn] * 2, [band] * 2, [FINE] * 2,
                                    stop - ring_bench.START, step)
    head, tran = text.rsplit(".tran", 1)
    # merged breakpoints move the kicks' edges, so the ring bench's minbreak stays out of this run
    head = head.replace(".options minbreak=1e-13\n", "")
    text = head + kick_sources(kicks) + ".tran" + tran
    return spice.run(text, folder, name, WAVES, stop=stop), kicks


def edge_types(waves):
    """Zero crossings of every stage's differential output, rising and falling, s1 rising first."""
    time = waves["time"]
    types = []
    for p, n in (("v(s1p)", "v(s1n)"), ("v(xring.s2p)", "v(xring.s2n)"), ("v(s3p)", "v(s3n)"),
                 ("v(xring.s4p)", "v(xring.s4n)")):
        for rising in (True, False):
            types.append(metrics.differential_crossings(time, waves[p], waves[n], rising))
    return types


def kick_shifts(types, kicks, period, begin, settle):
    """Period, grid offsets, grid steps and fit residual of a run with kicks.

    Every crossing of type j, m-th of its type, is fitted as
    t = a_j + m * T + D_s, where segment s counts the kicks that started
    before it and D_0 = 0 is the kick-free reference. Crossings before
    `begin` or less than `settle` after the start of a kick are left out.
    Returns T, a, D (one more than the kicks) and the rms residual.

    A kick near a crossing of its own node can cross it two extra times, so
    crossings are counted in cycles of the expected `period` from the time
    between the kept ones."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("the kick times must be one or more rising times")
    rows, times = [], []
    for j, edges in enumerate(types):
        edges = np.asarray(edges, dtype=float)
        segment = np.searchsorted(kicks, edges, side="right")
        since = edges - np.concatenate(([-np.inf], kicks))[segment]
        keep = (edges >= begin) & (since >= settle)
        edges, segment = edges[keep], segment[keep]
        if edges.size < 3:
            raise ValueError(f"edge type {j} has fewer than three settled crossings")
        gaps = np.diff(edges) / period
        cycles = np.round(gaps)
        if np.any(np.abs(gaps - cycles) > 0.25) or np.any(cycles < 1):
            raise ValueError(f"edge type {j} misses or doubles a crossing")
        count = np.concatenate(([0], np.cumsum(cycles)))
        for m, edge, s in zip(count, edges, segment):
            row = np.zeros(len(types) + 1 + kicks.size)
            row[j] = 1
            row[len(types)] = m
            if s > 0:
                row[len(types) + s] = 1
            rows.append(row)
            times.append(edge)
    rows, times = np.array(rows), np.array(times)
    held = rows[:, len(types) + 1:].sum(axis=0)
    if rows.shape[0] == 0 or np.any(held == 0) or np.any(rows[:, :len(types)].sum(axis=0) == 0):
        raise ValueError("a segment or an edge type has no settled crossing to fit")
    if not np.any(rows[:, len(types) + 1:].sum(axis=1) == 0):
        raise ValueError("no settled crossing comes before the first kick")
    solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
    residual = float(np.sqrt(np.mean((rows @ solution - times) ** 2)))
    offsets, fitted = solution[:len(types)], solution[len(types)]
    return fitted, offsets, np.concatenate(([0.0], solution[len(types) + 1:])), residual


def isf(waves, kicks):
    """Gamma of the output and tail nodes on CYCLE_POINTS phases, normalised to the kick charge."""
    types = edge_types(waves)
    starts = np.array([start for _, start, _ in kicks])
    before = types[0][types[0] < starts[0]]
    if before.size < BEGIN_CYCLES + 2:
        raise ValueError("the ring makes too few cycles before the first kick")
    period_guess = float(np.median(np.diff(before)))
    period, offsets, steps, residual = kick_shifts(types, starts, period_guess, BEGIN_CYCLES * period_guess,
                                                   SETTLE_CYCLES * period_guess)
    shifts = np.diff(steps)
    phases = np.mod((starts + KICK_WIDTH / 2 - offsets[0] - steps[:-1]) / period, 1.0)
    charges = np.array([charge for _, _, charge in kicks])
    gamma = noise.isf_from_kicks(shifts, charges, period, KICK_CHARGE)
    nodes = np.array([node for node, _, _ in kicks])
    single = charges == KICK_CHARGE
    double = ~single

    # both outputs of the stage, s1n being s1p half a cycle later
    on_p, on_n = (nodes == "s1p") & single, (nodes == "s1n") & single
    output = noise.on_cycle(np.concatenate([phases[on_p], phases[on_n] - 0.5]),
                            np.concatenate([gamma[on_p], gamma[on_n]]), CYCLE_POINTS)
    p_only = np.interp(phases[on_n] - 0.5, phases[on_p], gamma[on_p], period=1.0)
    symmetry = np.sqrt(np.mean((gamma[on_n] - p_only) ** 2)) / noise.gamma_rms(output)

    # the tail moves at twice the ring frequency, so its samples are folded onto half a cycle
    on_tail = nodes == TAIL
    tail = noise.on_cycle(np.concatenate([phases[on_tail], phases[on_tail] + 0.5]),
                          np.tile(gamma[on_tail], 2), CYCLE_POINTS)

    # linearity from the pairs, the second kick twice the first, the small phase
    # difference between them taken up along the measured curve
    first = np.flatnonzero(double) - 1
    grid = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    moved = np.interp(phases[double], grid, output, period=1.0) - np.interp(phases[first], grid, output, period=1.0)
    peak = np.max(np.abs(output))
    linearity = np.max(np.abs(gamma[double] - gamma[first] - moved)) / peak
    if linearity > LINEARITY_LIMIT:
        raise ValueError(f"a kick of {2 * KICK_CHARGE * 1e15:.2g} fC moves the ring {linearity * 100:.0f}% of the peak "
                         "away from twice the shift of one half its size")
    if residual > 0.05 * np.max(np.abs(shifts)):
        raise ValueError(f"the crossing grid fits to {residual * 1e15:.1f} fs, too coarse for the kicks")
    return {"period": period, "output": output, "tail": tail, "offset": offsets[0], "residual": residual,
            "symmetry": symmetry, "linearity": linearity, "kicks": int(single.sum() + double.sum())}


# device noise at frozen bias points

def stage_devices(text):
    """Transistors of ring_stage as (name, drain, gate, source, body, model and sizes), in stage port names."""
    body = re.search(r"(?ims)^\.subckt\s+ring_stage\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise spice.SimulationError("the netlist holds no ring_stage cell")
    devices = []
    for line in body[1].splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0].lower() == "n":
            if len(fields) < 6:
                raise spice.SimulationError(f"cannot read the transistor line '{line.strip()}'")
            devices.append((fields[0].lower(), *[field.lower() for field in fields[1:5]], " ".join(fields[5:])))
    if not devices:
        raise spice.SimulationError("ring_stage holds no transistors")
    return devices


def stage_nodes(text):
    """Probe name of every node of stage 1, by its port name in ring_stage."""
    stage = re.search(r"(?im)^\.subckt\s+ring_stage\s+([^\n]*)$", text)
    ring = re.search(r"(?im)^\.subckt\s+ring\s+([^\n]*)$", text)
    instance = re.search(r"(?im)^xstage1\s+([^\n]*)$", text)
    if not (stage and ring and instance):
        raise spice.SimulationError("the netlist holds no ring with a stage xstage1")
    ports = stage[1].lower().split()
    connected = instance[1].lower().split()[:len(ports)]
    outside = set(ring[1].lower().split())
    nodes = {}
    for port, node in zip(ports, connected):
        nodes[port] = ("0" if node == "vss" else node) if node in outside else f"xring.{node}"
    return nodes


def terminal_voltage(node, samples, vdd, vbp, vbn):
    fixed = {"0": 0.0, "vdd": vdd, "vbp": vbp, "vbn": vbn}
    if node in fixed:
        return fixed[node]
    key = f"v({node})"
    if key not in samples:
        raise spice.SimulationError(f"no waveform of {node} to freeze a device on")
    return samples[key]


def frozen_deck(corner, devices, nodes, samples, vdd, vbp, vbn):
    """Every stage device held at every sampled bias point, its drain current sensed into one chain."""
    text = spice.header(corner) + "* every device with its terminals held at one bias point of the cycle\n"
    names, sense = [], 0
    first_gate = None
    for k in range(BIAS_PHASES):
        for name, drain, gate, source, body, sizes in devices:
            label = f"{name}_{k:02d}"
            values = []
            for terminal, port in zip("dgsb", (drain, gate, source, body)):
                node = nodes.get(port, f"xring.xstage1.{port}")
                values.append(terminal_voltage(node, {key: wave[k] for key, wave in samples.items()}, vdd, vbp, vbn))
            for terminal, value in zip("dgsb", values):
                ac = " ac 1" if first_gate is None and terminal == "g" else ""
                if ac:
                    first_gate = f"v{terminal}_{label}"
                text += f"v{terminal}_{label} {terminal}_{label} 0 dc {value:.5f}{ac}\n"
            text += f"{label} d_{label} g_{label} s_{label} b_{label} {sizes}\n"
            text += f"h_{label} sense{sense} sense{sense + 1} vd_{label} 1\n"
            sense += 1
            names.append(label)
    text = text.replace(f"sense{sense} ", "0 ")
    text += f".noise v(sense0) {first_gate} dec 5 1e3 1e10 1\n"
    return text, names


def device_noise(folder, corner, name, devices, nodes, samples, vdd, vbp, vbn):
    """White density (A^2/Hz) and flicker at 1 Hz (A^2) of each device at each bias phase."""
    text, labels = frozen_deck(corner, devices, nodes, samples, vdd, vbp, vbn)
    data = spice.run(text, folder, name, [f"noise1.onoise_{label}" for label in labels])
    frequency = data["frequency"]
    white = np.zeros((len(devices), BIAS_PHASES))
    flicker = np.zeros((len(devices), BIAS_PHASES))
    for index, label in enumerate(labels):
        k, j = divmod(index, len(devices))
        white[j, k], flicker[j, k] = noise.fit_white_flicker(frequency, data[f"noise1.onoise_{label}"] ** 2,
                                                             *DEVICE_FIT)
    return white, flicker


def stage_coefficients(devices, nodes, gammas, white, flicker):
    """W and F of every device of one stage, each under the ISF of its source node minus that of its drain.

    A drain current noise flows through the channel from drain to source, so
    it takes charge from the drain node and gives it to the source node."""
    phases = np.arange(BIAS_PHASES) / BIAS_PHASES
    results = {}
    for j, (name, drain, _, source, _, _) in enumerate(devices):
        gamma = node_gamma(nodes.get(source, f"xring.xstage1.{source}"), gammas) - \
            node_gamma(nodes.get(drain, f"xring.xstage1.{drain}"), gammas)
        density = noise.on_cycle(phases, white[j], CYCLE_POINTS)
        one_hertz = noise.on_cycle(phases, flicker[j], CYCLE_POINTS)
        results[name] = (noise.white_coefficient(gamma, density, KICK_CHARGE),
                         noise.flicker_coefficient(gamma, one_hertz, KICK_CHARGE))
    return results


def node_gamma(node, gammas):
    if node in ("0", "vdd", "vbp", "vbn"):
        return np.zeros(CYCLE_POINTS)
    if node == "s1p":
        return gammas["output"]
    if node == "s1n":
        return np.roll(gammas["output"], CYCLE_POINTS // 2)
    if node == TAIL:
        return gammas["tail"]
    raise spice.SimulationError(f"no impulse sensitivity is measured at {node}")


def bias_samples(waves, gammas):
    """Node voltages at BIAS_PHASES points of one kick-free cycle, phase 0 at the s1 rising crossing."""
    period = gammas["period"]
    start = gammas["offset"] + np.ceil((BEGIN_CYCLES * period - gammas["offset"]) / period) * period
    if start + period > PRE_CYCLES * period:
        raise ValueError("no whole kick-free cycle to take bias points from")
    times = start + np.arange(BIAS_PHASES) / BIAS_PHASES * period
    return {key: np.interp(times, waves["time"], waves[key]) for key in WAVES}


# bias lines

def pump_deck(corner, output):
    """The pump at its preset operating point, loaded by four ring stages."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    netlist = spice.netlist() if os.environ.get("SIGNOFF_NETLIST") else spice.netlist(["pump", "ring"])
    text = header + netlist + f"\nvsupply vdd 0 dc {vdd} ac 1\n"
    text += f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\nvpark park 0 0\nvpreset preset 0 {vdd}\n"
    text += "xpump up upb dn dnb park preset vctrl vbp vbn vdd 0 pump\n"
    # each load stage sits as the replica does, one input high, so its gates load vbp and vbn
    text += "".join(f"xload{k} vdd 0 high{k} low{k} vbp vbn vdd 0 ring_stage\n" for k in range(STAGES))
    # the summary count of 1 makes ngspice keep each device's contribution in noise1
    text += f".noise v({output}) vsupply dec 5 1e3 1e10 1\n"
    return text


def noisy_devices(text):
    """ngspice's names of the transistors and resistors of a deck, subcircuits flattened
    (n.xpump.nmpa1 for nmpa1 in the instance xpump)."""
    cells, top, cell = {}, [], None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split("$")[0].lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            cell = fields[1]
            cells[cell] = []
        elif fields[0] == ".ends":
            cell = None
        else:
            (cells[cell] if cell else top).append(fields)
    names = []

    def expand(lines, path):
        for fields in lines:
            kind = fields[0][0]
            if kind == "x":
                model = [field for field in fields[1:] if "=" not in field][-1]
                if model not in cells:
                    raise spice.SimulationError(f"the deck holds no cell {model} for {fields[0]}")
                expand(cells[model], path + [fields[0]])
            elif kind in "nr":
                names.append(f"{kind}.{'.'.join(path + [fields[0]])}" if path else fields[0])

    expand(top, [])
    return names


def bias_noise(folder, corner):
    """Noise densities of vbp, vbn, their difference and vctrl on one frequency axis, and each device's
    part of them, its total and its flicker (the _1overf source of the BSIM-CMG devices and resistors)."""
    outputs = {"vbp": "vbp", "vbn": "vbn", "difference": "vbp,vbn", "vctrl": "vctrl"}

    def one(item):
        name, output = item
        text = pump_deck(corner, output)
        devices = noisy_devices(text)
        if not devices:
            raise spice.SimulationError("the pump deck holds no noisy devices")
        signals = ["noise1.onoise_spectrum"] + [f"noise1.onoise_{device}{part}" for device in devices
                                                for part in ("", "_1overf")]
        data = spice.run(text, folder / name, f"pump_{name}", signals)
        return name, data, devices

    runs = {name: (data, devices) for name, data, devices in map(one, outputs.items())}
    frequency = runs["vbp"][0]["frequency"]
    densities, parts = {}, {}
    for name, (data, devices) in runs.items():
        if data["frequency"].size != frequency.size or not np.allclose(data["frequency"], frequency):
            raise spice.SimulationError("the pump noise runs have unequal frequency axes")
        densities[name] = data["noise1.onoise_spectrum"] ** 2
        for device in devices:
            entry = parts.setdefault(device.split(".", 1)[-1], {"total": {}, "flicker": {}})
            for part, suffix in (("total", ""), ("flicker", "_1overf")):
                if f"noise1.onoise_{device}{suffix}" not in data:
                    raise spice.SimulationError(f"pump_{name} gives no noise of {device}{suffix}")
                entry[part][name] = data[f"noise1.onoise_{device}{suffix}"] ** 2
        summed = sum(entry["total"][name] for entry in parts.values())
        if not np.allclose(summed, densities[name], rtol=DEVICE_SUM_TOLERANCE, atol=0):
            raise spice.SimulationError(f"the devices' parts of v({outputs[name]}) do not add up to its noise")
    return frequency, densities, parts


def line_terms(densities, vbp_gain, vbn_gain):
    """vbp, vbn and correlation terms of the ring's frequency noise (Hz^2/Hz) from densities on vbp,
    vbn and vbp - vbn, of one source or of independent sources together.

    The cross density comes from the difference: Re S_pn = (S_p + S_n - S_p-n) / 2."""
    p, n, difference = densities["vbp"], densities["vbn"], densities["difference"]
    return vbp_gain ** 2 * p, vbn_gain ** 2 * n, vbp_gain * vbn_gain * (p + n - difference)


def bias_frequency_noise(densities, vbp_gain, vbn_gain):
    """Density of the ring's frequency (Hz^2/Hz) from correlated noise on vbp and vbn."""
    vbp, vbn, correlation = line_terms(densities, vbp_gain, vbn_gain)
    total = vbp + vbn + correlation
    if np.any(total < -1e-6 * (vbp + vbn)):
        raise ValueError("the bias noise densities are not consistent with one another")
    return np.maximum(total, 0.0)


def at_offset(frequency, density, offset=OFFSET):
    return np.interp(np.log(offset), np.log(frequency), density)


def vctrl_referred(densities, vbp_gain, vbn_gain, vco_gain):
    """The noise that one device gives through vbp and vbn, referred to vctrl (V^2/Hz), as its
    vbp, vbn and correlation terms.

    Each device is referred through both lines before the square, so a source that moves vbp and
    vbn together counts once with its sign. What the lines carry of the device's noise on vctrl
    itself (Kvco^2 S_vctrl, the preset network while it holds vctrl) is taken off the three terms
    in their own proportions."""
    terms = np.array(line_terms(densities, vbp_gain, vbn_gain), dtype=float) / vco_gain ** 2
    lines = terms.sum(axis=0)
    kept = lines - densities["vctrl"]
    scale = np.divide(kept, lines, out=np.zeros_like(kept, dtype=float), where=lines > 0)
    return terms * scale


def bias_devices(axis, parts, vbp_gain, vbn_gain, vco_gain, offset=OFFSET):
    """At `offset`, every device's bias-line noise at vctrl (V^2/Hz) as (total, flicker, white,
    vbp, vbn, correlation), and the sum over the devices."""
    rows = {}
    for name, entry in parts.items():
        total = {line: at_offset(axis, density, offset) for line, density in entry["total"].items()}
        flicker = {line: at_offset(axis, density, offset) for line, density in entry["flicker"].items()}
        terms = vctrl_referred(total, vbp_gain, vbn_gain, vco_gain)
        flicker_sum = float(vctrl_referred(flicker, vbp_gain, vbn_gain, vco_gain).sum())
        rows[name] = (float(terms.sum()), flicker_sum, float(terms.sum()) - flicker_sum, *map(float, terms))
    if not rows:
        raise ValueError("no device parts of the bias-line noise")
    return rows, tuple(float(value) for value in np.sum(list(rows.values()), axis=0))


def top_devices(rows, count=TOP_DEVICES):
    """The `count` devices of the largest total, largest first, as (name, total, flicker, white)."""
    if len(rows) < count:
        raise ValueError(f"the bias-line noise has {len(rows)} device parts where {count} are ranked")
    ranked = sorted(rows.items(), key=lambda item: item[1][0], reverse=True)[:count]
    return [(name, *values[:3]) for name, values in ranked]


def root(power):
    """Square root that keeps the sign of a power taken off."""
    return float(np.sign(power) * np.sqrt(abs(power)))


# one channel

def channel(n, band, vctrl, vco_gain, law, bias, text, waves, kicks, gain_vbn, device_run):
    """Figures of one channel from its kick run, its vbn gain and the bias line noise.

    device_run(samples) runs the frozen bias points and returns the white and
    flicker parts of every stage device."""
    gammas = isf(waves, kicks)
    frequency = 1 / gammas["period"]

    devices = stage_devices(text)
    nodes = stage_nodes(text)
    white, flicker = device_run(devices, nodes, bias_samples(waves, gammas))
    per_device = stage_coefficients(devices, nodes, gammas, white, flicker)
    stage_white = STAGES * sum(value[0] for value in per_device.values())
    stage_flicker = STAGES * sum(value[1] for value in per_device.values())

    # bias lines, less the part that vctrl's own noise gives through the ring gain
    axis, densities, parts = bias
    gain_vbp = vco_gain - gain_vbn * law_slope(law, vctrl)
    lines = bias_frequency_noise(densities, gain_vbp, gain_vbn)
    rows, referred = bias_devices(axis, parts, gain_vbp, gain_vbn, vco_gain)
    if not referred[0] > 0:
        raise ValueError("the bias lines give no noise at vctrl")
    replica = np.maximum(lines - vco_gain ** 2 * densities["vctrl"], 0.0)
    replica_white, replica_flicker = noise.fit_white_flicker(axis, replica, *BIAS_FIT)
    preset_white, preset_flicker = noise.fit_white_flicker(axis, densities["vctrl"], *BIAS_FIT)
    bias_white, bias_flicker = replica_white / 2, replica_flicker / 2
    preset_coefficients = noise.control_coefficients(vco_gain, preset_white, preset_flicker)

    white_total = stage_white + bias_white
    flicker_total = stage_flicker + bias_flicker

    # the bias lines roll off far below the ring frequency, so their jitter comes from the
    # measured spectrum and not from the fitted white part
    stage_jitter = noise.period_jitter(frequency, stage_white, stage_flicker)
    bias_jitter = noise.density_period_jitter(axis, replica, frequency)
    return {
        "n": n, "band": band, "vctrl": vctrl, "frequency": frequency, "kvco": abs(vco_gain),
        "vbn_gain": gain_vbn, "vbp_gain": gain_vbp,
        "isf_rms": noise.gamma_rms(gammas["output"]), "isf_dc": noise.gamma_dc(gammas["output"]),
        "tail_isf_rms": noise.gamma_rms(gammas["tail"]), "tail_isf_dc": noise.gamma_dc(gammas["tail"]),
        "symmetry": gammas["symmetry"], "linearity": gammas["linearity"], "residual": gammas["residual"],
        "stage_white": stage_white, "stage_flicker": stage_flicker, "bias_white": bias_white,
        "bias_flicker": bias_flicker, "white": white_total, "flicker": flicker_total,
        "replica_white_v2": replica_white / vco_gain ** 2, "replica_flicker_v2": replica_flicker / vco_gain ** 2,
        "preset_white_v2": preset_white, "preset_flicker_v2": preset_flicker,
        "total": noise.phase_noise(OFFSET, white_total, flicker_total),
        "preset": noise.phase_noise(OFFSET, *preset_coefficients),
        "bias": noise.phase_noise(OFFSET, bias_white, bias_flicker),
        "jitter": float(np.hypot(stage_jitter, bias_jitter)), "stage_jitter": stage_jitter,
        "bias_jitter": bias_jitter,
        "devices": per_device,
        "vctrl_noise": referred[0], "vctrl_shares": np.array(referred[3:]) / referred[0],
        "top_devices": top_devices(rows),
    }


def figures(result):
    """Printed figures of one channel, suffixed with its N."""
    suffix = f"_n{result['n']}"
    stage_white = noise.phase_noise(OFFSET, result["stage_white"])
    stage_flicker = noise.phase_noise(OFFSET, 0.0, result["stage_flicker"])
    values = {
        "noise_band": result["band"],
        "noise_vctrl_v": result["vctrl"],
        "noise_ring_ghz": result["frequency"] / 1e9,
        "noise_kvco_ghz_per_v": result["kvco"] / 1e9,
        "noise_kvbn_ghz_per_v": result["vbn_gain"] / 1e9,
        "noise_kvbp_ghz_per_v": result["vbp_gain"] / 1e9,
        "noise_isf_rms": result["isf_rms"],
        "noise_isf_dc": result["isf_dc"],
        "noise_tail_isf_rms": result["tail_isf_rms"],
        "noise_isf_symmetry_pct": 100 * result["symmetry"],
        "noise_isf_linearity_pct": 100 * result["linearity"],
        "noise_grid_residual_fs": result["residual"] * 1e15,
        "noise_l1mhz_dbc_hz": noise.dbc(result["total"]),
        "noise_l1mhz_stage_white_dbc_hz": noise.dbc(stage_white),
        "noise_l1mhz_stage_flicker_dbc_hz": noise.dbc(stage_flicker),
        "noise_l1mhz_bias_dbc_hz": noise.dbc(result["bias"]),
        "noise_l1mhz_preset_vctrl_dbc_hz": noise.dbc(result["preset"]),
        "noise_bias_share_pct": 100 * result["bias"] / result["total"],
        "noise_preset_vctrl_share_pct": 100 * result["preset"] / (result["total"] + result["preset"]),
        "noise_white_coefficient_hz": result["white"],
        "noise_flicker_coefficient_hz2": result["flicker"],
        "noise_flicker_corner_mhz": noise.corner_offset(result["white"], result["flicker"]) / 1e6,
        "noise_period_jitter_fs": result["jitter"] * 1e15,
        "noise_period_jitter_stage_fs": result["stage_jitter"] * 1e15,
        "noise_period_jitter_bias_fs": result["bias_jitter"] * 1e15,
        "noise_bias_vctrl_nv_per_rthz": np.sqrt(result["vctrl_noise"]) * 1e9,
        "noise_bias_vbp_share_pct": 100 * result["vctrl_shares"][0],
        "noise_bias_vbn_share_pct": 100 * result["vctrl_shares"][1],
        "noise_bias_correlation_share_pct": 100 * result["vctrl_shares"][2],
    }
    for rank, (_, total, flicker, white) in enumerate(result["top_devices"], 1):
        values[f"noise_bias_device{rank}_nv_per_rthz"] = root(total) * 1e9
        values[f"noise_bias_device{rank}_flicker_nv_per_rthz"] = root(flicker) * 1e9
        values[f"noise_bias_device{rank}_white_nv_per_rthz"] = root(white) * 1e9
    return {name + suffix: float(value) for name, value in values.items()}


def bias_report(results, corner):
    """Figures of the noisiest channel's bias lines at vctrl against the plan's budget, and printed lines
    naming each channel's largest devices."""
    worst_n = max(results, key=lambda n: results[n]["vctrl_noise"])
    worst = np.sqrt(results[worst_n]["vctrl_noise"])
    values = {"noise_bias_vctrl_worst_nv_per_rthz": worst * 1e9, "noise_bias_vctrl_worst_n": worst_n}
    lines = []
    for n, result in results.items():
        named = ", ".join(f"{name} {root(total) * 1e9:.2f} (flicker {root(flicker) * 1e9:.2f}, "
                          f"white {root(white) * 1e9:.2f})" for name, total, flicker, white in result["top_devices"])
        lines.append(f"noise bias devices at vctrl, 1 MHz, N = {n}, nV/rtHz: {named}")
    budget = VCTRL_BUDGET.get(corner)
    if budget is None:
        lines.append(f"note: the plan sets no budget for the bias lines at vctrl at {corner}")
    else:
        values["noise_bias_vctrl_over_budget_db"] = 20 * np.log10(worst / budget)
        lines.append(f"noise bias lines at vctrl, 1 MHz: {worst * 1e9:.2f} nV/rtHz at N = {worst_n} against "
                     f"the budget of {budget * 1e9:.1f} nV/rtHz at {corner}")
    return {name: float(value) for name, value in values.items()}, lines


def ring_noise_entry(result):
    """The model's ring_noise dict for one channel."""
    return {
        "channel_n": result["n"],
        "frequency_hz": result["frequency"],
        "kvco_hz_per_v": result["kvco"],
        "l1mhz_dbc_hz": noise.dbc(result["total"]),
        "white_coefficient": result["stage_white"],
        "flicker_coefficient": result["stage_flicker"],
        "vctrl_noise_v2_hz": result["replica_white_v2"],
        "vctrl_flicker_v2": result["replica_flicker_v2"],
        "preset_noise_v2_hz": result["preset_white_v2"],
        "preset_flicker_v2": result["preset_flicker_v2"],
        "period_jitter_s": result["jitter"],
    }


def ring_noise(values):
    """ring_noise dict from the printed figures, whose ring_noise keys carry the prefix ring_noise_."""
    entry = {name.removeprefix("ring_noise_"): value for name, value in values.items()
             if name.startswith("ring_noise_")}
    if not entry:
        raise ValueError("the figures hold no ring_noise entries")
    return entry


def measure(folder, corner, ring=None, pump=None, coarse=False, channels_n=CHANNELS):
    """Figures of the channels N of `channels_n`, both by default. `ring` and `pump` are the data
    of the ring and pump benches of the same run; without `ring` the ring bench runs first in its
    own folder.

    With `coarse` the ring's band table is an estimate (the loop's presets), so the table
    gives each channel's band alone, and its vctrl and gain come from `measured_setting`."""
    folder = pathlib.Path(folder)
    text = ring_bench.netlist()
    header = spice.header(corner)
    vdd = spice.supply(header)
    if ring is None:
        ring = {}
        ring_bench.measure(folder / "ring", corner, data=ring)
    law = np.asarray(ring["law"], dtype=float)
    settings = channel_settings(ring, pump, channels_n)
    if coarse:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(channels_n, pool.map(
                lambda n: measured_setting(folder / f"n{n}" / "setting", corner, law, n, *settings[n][:2]), channels_n)))
        settings = {n: (settings[n][0], *found[n]) for n in channels_n}

    with ThreadPoolExecutor(max_workers=2) as pool:
        bias = pool.submit(bias_noise, folder / "pump", corner)

        # the vbn runs give each channel's period, which places the kicks
        gains = dict(zip(channels_n, pool.map(lambda n: vbn_gain(folder / f"n{n}" / "vbn", corner, law,
                                                                 *settings[n][:2], n * F_REF), channels_n)))

        def kicked(n):
            band, vctrl, _ = settings[n]
            vbn = float(ring_bench.vbn_for(law, vctrl)[0])
            return kick_run(folder / f"n{n}" / "kicks", corner, f"kicks_n{n}_{corner}", band, vctrl, vbn,
                            1 / gains[n][1])

        runs = dict(zip(channels_n, pool.map(kicked, channels_n)))
        bias = bias.result()

        def one(n):
            band, vctrl, vco_gain = settings[n]
            vbn = float(ring_bench.vbn_for(law, vctrl)[0])
            waves, kicks = runs[n]
            gain_vbn = gains[n][0]

            def device_run(devices, nodes, samples):
                return device_noise(folder / f"n{n}" / "devices", corner, f"devices_n{n}_{corner}", devices, nodes,
                                    samples, vdd, vctrl, vbn)

            return channel(n, band, vctrl, vco_gain, law, bias, text, waves, kicks, gain_vbn, device_run)

        results = dict(zip(channels_n, pool.map(one, channels_n)))

    values = {}
    for result in results.values():
        values |= figures(result)
    bias_values, lines = bias_report(results, corner)
    values |= bias_values
    for line in lines:
        print(line)
    worst_n, _ = noise.worst({n: {"jitter": result["jitter"]} for n, result in results.items()}, "jitter")
    values["noise_period_jitter_worst_fs"] = results[worst_n]["jitter"] * 1e15
    values |= {f"ring_noise_{key}": float(value) for key, value in ring_noise_entry(results[worst_n]).items()}
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "/tmp/noise_bench"))
    args = parser.parse_args()
    values = measure(args.dir, args.corner)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"noise_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"noise_ngspice_points = {spice.effort['points']}")
    print(f"noise_ngspice_iterations = {spice.effort['iterations']}")


if __name__ == "__main__":
    main()
