import pathlib
import re

import numpy as np

from lynlock import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

F_REF = 250e6
T_REF = 1 / F_REF
STEPS_PER_CYCLE = 50
REF_EDGE = 100e-12
OUTPUT_LOAD = 10e-15
DEAD_ZONE = 3
FINE_MID = 64
LOGIC_VVP = ROOT / "build" / "rtl" / "lynlock_logic_cosim.vvp"
LOGIC_START = 0.2e-9
# the placement moves the edges by up to a ring period over the reset band's share, about 0.3 ns
FIRST_EDGE = 1.2e-9
EARLIEST_EDGE = 0.5e-9
WRITE_EDGE = 20e-12
# control words of a warm entry: enable, keep_band and warm, with pll_only for acquisition
CONTROL = {"injection": 0x19, "fallback": 0x1b}
ADDRESSES = {"control": 0, "divide": 1, "trim": 2, "dead_zone": 3, "band": 5, "fine": 6}
LOGIC_INPUTS = ["ref_clk", "logic_rstb", "fb", "early", "late", "reg_write", "ra2", "ra1", "ra0",
                *(f"wd{bit}" for bit in range(7, -1, -1))]
# the logic's band and trim out of reset, before the writes
RESET_BAND = 7
RESET_TRIM = 0
# the logic judges lock at the end of each run of 64 decisions; after the divider's release the first run starts
# when the count shows the divider's first edge, three reference edges after it, so the first judgement comes on
# the reference edge 67 periods after the first comparison's
LOGIC_RUN_CYCLES = 64
LOGIC_COUNT_CYCLES = 3
LOGIC_JUDGEMENT_CYCLES = LOGIC_RUN_CYCLES + LOGIC_COUNT_CYCLES
LOGIC_OUTPUTS = [*(f"rd{bit}" for bit in range(7, -1, -1)), "band2", "band1", "band0",
                 *(f"fine{bit}" for bit in range(6, -1, -1)), "nsel2", "nsel1", "nsel0", "trim2", "trim1", "trim0",
                 "inj_en", "park", "preset", "div_rstb", "lock", "cal_fail", "fallback"]

OPTIONS = ".options method=trap"
# Trap stalled on the ff process ("timestep too small" on ref_in and the pulser's trim nodes at a
# 4.4 ps step). Tighter tolerances and shunts pass at the 4.4 ps step of N = 18, but bring the mean
# step to about 2.5 ps. At N = 14 they still stalled on the receiver at 5.7 and at 4.45 ps, so the
# other ff channels keep the first loop's 2.5 ps step with the default options. The shunts are 100 Gohm,
# because 100 Mohm on every node drained the parked vctrl by about 2.2 mV/us.
FAST_OPTIONS = ".options method=trap minbreak=1e-13 trtol=1 reltol=1e-4 rshunt=1e11"
FAST_STEP = 2.5e-12


def simulation_settings(corner, n):
    """Options line and maximum time step of a loop deck."""
    step = 1 / (n * F_REF) / STEPS_PER_CYCLE
    if spice.process(corner) != "ff":
        return OPTIONS, step
    return (FAST_OPTIONS, step) if n == 18 else (OPTIONS, FAST_STEP)


SIGNALS = ["v(ref_clk)", "v(xtop.ref_mark)", "v(fb)", "v(clk_out)", "v(vctrl)", "v(early)", "v(late)", "i(vsupply)",
           *(f"v(fine{bit})" for bit in range(7)), "v(lock)", "v(fallback)", "v(inj_en)", "v(park)", "v(div_rstb)"]


def split_cells(text):
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        cells[match[1].lower()] = match[0]
    return cells


def cells_text(substitutes, n=18):
    """The block netlists, with the named blocks swapped for their behavioural stand-ins."""
    cells = split_cells(spice.netlist([block for block in spice.BLOCKS if block not in substitutes]))
    if substitutes:
        behavioural = (ROOT / "spice" / "dev" / "behavioural.sp").read_text().replace("beh_ndiv=18", f"beh_ndiv={n}")
        stand_ins = split_cells(behavioural)
        models = "\n".join(line for line in behavioural.splitlines() if line.lower().startswith((".model", ".param")))
        for block in substitutes:
            cells[block] = stand_ins[block]
        return models + "\n" + "\n".join(cells.values())
    return "\n".join(cells.values())


def code_bits(name, value, width):
    return [f"v{name}{bit} {name}{bit} vss {{{(value >> bit) & 1}*vdd}}" for bit in range(width)]


def register_writes(mode, n, band, trim, fine=FINE_MID):
    """The writes that enter a mode from preset codes as the sequencer's warm entry does: (address, data) in order."""
    writes = [(ADDRESSES["band"], band), (ADDRESSES["divide"], n - 14), (ADDRESSES["trim"], trim),
              (ADDRESSES["dead_zone"], DEAD_ZONE)]
    if fine != FINE_MID:
        writes.append((ADDRESSES["fine"], fine))
    return writes + [(ADDRESSES["control"], CONTROL[mode])]


def entry_edges(first, count):
    """Reference edges before the run's first comparison edge `first`: one for each of `count` writes, then the
    entry edge, a period before `first`, on which the mode starts and the divider leaves reset."""
    return first - T_REF * np.arange(count + 1, 0, -1)


def earliest_first(count):
    """The earliest first comparison edge that leaves room for `count` writes after the logic's reset."""
    return FIRST_EDGE + (count + 1) * T_REF


def level_source(name, windows, vdd):
    """A PWL source at vdd inside each (start, end) window and at 0 elsewhere."""
    points, level = [(0.0, 0.0)], 0
    windows = [(round(start, 14), round(end, 14)) for start, end in windows]
    changes = sorted({t for window in windows for t in window})
    for t in changes:
        new = int(any(start <= t < end for start, end in windows))
        if new != level:
            points += [(t, level * vdd), (t + WRITE_EDGE, new * vdd)]
            level = new
    if len(points) == 1:
        return f"v{name} {name} vss 0"
    return f"v{name} {name} vss pwl(" + " ".join(f"{t:.12g} {v:.4g}" for t, v in points) + ")"


def write_sources(writes, edges, vdd):
    """reg_write, reg_addr and reg_wdata, each write held from half a reference period before its edge to half a
    period after, so that ref_clk samples it in the middle."""
    if len(edges) != len(writes):
        raise ValueError(f"{len(writes)} writes need as many edges, not {len(edges)}")
    windows = [(max(edge - T_REF / 2, LOGIC_START + WRITE_EDGE), edge + T_REF / 2) for edge in edges]
    lines = [level_source("reg_write", windows, vdd)]
    for bit in range(3):
        lines.append(level_source(f"ra{bit}", [w for w, (address, _) in zip(windows, writes) if address >> bit & 1], vdd))
    for bit in range(8):
        lines.append(level_source(f"wd{bit}", [w for w, (_, data) in zip(windows, writes) if data >> bit & 1], vdd))
    return lines


def mode_entered(mode, div_rstb, inj_en, park):
    """Whether the logic's outputs hold `mode`: the divider released, and inj_en and park high with injection,
    both low in acquisition."""
    if mode == "injection":
        return bool(div_rstb and inj_en and park)
    return bool(div_rstb and not inj_en and not park)


def logic_net(name, held=()):
    """The net that carries the logic's own output `name`: the top's net, or a net of its own where the top's is
    held by the bench."""
    return f"logic_{name}" if name in held else name


def whole_logic_lines(writes, edges, vdd, held=None):
    """The whole logic in d_cosim, out of reset before the first reference edge, with its register writes.

    `held` maps outputs to the level, 0 or 1, at which the bench ties the top's net; the logic's own output then
    drives a net of its own (logic_net)."""
    held = held or {}
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    driven = [name for name in LOGIC_OUTPUTS if not name.startswith("rd")]
    unknown = sorted(set(held) - set(driven))
    if unknown or any(level not in (0, 1) for level in held.values()):
        raise ValueError(f"the bench can hold only the logic's outputs at 0 or 1, not {held}")
    return "\n".join([
        f"vlogic_rstb logic_rstb vss pwl(0 0 {LOGIC_START:.6g} 0 {LOGIC_START + WRITE_EDGE:.6g} {{vdd}})",
        *write_sources(writes, edges, vdd),
        *(f"v{name} {name} vss {{{level}*vdd}}" for name, level in held.items()),
        f"awhole_adc [{' '.join(LOGIC_INPUTS)}] [{digital_in}] logic_adc",
        f"awhole [{digital_in}] [{digital_out}] logic_whole",
        f"awhole_dac [{' '.join(f'd_{name}' for name in driven)}] "
        f"[{' '.join(logic_net(name, held) for name in driven)}] logic_dac",
        "* equal thresholds, so that an edge never passes through an unknown state",
        ".model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model logic_whole d_cosim simulation="ivlng" sim_args=["{LOGIC_VVP.name}"] delay=1p',
        ".model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p",
    ])


def link_logic(folder, vvp=LOGIC_VVP):
    """d_cosim lowers the case of its path, so the model names the file bare and a link sits beside the deck."""
    if not vvp.exists():
        raise spice.SimulationError(f"{vvp} is missing; run make rtl first")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / vvp.name).unlink(missing_ok=True)
    (folder / vvp.name).symlink_to(vvp)


def reference_source(edges, vdd):
    """PWL reference with a rising edge at each time in `edges`, high for half a reference period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        fall = edge + T_REF / 2
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("reference edges must rise at least a reference period apart")
    return "pwl(" + " ".join(f"{t:.12g} {v:.4g}" for t, v in points) + ")"


def top_lines(vctrl, start, step, stop):
    """The top level, its output load, the start state and the transient, as both loop decks end."""
    return ["xtop ref_in clk_out ref_clk fb early late band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6",
            "+ trim0 trim1 trim2 nsel0 nsel1 nsel2 inj_en park preset div_rstb vctrl vdd vss lynlock",
            f"cload clk_out vss {OUTPUT_LOAD:.6g}",
            f".ic v(vctrl)={vctrl:.6g}", start,
            f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic"]


def logic_deck(corner, mode, n, band, vctrl, first, edges, stop, substitutes, fine=FINE_MID, trim=0, start=""):
    """The whole loop with the whole logic in d_cosim, entering `mode` through the registers as a warm entry does.

    The writes take the reference edges before `first`, the run's first comparison edge, and `edges` are the run's
    own edges from `first` on."""
    options, step = simulation_settings(corner, n)
    vdd = spice.supply(spice.header(corner))
    lines = [f"lynlock loop with its logic, {mode} at N = {n}", spice.header(corner), cells_text(substitutes, n),
             f".include {ROOT / 'spice' / 'lynlock.sp'}", options,
             "vsupply vdd 0 {vdd}", "vground vss 0 0",
             *entry_lines(mode, n, band, trim, fine, first, edges, vdd),
             *top_lines(vctrl, start, step, stop)]
    return "\n".join(lines)


def entry_lines(mode, n, band, trim, fine, first, edges, vdd, held=None):
    """The reference with the writes' edges, the entry edge and the run's own `edges` from `first` on, and the
    whole logic that takes the writes and enters `mode` as a warm entry does."""
    writes = register_writes(mode, n, band, trim, fine)
    before = entry_edges(first, len(writes))
    if before[0] < EARLIEST_EDGE:
        raise ValueError(f"the first comparison at {first * 1e9:.3f} ns leaves no room for {len(writes)} writes")
    return [f"vref ref_source vss {reference_source([*before, *edges], vdd)}", "rref ref_source ref_in 50",
            whole_logic_lines(writes, before[:-1], vdd, held)]


def ring_pump_deck(corner, n, band, vctrl, stop, fine=FINE_MID, trim=0, inj_en=0, start=""):
    """The loop with the receiver and the detector taken out: ring, pump, pulser, buffers and divider as in the
    whole loop, the pump parked with its detector inputs idle, the pulser quiet and the divider held in reset.

    The ring sees the same loads and the pump's own bias generator as in the whole loop, at a fraction of its cost."""
    options, step = simulation_settings(corner, n)
    top = (ROOT / "spice" / "lynlock.sp").read_text()
    top = re.sub(r"(?im)^xreceiver\b.*$", "rref_clk ref_clk vss 1k", top)
    idle = ["vup up vss 0", "vupb upb vss {vdd}", "vdn dn vss 0", "vdnb dnb vss {vdd}",
            "rearly early vss 1meg", "rlate late vss 1meg"]
    top = re.sub(r"(?im)^xpfd\b.*$", "\n".join(idle), top)
    if re.search(r"(?im)^x(receiver|pfd)\b", top) or "vup up" not in top:
        raise spice.SimulationError("the top level no longer has the receiver and detector lines this deck removes")
    lines = [f"lynlock ring and pump at N = {n}", spice.header(corner), cells_text((), n), top, options,
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "rref_in ref_in vss 1k",
             *code_bits("band", band, 3), *code_bits("nsel", n - 14, 3), *code_bits("trim", trim, 3),
             *code_bits("fine", fine, 7),
             f"vinj_en inj_en vss {{{inj_en}*vdd}}", "vpark park vss {vdd}", "vpreset preset vss 0",
             "vdiv_rstb div_rstb vss 0",
             *top_lines(vctrl, start, step, stop)]
    return "\n".join(lines)


def receiver_trip(folder, corner):
    """The receiver's self-biased input level, from its own operating point."""
    header = spice.header(corner)
    vdd = spice.supply(header)
    text = "\n".join(["receiver bias", header, spice.netlist(["receiver"]), f"vsupply vdd 0 {vdd}",
                      "vinput ref_in 0 0", "xreceiver ref_in ref_clk vdd 0 receiver",
                      f".nodeset v(ref_clk)={vdd / 2:.4f}", ".dc vinput 0 0.001 0.001"])
    data = spice.run(text, folder, "receiver_trip", ["v(xreceiver.a)"])
    return float(data["v(xreceiver.a)"][0])


def start_lines(corner, band, fine, vctrl, law, trip, substitutes=()):
    """Initial values for a run from rest (uic), for the run's own band and fine code.

    The whole loop has no reliable operating point (the TSPC and PFD latches
    have several, and the self-biased receiver and buffers sit at their trip
    points), so each run starts from rest with the slow nodes set here: the
    ring in motion, the bias lines at the replica's law, and the self-biased
    inputs at their trip points."""
    if "ring" in substitutes:
        return ""
    import ring_bench
    vdd = spice.supply(spice.header(corner))
    vbn = float(ring_bench.vbn_for(law, vctrl)[0])
    lines = ring_bench.ic_lines(vdd, vctrl, band, fine, prefix="xtop.xring.")
    lines = re.sub(r"v\((s[13][pn])\)", r"v(xtop.\1)", lines)
    lines += f".ic v(xtop.vbp)={vctrl:.4f} v(xtop.vbn)={vbn:.4f}\n"
    if "buffer" not in substitutes:
        lines += "".join(f".ic v(xtop.{name}.g{side})={vdd / 2:.4f}\n" for name in ("xbufdiv", "xbufout") for side in "pn")
    if "receiver" not in substitutes:
        # the coupling capacitor starts charged to the reference's mean (vdd/2), so ref_clk does not walk by
        # picoseconds a cycle while the 100 ns input pole settles
        lines += f".ic v(xtop.xreceiver.a)={trip - vdd / 2:.4f} v(xtop.xreceiver.b)={vdd:.4f}\n"
    return lines
