import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lynlock import measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
WINDOW = 11e-12
HOLD_CYCLES = 32
RUN = {"injection": 0.30e-6, "fallback": 0.35e-6}
FALLBACK_N = {"tt": 16, "ss_hot": 18, "ff_cold": 14}
INJECTION_N = 18
STEPS_PER_CYCLE = 50
# Edges at ff and -40 C are about 8 ps, and the trap integrator stalled at 4.4 ps steps
# there ("timestep too small" on ref_in), so the fast process takes a finer step.
MAX_STEP = {"ff": 2.5e-12}
# The injection run starts six fine steps slow of the code that the presets put on
# frequency, so that the integral path has to move the code, and the spur is taken
# with the code resting at the slow edge of the detector's window.
INJECTION_FINE = 70
RELEASE = 5.0e-9
OUTPUT_LOAD = 10e-15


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


DEAD_ZONE = 3
VVP = ROOT / "build" / "rtl" / "integral_path_cosim.vvp"


def logic_lines(enable, fine=64):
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


def deck(corner, mode, n, band, vctrl, ref_start, stop, substitutes, fine=64, trim=None, start=""):
    period = 1 / (n * F_REF)
    step = min(period / STEPS_PER_CYCLE, MAX_STEP.get(spice.process(corner), 1.0))
    inj_en = 1 if mode == "injection" else 0
    # the pump wakes just before the first reference edge, as the sequencer starts acquisition
    wake = ref_start - 0.2e-9
    park = (f"pwl(0 {{vdd}} {wake:.6g} {{vdd}} {wake + 20e-12:.6g} 0)" if mode == "fallback" else "{vdd}")
    lines = [f"lynlock loop, {mode} at N = {n}", spice.header(corner), cells_text(substitutes, n),
             f".include {ROOT / 'spice' / 'lynlock.sp'}", ".option method=trap",
             "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vref ref_source vss pulse(0 {{vdd}} {ref_start:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
             "rref ref_source ref_in 50",
             *code_bits("band", band, 3), *code_bits("nsel", n - 14, 3), *code_bits("trim", trim or 0, 3),
             logic_lines(inj_en, fine) if mode == "injection" else "\n".join(code_bits("fine", fine, 7)),
             f"vinj_en inj_en vss {{{inj_en}*vdd}}", f"vpark park vss {park}", "vpreset preset vss 0",
             f"vdiv_rstb div_rstb vss pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {{vdd}})",
             "xtop ref_in clk_out ref_clk fb early late band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6",
             "+ trim0 trim1 trim2 nsel0 nsel1 nsel2 inj_en park preset div_rstb vctrl vdd vss lynlock",
             f"cload clk_out vss {OUTPUT_LOAD:.6g}",
             f".ic v(vctrl)={vctrl:.6g}", start,
             f".tran {step:.4g} {stop:.6g} 0 {step:.4g} uic"]
    return "\n".join(lines)


SIGNALS = ["v(ref_clk)", "v(xtop.ref_mark)", "v(fb)", "v(clk_out)", "v(vctrl)", "v(early)", "v(late)", "i(vsupply)",
           *(f"v(fine{bit})" for bit in range(7))]


def link_logic(folder):
    """d_cosim lowers the case of its path, so the model names the file bare and a link sits beside the deck."""
    if not VVP.exists():
        raise spice.SimulationError(f"{VVP} is missing; run make rtl first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / VVP.name).unlink(missing_ok=True)
    (folder / VVP.name).symlink_to(VVP)


def simulate(folder, corner, mode, n, band, vctrl, ref_start, substitutes, trim, start, **_):
    stop = RUN[mode]
    link_logic(folder)
    fine = INJECTION_FINE if mode == "injection" else 64
    text = deck(corner, mode, n, band, vctrl, ref_start, stop, substitutes, fine=fine, trim=trim, start=start)
    return spice.run(text, folder, f"loop_{mode}", SIGNALS, stop=stop)


def fine_codes(time_axis, waves, vdd, instants):
    """The fine code driven by the logic, read at each reference edge."""
    index = np.searchsorted(time_axis, instants)
    index = index[index < len(time_axis)]
    bits = [(waves[f"v(fine{bit})"][index] > vdd / 2).astype(int) << bit for bit in range(7)]
    return np.sum(bits, axis=0)


def analyse(waves, n, vdd, mode, substitutes=()):
    time_axis = waves["time"]
    refs = measure.crossings(time_axis, waves["v(xtop.ref_mark)"], vdd / 2)
    feedback = measure.crossings(time_axis, waves["v(fb)"], vdd / 2)
    refs = refs[refs > RELEASE]
    errors = measure.phase_error(feedback, refs)
    start = measure.lock_state(errors, WINDOW, consecutive=HOLD_CYCLES)
    periods = np.diff(feedback[feedback > RELEASE])
    counts_match = bool(len(periods) > HOLD_CYCLES and np.all(np.abs(periods[-HOLD_CYCLES:] - T_REF) < 0.25 / (n * F_REF)))
    figures = {f"{mode}_channel_n": n, f"{mode}_locked": int(start is not None and counts_match),
               f"{mode}_phase_error_start_ps": errors[0] * 1e12, f"{mode}_phase_error_end_ps": errors[-1] * 1e12}
    if start is not None:
        figures[f"{mode}_lock_cycle"] = start
    fine = fine_codes(time_axis, waves, vdd, refs)
    figures[f"{mode}_fine_first"], figures[f"{mode}_fine_last"] = fine[0], fine[-1]
    figures[f"{mode}_fine_min"], figures[f"{mode}_fine_max"] = fine.min(), fine.max()
    if mode == "injection" and not figures["injection_locked"]:
        print("note: the injection run did not lock, so it gives no spur or power figure")
    elif mode == "injection":
        window = (time_axis[-1] - 40 * T_REF, time_axis[-1])
        out = measure.crossings(time_axis, waves["v(clk_out)"], vdd / 2)
        out = out[(out >= window[0]) & (out <= window[1])]
        figures["spur_dbc"] = measure.spur_dbc(out, F_REF)
        if not substitutes:
            figures["power_mw"] = measure.power(time_axis, waves["i(vsupply)"], vdd, *window) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--behavioural", default="", help="blocks to take from spice/dev/behavioural.sp")
    parser.add_argument("--mode", choices=["both", "injection", "fallback"], default="both")
    args = parser.parse_args()

    corner = args.corner
    folder = pathlib.Path(args.dir)
    substitutes = [name for name in args.behavioural.split(",") if name]
    vdd = spice.supply(spice.header(corner))
    started = time.time()

    import presets
    runs = {"injection": INJECTION_N, "fallback": FALLBACK_N[corner]}
    modes = list(runs) if args.mode == "both" else [args.mode]
    common = presets.common_presets(folder / "preset", corner, substitutes)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(modes)) as pool:
        jobs = {mode: pool.submit(presets.loop_presets, folder / f"preset_{mode}", corner, runs[mode], substitutes, common)
                for mode in modes}
        settings = {mode: job.result() for mode, job in jobs.items()}

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(modes)) as pool:
        jobs = {mode: pool.submit(simulate, folder / mode, corner, mode, runs[mode], substitutes=substitutes,
                                  **settings[mode]) for mode in modes}
        waves = {mode: job.result() for mode, job in jobs.items()}

    figures = {}
    for mode in modes:
        figures |= analyse(waves[mode], runs[mode], vdd, mode, substitutes)
        figures[f"{mode}_band"] = settings[mode]["band"]
        figures[f"{mode}_vctrl_preset_v"] = settings[mode]["vctrl"]
        figures[f"{mode}_preset_error_ppm"] = settings[mode]["preset_error_ppm"]
    figures["locked"] = int(all(figures[f"{mode}_locked"] for mode in modes))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["loop_cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    figures["loop_wall_min"] = (time.time() - started) / 60
    figures["loop_ngspice_points"] = spice.effort["points"]
    figures["loop_ngspice_iterations"] = spice.effort["iterations"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
