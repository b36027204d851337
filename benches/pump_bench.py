import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lynlock import measure as metrics, spice  # noqa: E402
import ring_bench  # noqa: E402

WINDOW_MISMATCH = 0.10
REGULATION = 0.020
STARTUP_IDLE = 0.25
SWEEP = (0.10, 0.47, 0.005)

PULSE = 3e-9
RESET_PULSE = 40e-12
RESET_COUNT = 10
RESET_SPACING = 0.4e-9
EDGE = 20e-12
SETTLE = 0.6e-9
# each pulse's charge is read to 0.4 ns after its end, where the next window starts
PULSE_GAP = 0.5e-9
PULSE_STEPS = (5e-12, 2e-12)

RING_BAND = 3
RING_FINE = 64
RING_STEPS = (4e-12, 1e-12)
RING_STOP = 3.0e-9
# the ring is on its frequency within 0.05% from 1 ns on (ring_mid at tt, ss_hot and ff_cold)
RING_MEASURE_FROM = 1.0e-9
GAIN_STEP = 0.005

PARK_SETTLE = 5e-9
PARK_RAMP = 2e-9
# the worst leakage, on the far plateau, moved by 1.6% at most when the plateaus were halved from 60 ns
PARK_PLATEAU = 30e-9
PARK_STEPS = (30e-12, 20e-12)

PRESET_ON = 60e-9
PRESET_OFF = 260e-9
PRESET_TOLERANCE = 0.005
# the band table's vctrl points, whose centre the band search assumes at the preset
WINDOW_CENTRE = 0.5 * (min(ring_bench.VCTRL) + max(ring_bench.VCTRL))
# the settling time is interpolated between samples, so the longer first step moved it by 0.12 ns at most
STARTUP_STEPS = (200e-12, 100e-12, 20e-12)

# crossings run by hand, outside signoff
CROSSINGS = {"ss_cold": ("ss_hot", -40, None), "ff_hot": ("ff_cold", 125, 0.665)}


def header(corner):
    if corner in CROSSINGS and not os.environ.get("SIGNOFF_HEADER"):
        base, temp, vdd = CROSSINGS[corner]
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", spice.header(base))
        if vdd is not None:
            text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        return text
    return spice.header(corner)


def cap_scale(head):
    return spice.parameter(head, "cap_scale")


def run_steps(make, steps, folder, name, signals, stop):
    """The run at the first maximum step of `steps` that ngspice completes.

    ngspice can abort with a time step too small on the kit's devices at a step that
    passes elsewhere, so an aborted run is repeated whole at the next, finer step."""
    for attempt, step in enumerate(steps):
        try:
            return spice.run(make(step), folder, name, signals, stop=stop)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise


def block_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.netlist()
    missing = [name for name in ("pump", "ring") if not (ROOT / "spice" / f"{name}.sp").exists()]
    if missing:
        raise spice.SimulationError(f"spice/{missing[0]}.sp is missing")
    return "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("pump", "ring"))


def loop_capacitance(text, head):
    """The loop capacitor as written in the pump cell, scaled to the corner."""
    body = re.search(r"(?ims)^\.subckt\s+pump\b.*?^\.ends", text)
    if not body:
        raise spice.SimulationError("the netlist holds no pump cell")
    match = re.search(r"(?im)^c\S*\s+vctrl\s+\S+\s+\{([0-9.]+)p\*cap_scale\}", body[0])
    if not match:
        raise spice.SimulationError("the pump cell holds no loop capacitor on vctrl")
    return float(match[1]) * 1e-12 * cap_scale(head)


def levels(vdd, up, dn, park=0, preset=0):
    return (f"vup up 0 {up * vdd}\nvupb upb 0 {(1 - up) * vdd}\nvdn dn 0 {dn * vdd}\n"
            f"vdnb dnb 0 {(1 - dn) * vdd}\nvpark park 0 {park * vdd}\nvpreset preset 0 {preset * vdd}\n")


def static_deck(head, text, vdd, up, dn, park=0, force_vbp=True, sweep=SWEEP):
    vbp = "ebp vbp 0 vol='v(xp.r1)'\n" if force_vbp else ""
    low, high, step = sweep
    return (head + text + f"\nvsup vdd 0 {vdd}\nvc vctrl 0 {low}\n" + levels(vdd, up, dn, park) + vbp
            + "xp up upb dn dnb park preset vctrl vbp vbn vdd 0 pump\n"
            + "cw_vbp vbp 0 {1f*wire_scale*cap_scale}\ncw_vbn vbn 0 {1f*wire_scale*cap_scale}\n"
            + f".dc vc {low:.6g} {high + step / 2:.6g} {step}\n")


SIGNALS = ["i(vc)", "i(vsup)", "v(vbp)", "v(vbn)", "v(xp.r1)", "v(xp.vfol)", "v(xp.su)"]


def static_sweeps(folder, head, text, vdd):
    """Pump currents, follower, amplifier and start-up over vctrl, with static levels and vbp forced to r1."""
    runs = {}
    for name, up, dn in [("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)]:
        runs[name] = spice.run(static_deck(head, text, vdd, up, dn), folder, f"dc_{name}", SIGNALS + ["i(ebp)"])
    lengths = {len(run["v-sweep"]) for run in runs.values()}
    if len(lengths) != 1:
        raise spice.SimulationError("the static sweeps have unequal lengths")
    return runs


def sweep_around(centre, sweep=SWEEP):
    """The points of `sweep`'s own grid from the one below the pair that holds `centre` to the one above it."""
    low, high, step = sweep
    below = low + step * np.floor((centre - low) / step + 1e-9)
    if not low + step <= below <= high - 2 * step:
        raise ValueError(f"{centre:.4f} V lies too near the end of the sweep")
    return below - step, below + 2 * step, step


def free_sweeps(folder, head, text, vdd, centre):
    """vbp left to its buffer, idle and with each pump on, over the sweep's points next to `centre`. The buffer's
    resistance is read at the preset alone, so these sweeps take four points of the grid, not the whole."""
    runs = {}
    for name, up, dn in [("free", 0, 0), ("free_up", 1, 0), ("free_dn", 0, 1)]:
        runs[name] = spice.run(static_deck(head, text, vdd, up, dn, force_vbp=False, sweep=sweep_around(centre)),
                               folder, f"dc_{name}", SIGNALS)
    lengths = {len(run["v-sweep"]) for run in runs.values()}
    if lengths != {4}:
        raise spice.SimulationError(f"the buffer's sweeps hold {sorted(lengths)} points, not 4")
    return runs


def preset_voltage(folder, head, text, vdd):
    """vctrl held by the preset switch alone, the pump idle."""
    deck = (head + text + f"\nvsup vdd 0 {vdd}\n" + levels(vdd, 0, 0, 0, 1)
            + "xp up upb dn dnb park preset vctrl vbp vbn vdd 0 pump\n"
            + f".dc vsup {vdd - 0.001} {vdd + 0.0005} 0.001\n")
    waves = spice.run(deck, folder, "preset", ["v(vctrl)"])
    return float(waves["v(vctrl)"][-1])


def parked_leakage(folder, head, text, vdd, points):
    """Current into vctrl with the pump parked, at each voltage in `points`.

    The cold corners leave no DC solution with park high, so the pump is
    parked from an idle operating point in a transient and vctrl is held on
    plateaus. Gear is used here because trap rings without damping on a
    capacitor across a source, by far more than the picoamperes measured."""
    wave, edges, t = [(0.0, points[0])], [], PARK_SETTLE
    for v in points:
        wave += [(t + PARK_RAMP, v), (t + PARK_RAMP + PARK_PLATEAU, v)]
        edges.append((t + PARK_RAMP, t + PARK_RAMP + PARK_PLATEAU))
        t += PARK_RAMP + PARK_PLATEAU
    text_wave = " ".join(f"{x * 1e9:.3f}n {v:.5f}" for x, v in wave)
    deck = lambda step: (head + text + f"\nvsup vdd 0 {vdd}\nvc vctrl 0 pwl({text_wave})\n"
            + levels(vdd, 0, 0).replace("vpark park 0 0.0", f"vpark park 0 pwl(0 0 {PARK_SETTLE * 0.2 * 1e9:.3f}n 0 "
                                          f"{PARK_SETTLE * 0.3 * 1e9:.3f}n {vdd})")
            + "xp up upb dn dnb park preset vctrl vbp vbn vdd 0 pump\n"
            + "cw_vbp vbp 0 {1f*wire_scale*cap_scale}\ncw_vbn vbn 0 {1f*wire_scale*cap_scale}\n"
            + ".options abstol=1e-13 method=gear\n"
            + f".tran 10p {t * 1e9:.3f}n 0 {step * 1e12:.1f}p\n")
    waves = run_steps(deck, PARK_STEPS, folder, "parked", ["i(vc)"], t)
    time = waves["time"]
    # the bias slews a few mV/ns on its 3 pF, so only each plateau's last third counts
    return [charge(time, waves["i(vc)"], b - (b - a) / 3, b) / ((b - a) / 3) for a, b in edges]


def drivers(vdd, name, edges, inverted):
    """A level through two inverters, switching at the times in `edges`."""
    start, rest = (vdd, 0.0) if inverted else (0.0, vdd)
    points, level = [(0.0, start)], start
    for t in edges:
        new = rest if level == start else start
        points += [(t, level), (t + EDGE, new)]
        level = new
    wave = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return (f"vs_{name} s_{name} 0 pwl({wave})\n"
            f"nd1n_{name} d_{name} s_{name} 0 0 nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15\n"
            f"nd1p_{name} d_{name} s_{name} vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15\n"
            f"nd2n_{name} {name} d_{name} 0 0 nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15\n"
            f"nd2p_{name} {name} d_{name} vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15\n"
            f"cw_{name} {name} 0 {{0.5f*wire_scale*cap_scale}}\n")


def pulse_plan(resets=RESET_COUNT):
    up_on = SETTLE
    dn_on = up_on + PULSE + PULSE_GAP
    reset_start = dn_on + PULSE + PULSE_GAP
    starts = [reset_start + k * RESET_SPACING for k in range(resets)]
    # the run ends 0.1 ns after the last charge window
    stop = starts[-1] + RESET_SPACING if starts else dn_on + PULSE + 0.5e-9
    up_edges = [up_on, up_on + PULSE]
    for t in starts:
        up_edges += [t, t + RESET_PULSE]
    dn_edges = [dn_on, dn_on + PULSE]
    for t in starts:
        dn_edges += [t, t + RESET_PULSE]
    return {"up": up_on, "dn": dn_on, "resets": starts, "stop": stop, "up_edges": up_edges, "dn_edges": dn_edges}


def pulse_deck(head, text, vdd, vmid, plan, step):
    # the sources reach vctrl and vbp through a few ohms, so trap cannot ring on the loop capacitor
    deck = head + text + f"\nvsup vdd 0 {vdd}\nvc vc 0 {vmid}\nrc vc vctrl 10\nvpark park 0 0\nvpreset preset 0 0\n"
    deck += drivers(vdd, "up", plan["up_edges"], False) + drivers(vdd, "upb", plan["up_edges"], True)
    deck += drivers(vdd, "dn", plan["dn_edges"], False) + drivers(vdd, "dnb", plan["dn_edges"], True)
    deck += "ebp bp 0 vol='v(xp.r1)'\nrbp bp vbp 10\nxp up upb dn dnb park preset vctrl vbp vbn vdd 0 pump\n"
    deck += "cw_vbn vbn 0 {1f*wire_scale*cap_scale}\n"
    deck += f".tran 1p {plan['stop'] * 1e9:.4f}n 0 {step * 1e12:.1f}p\n"
    return deck


def charge(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 10:
        raise ValueError(f"too few samples between {start:.3g} s and {stop:.3g} s")
    return np.trapezoid(current[mask], time[mask])


def pulse_currents(waves, plan):
    """Pump currents from the charge each pulse moves, less the idle current."""
    time = waves["time"]
    results = {}
    for node, key in (("vctrl", "i(vc)"), ("vbp", "i(ebp)")):
        current = waves[key]
        idle = charge(time, current, SETTLE - 0.6e-9, SETTLE - 0.1e-9) / 0.5e-9
        span = PULSE + 0.5e-9

        def moved(start, length=span):
            return charge(time, current, start - 0.1e-9, start - 0.1e-9 + length) - idle * length

        results[node] = {"up": -moved(plan["up"]) / PULSE, "dn": moved(plan["dn"]) / PULSE}
        if plan["resets"]:
            count = len(plan["resets"])
            results[node]["reset"] = moved(plan["resets"][0], count * RESET_SPACING) / count
    return results


def ring_deck(head, text, vdd, vctrl, vbn, vbp_offset, step):
    deck = head + text + f"\nvsup vdd 0 {vdd}\nvc vctrl 0 {vctrl}\n" + levels(vdd, 0, 0)
    deck += "xp up upb dn dnb park preset vctrl vbp_pump vbn vdd 0 pump\n"
    deck += f"ebp vbp 0 vol='v(vbp_pump)+{vbp_offset}'\n"
    band = [(RING_BAND >> k) & 1 for k in range(3)]
    fine = [(RING_FINE >> k) & 1 for k in range(7)]
    for k, bit in enumerate(band):
        deck += f"vband{k} band{k} 0 {bit * vdd}\n"
    for k, bit in enumerate(fine):
        deck += f"vfine{k} fine{k} 0 {bit * vdd}\n"
    deck += ("xring vbp vbn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 s1p s1n s3p s3n vdd 0 ring\n"
             "cw_vbp vbp 0 {1f*wire_scale*cap_scale}\ncw_vbn vbn 0 {1f*wire_scale*cap_scale}\n"
             "cw_s1p s1p 0 {0.3f*wire_scale*cap_scale}\ncw_s1n s1n 0 {0.3f*wire_scale*cap_scale}\n"
             "cw_s3p s3p 0 {0.3f*wire_scale*cap_scale}\ncw_s3n s3n 0 {0.3f*wire_scale*cap_scale}\n")
    # the ring's balanced point is a saddle, so the run starts from a kick instead of an operating point,
    # with vbn preset because its 3 pF would take tens of ns to charge
    deck += f".ic v(s1p)={vdd} v(s1n)=0 v(vctrl)={vctrl} v(vbn)={vbn}\n"
    deck += f".tran {step * 1e12:.1f}p {RING_STOP * 1e9:.3f}n 0 {step * 1e12:.1f}p uic\n"
    return deck


def ring_frequencies(folder, head, text, vdd, cases):
    """Ring frequency of each (name, vctrl, vbn, vbp offset) case, every case at the same maximum step.

    The gains are differences of a few percent between these runs, so a case that aborts sends
    every case to the next, finer step rather than mixing steps."""
    for attempt, step in enumerate(RING_STEPS):
        try:
            frequencies = []
            for name, vctrl, vbn, vbp_offset in cases:
                waves = spice.run(ring_deck(head, text, vdd, vctrl, vbn, vbp_offset, step), folder, name,
                                  ["v(s1p)", "v(s1n)", "v(s3p)", "v(s3n)"], stop=RING_STOP)
                frequencies.append(fundamental(waves, name))
            return frequencies
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(RING_STEPS) - 1:
                raise


def fundamental(waves, name):
    """Ring frequency from the s1 edges after RING_MEASURE_FROM, refused unless s3 lags as in the fundamental."""
    time = waves["time"]
    keep = time >= RING_MEASURE_FROM
    one = metrics.differential_crossings(time[keep], waves["v(s1p)"][keep], waves["v(s1n)"][keep])
    three = metrics.differential_crossings(time[keep], waves["v(s3p)"][keep], waves["v(s3n)"][keep])
    if len(one) < 4 or len(three) < 2:
        raise spice.SimulationError(f"{name}: the ring did not oscillate ({len(one)} crossings)")
    period = float(np.mean(np.diff(one)))

    # two of four stages lie between s1 and s3, so the fundamental puts s3 a quarter period late
    # and the third harmonic three quarters
    lag = float(np.median(metrics.following(one, three))) / period
    if not 0.15 < lag < 0.35:
        raise spice.SimulationError(f"{name}: s3 lags s1 by {lag:.2f} of a period, not the fundamental mode")
    return 1.0 / period


def startup_deck(head, text, vdd, stop, step):
    """Bias from zero with vctrl at the supply, then preset on and off again."""
    preset = (f"pwl(0 0 {PRESET_ON * 1e9:.3f}n 0 {(PRESET_ON + EDGE) * 1e9:.3f}n {vdd} "
              f"{PRESET_OFF * 1e9:.3f}n {vdd} {(PRESET_OFF + EDGE) * 1e9:.3f}n 0)")
    deck = head + text + f"\nvsup vdd 0 {vdd}\n" + levels(vdd, 0, 0).replace("vpreset preset 0 0.0", f"vpreset preset 0 {preset}")
    deck += "xp up upb dn dnb park preset vctrl vbp vbn vdd 0 pump\n"
    deck += "cw_vbp vbp 0 {1f*wire_scale*cap_scale}\ncw_vbn vbn 0 {1f*wire_scale*cap_scale}\n"
    deck += f".ic v(vctrl)={vdd} v(vbn)=0 v(vbp)={vdd}\n"
    deck += f".tran 10p {stop * 1e9:.3f}n 0 {step * 1e12:.1f}p uic\n"
    return deck


def settle_time(time, error, start=PRESET_ON, end=PRESET_OFF, tolerance=PRESET_TOLERANCE):
    """Time from `start` until `error` stays within `tolerance` up to `end`, interpolated between the last sample
    outside and the next, so that it does not move with the step."""
    span = (time >= start) & (time <= end)
    outside = np.nonzero(span & (np.abs(error) > tolerance))[0]
    if len(outside) == 0 or time[outside[-1]] >= end - 5e-9:
        raise ValueError("vctrl did not settle at the preset voltage")
    last = outside[-1]
    high, low = abs(error[last]), abs(error[last + 1])
    return float(time[last] + (time[last + 1] - time[last]) * (high - tolerance) / (high - low) - start)


def startup_and_preset(folder, head, text, vdd, vmid):
    stop = PRESET_OFF + 20e-9
    waves = run_steps(lambda step: startup_deck(head, text, vdd, stop, step), STARTUP_STEPS, folder, "startup",
                      ["v(vctrl)", "v(vbn)", "v(xp.vmid)"], stop)
    time, vctrl = waves["time"], waves["v(vctrl)"]
    vbn = float(np.interp(PRESET_ON, time, waves["v(vbn)"]))
    target = float(np.interp(PRESET_OFF, time, waves["v(xp.vmid)"]))
    held = float(np.interp(stop, time, vctrl)) - float(np.interp(PRESET_OFF, time, vctrl))
    return {"startup_vbn_v": vbn, "preset_settle_ns": settle_time(time, vctrl - target) * 1e9,
            "preset_error_mv": (float(np.interp(PRESET_OFF, time, vctrl)) - vmid) * 1e3,
            "preset_release_mv": held * 1e3}


def window(vctrl, ratios, regulation, startup, vdd, centre):
    """Contiguous range around `centre` where every ratio and the amplifier hold, the start-up idle."""
    good = np.all([np.abs(r - 1) <= WINDOW_MISMATCH for r in ratios], axis=0) & (np.abs(regulation) <= REGULATION)
    good &= startup < STARTUP_IDLE * vdd
    index = int(np.argmin(np.abs(vctrl - centre)))
    if not good[index]:
        raise ValueError(f"the pump is outside its window at the preset voltage {centre:.3f} V")
    low = high = index
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(good) - 1 and good[high + 1]:
        high += 1
    if low == 0 or high == len(good) - 1:
        raise ValueError("the window reaches the end of the sweep")
    return float(vctrl[low]), float(vctrl[high])


def loop_figures(icp, kvco, resistance, cap, n):
    """Natural frequency, damping, -3 dB bandwidth and peaking of the continuous-time loop."""
    gain = icp * kvco / (2 * math.pi * n)
    omega_n = math.sqrt(gain / cap)
    zeta = 0.5 * resistance * math.sqrt(gain * cap)
    freqs = np.logspace(4, 10, 4000)
    s = 2j * math.pi * freqs
    open_loop = gain * (resistance + 1 / (s * cap)) / s
    closed = np.abs(open_loop / (1 + open_loop))
    below = np.nonzero(closed >= 1 / math.sqrt(2))[0]
    # slowest decay of the closed loop, the real pole nearer the origin when overdamped
    slow = omega_n * (zeta - math.sqrt(zeta ** 2 - 1)) if zeta > 1 else zeta * omega_n
    return {"fn": omega_n / (2 * math.pi), "zeta": zeta, "bw": float(freqs[below[-1]]),
            "peak": float(20 * np.log10(closed.max())), "slow_pole": slow}


def measure(folder, corner, data=None, model_only=False):
    """Figures of the pump; `data`, if given, receives what the loop model takes from it. With `model_only` the
    reset pulses and the start-up and preset run are left out, since the model takes nothing from them."""
    folder = pathlib.Path(folder)
    head = header(corner)
    vdd = spice.supply(head)
    text = block_text()
    cap = loop_capacitance(text, head)

    runs = static_sweeps(folder, head, text, vdd)
    vctrl = runs["idle"]["v-sweep"]
    vmid = preset_voltage(folder, head, text, vdd)
    integral_up = runs["idle"]["i(vc)"] - runs["up"]["i(vc)"]
    integral_dn = runs["dn"]["i(vc)"] - runs["idle"]["i(vc)"]
    proportional_up = runs["idle"]["i(ebp)"] - runs["up"]["i(ebp)"]
    proportional_dn = runs["dn"]["i(ebp)"] - runs["idle"]["i(ebp)"]
    if np.any(integral_up[np.abs(vctrl - vmid) < 0.02] <= 0) or np.any(integral_dn[np.abs(vctrl - vmid) < 0.02] <= 0):
        raise ValueError("an integral pump current has the wrong sign near the preset voltage")
    regulation = runs["idle"]["v(xp.r1)"] - vctrl
    low, high = window(vctrl, [integral_up / integral_dn, proportional_up / proportional_dn], regulation,
                       runs["idle"]["v(xp.su)"], vdd, vmid)

    def at_mid(values):
        return float(np.interp(vmid, vctrl, values))

    free = free_sweeps(folder, head, text, vdd, vmid)

    def buffer_at_mid(values):
        return float(np.interp(vmid, free["free"]["v-sweep"], values))

    step_up = buffer_at_mid(free["free"]["v(vbp)"] - free["free_up"]["v(vbp)"])
    step_dn = buffer_at_mid(free["free_dn"]["v(vbp)"] - free["free"]["v(vbp)"])
    buffer_resistance = 0.5 * (step_up / at_mid(proportional_up) + step_dn / at_mid(proportional_dn))
    leakage = parked_leakage(folder, head, text, vdd, [low, vmid, high])
    worst = int(np.argmax(np.abs(leakage)))
    droop = leakage[worst] / cap

    plan = pulse_plan(0 if model_only else RESET_COUNT)
    waves = run_steps(lambda step: pulse_deck(head, text, vdd, vmid, plan, step), PULSE_STEPS, folder, "pulses",
                      ["i(vc)", "i(ebp)", "v(up)", "v(dn)"], plan["stop"])
    pulsed = pulse_currents(waves, plan)
    icp1 = 0.5 * (pulsed["vctrl"]["up"] + pulsed["vctrl"]["dn"])
    icp2 = 0.5 * (pulsed["vbp"]["up"] + pulsed["vbp"]["dn"])
    if icp1 <= 0 or icp2 <= 0:
        raise ValueError("a pulsed pump current is not positive")

    vbn_mid = at_mid(runs["idle"]["v(vbn)"])
    vbn_high = float(np.interp(vmid + GAIN_STEP, vctrl, runs["idle"]["v(vbn)"]))
    f_mid, f_high, f_vbp = ring_frequencies(folder, head, text, vdd, [
        ("ring_mid", vmid, vbn_mid, 0.0), ("ring_vctrl", vmid + GAIN_STEP, vbn_high, 0.0),
        ("ring_vbp", vmid, vbn_mid, GAIN_STEP)])
    kvco = (f_high - f_mid) / GAIN_STEP
    kvbp = (f_vbp - f_mid) / GAIN_STEP
    if kvco >= 0 or kvbp >= 0:
        raise ValueError("a higher vctrl or vbp did not slow the ring")
    resistance = buffer_resistance * (kvbp / kvco) * icp2 / icp1
    figures = {
        "pump_up_ua": pulsed["vctrl"]["up"] * 1e6,
        "pump_dn_ua": pulsed["vctrl"]["dn"] * 1e6,
        "pump_mismatch_pct": 100 * (pulsed["vctrl"]["dn"] - pulsed["vctrl"]["up"]) / icp1,
        "prop_up_ua": pulsed["vbp"]["up"] * 1e6,
        "prop_dn_ua": pulsed["vbp"]["dn"] * 1e6,
        "prop_mismatch_pct": 100 * (pulsed["vbp"]["dn"] - pulsed["vbp"]["up"]) / icp2,
        "icp_ratio": icp2 / icp1,
        "vbp_resistance_kohm": buffer_resistance / 1e3,
        "prop_resistance_kohm": resistance / 1e3,
        "loop_cap_pf": cap * 1e12,
        "preset_v": vmid,
        "preset_centre_mv": (vmid - WINDOW_CENTRE) * 1e3,
        "vctrl_window_low_v": low,
        "vctrl_window_high_v": high,
        "amp_error_mv": at_mid(regulation) * 1e3,
        "follower_error_mv": at_mid(runs["idle"]["v(xp.vfol)"] - vctrl) * 1e3,
        "parked_leakage_pa": leakage[worst] * 1e12,
        "droop_mv_per_us": droop * 1e-3,
        "ring_f_mid_ghz": f_mid / 1e9,
        "ring_gain_ghz_per_v": kvco / 1e9,
        "ring_gain_vbp_ghz_per_v": kvbp / 1e9,
        "bias_power_mw": at_mid(-runs["idle"]["i(vsup)"]) * vdd * 1e3,
    }
    if not model_only:
        figures["reset_charge_fc"] = pulsed["vctrl"]["reset"] * 1e15
        figures.update(startup_and_preset(folder, head, text, vdd, vmid))

    # static sweep for the shape of the integral current against vctrl, pulsed run for its scale
    if data is not None:
        inside = (vctrl >= low) & (vctrl <= high)
        shape = 0.5 * (integral_up + integral_dn)
        data.update({"preset_v": vmid, "window_v": (low, high), "icp_a": icp1,
                     "icp_vctrl_v": vctrl[inside], "icp_curve_a": icp1 * shape[inside] / at_mid(shape),
                     "prop_resistance_ohm": resistance, "loop_cap_f": cap, "droop_v_per_s": droop,
                     "ring_gain_vbp_ratio": kvbp / kvco})
    for key, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default="/tmp/lynlock-runs/pump/bench")
    args = parser.parse_args()
    for key, value in measure(args.dir, args.corner).items():
        print(f"{key} = {value:.4g}")
