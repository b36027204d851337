import pathlib
import re

from lynlock import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

F_REF = 250e6
T_REF = 1 / F_REF
STEPS_PER_CYCLE = 50
RESET_CYCLES = 14
REF_EDGE = 100e-12
OUTPUT_LOAD = 10e-15
PARK_LEAD = 2.0e-9
DEAD_ZONE = 3
FINE_MID = 64
VVP = ROOT / "build" / "rtl" / "integral_path_cosim.vvp"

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
           *(f"v(fine{bit})" for bit in range(7))]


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


def logic_lines(enable, fine=FINE_MID):
    """The integral path in d_cosim, tracking in injection and holding its code otherwise."""
    ties = {"enable": enable, "load": 0}
    ties |= {f"dz{bit}": DEAD_ZONE >> bit & 1 for bit in range(4)}
    ties |= {f"fi{bit}": fine >> bit & 1 for bit in range(7)}
    return "\n".join([
        *(f"r{name} {name} {'logic_one' if value else 'vss'} 1" for name, value in ties.items()),
        "vlogic_one logic_one vss {vdd}",
        "alogic_adc [ref_clk div_rstb early late enable load dz3 dz2 dz1 dz0 fi6 fi5 fi4 fi3 fi2 fi1 fi0]",
        "+ [d_ref_clk d_rstb d_early d_late d_enable d_load d_dz3 d_dz2 d_dz1 d_dz0",
        "+ d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0] logic_adc",
        "alogic [d_ref_clk d_rstb d_early d_late d_enable d_load d_dz3 d_dz2 d_dz1 d_dz0",
        "+ d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0]",
        "+ [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_near_end] logic_integral",
        "alogic_dac [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_near_end]",
        "+ [fine6 fine5 fine4 fine3 fine2 fine1 fine0 near_end] logic_dac",
        "* equal thresholds, so that an edge never passes through an unknown state",
        ".model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model logic_integral d_cosim simulation="ivlng" sim_args=["{VVP.name}"] delay=1p',
        ".model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p",
    ])


def link_logic(folder):
    """d_cosim lowers the case of its path, so the model names the file bare and a link sits beside the deck."""
    if not VVP.exists():
        raise spice.SimulationError(f"{VVP} is missing; run make rtl first")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / VVP.name).unlink(missing_ok=True)
    (folder / VVP.name).symlink_to(VVP)


def release_time(n):
    """div_rstb rises after the counter has flushed its start-up state.

    With rstb low the counter reaches its start state within 12 ring cycles, and two more cover the ring's own start
    from its initial values."""
    return RESET_CYCLES / (n * F_REF)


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


def deck(corner, mode, n, band, vctrl, edges, stop, substitutes, fine=FINE_MID, trim=0, start="", wake=None):
    """The whole loop from rest, with a reference edge at each time in `edges`.

    `mode` is injection (pulser on, fine code from the integral path), fallback
    (pump on from `wake`) or preset (pump parked, injection off, fine code held)."""
    options, step = simulation_settings(corner, n)
    vdd = spice.supply(spice.header(corner))
    release = release_time(n)
    inj_en = 1 if mode == "injection" else 0
    if mode == "fallback":
        # the replica's dip at the release of park passes before the first comparison
        wake = max((edges[0] if len(edges) else stop) - PARK_LEAD, 0.2e-9) if wake is None else wake
        park = f"pwl(0 {{vdd}} {wake:.6g} {{vdd}} {wake + 20e-12:.6g} 0)"
    else:
        park = "{vdd}"
    lines = [f"lynlock loop, {mode} at N = {n}", spice.header(corner), cells_text(substitutes, n),
             f".include {ROOT / 'spice' / 'lynlock.sp'}", options,
             "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vref ref_source vss {reference_source(edges, vdd)}",
             "rref ref_source ref_in 50",
             *code_bits("band", band, 3), *code_bits("nsel", n - 14, 3), *code_bits("trim", trim, 3),
             logic_lines(inj_en, fine) if mode == "injection" else "\n".join(code_bits("fine", fine, 7)),
             f"vinj_en inj_en vss {{{inj_en}*vdd}}", f"vpark park vss {park}", "vpreset preset vss 0",
             f"vdiv_rstb div_rstb vss pwl(0 0 {release:.6g} 0 {release + 20e-12:.6g} {{vdd}})",
             *top_lines(vctrl, start, step, stop)]
    return "\n".join(lines)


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
