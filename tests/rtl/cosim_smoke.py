import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from lynlock import spice  # noqa: E402

VVP_NAME = "integral_path_cosim.vvp"
PERIOD = 4e-9
STOP = 300e-9
DEAD_ZONE = 3
FINE_INIT = 64
EARLY = (20e-9, 120e-9)
LATE = (160e-9, 260e-9)
RELEASE = 12e-9

# the loop bench copies these lines as they are
COSIM = f"""* integral path in d_cosim
alynlock_adc [ref_clk rstb early late enable load dz3 dz2 dz1 dz0 fi6 fi5 fi4 fi3 fi2 fi1 fi0]
+ [d_ref_clk d_rstb d_early d_late d_enable d_load d_dz3 d_dz2 d_dz1 d_dz0
+ d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0] lynlock_adc
alynlock_logic [d_ref_clk d_rstb d_early d_late d_enable d_load d_dz3 d_dz2 d_dz1 d_dz0
+ d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0]
+ [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_near_end] lynlock_integral
alynlock_dac [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_near_end]
+ [fine6 fine5 fine4 fine3 fine2 fine1 fine0 near_end] lynlock_dac
.model lynlock_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model lynlock_integral d_cosim simulation="ivlng" sim_args=["{VVP_NAME}"] delay=1p
.model lynlock_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f
+ t_rise=20p t_fall=20p
"""


def level(bit):
    return "hi" if bit else "lo"


def deck(corner):
    header = spice.header(corner)
    dead_zone = {f"dz{i}": level(DEAD_ZONE >> i & 1) for i in range(4)}
    fine_init = {f"fi{i}": level(FINE_INIT >> i & 1) for i in range(7)}
    edge = 20e-12
    lines = [
        "* integral path d_cosim smoke",
        header,
        "vhi hi 0 {vdd}",
        "vlo lo 0 0",
        "",
        "* reference clock",
        f"vref ref_src 0 pulse(0 {{vdd}} 1n {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
        "rref ref_src ref_clk 50",
        "cref ref_clk 0 2f",
        "",
        "* reset, released in a low phase",
        f"vrstb rstb 0 pwl(0 0 {RELEASE} 0 {RELEASE + edge} {{vdd}})",
        "",
        "* detector levels, switched in low phases",
        f"vearly early 0 pwl(0 0 {EARLY[0]} 0 {EARLY[0] + edge} {{vdd}} {EARLY[1]} {{vdd}} {EARLY[1] + edge} 0)",
        f"vlate late 0 pwl(0 0 {LATE[0]} 0 {LATE[0] + edge} {{vdd}} {LATE[1]} {{vdd}} {LATE[1] + edge} 0)",
        "",
        "* static controls",
    ]
    lines += [f"r{name} {node} {name} 1" for name, node in
              [("enable", "hi"), ("load", "lo")] + list(dead_zone.items()) + list(fine_init.items())]
    lines += [
        "",
        COSIM,
        f".tran 1p {STOP} 0 10p",
    ]
    return "\n".join(lines) + "\n"


def code_at(time, fine_bits, when):
    index = np.searchsorted(time, when)
    return int(sum((fine_bits[i][index] > 0.5) << i for i in range(7)))


def measure(folder, corner, vvp):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the model card names the vvp file bare, so it is linked into the run folder
    link = folder / VVP_NAME
    link.unlink(missing_ok=True)
    link.symlink_to(pathlib.Path(vvp).resolve())

    signals = [f"v(fine{i})" for i in range(7)] + ["v(near_end)", "v(early)", "v(late)", "v(ref_clk)"]
    vectors = spice.run(deck(corner), folder, "cosim_smoke", signals, stop=STOP)

    # ngspice carries on with the outputs at zero when vvp cannot open its file
    log = (folder / "cosim_smoke.log").read_text()
    if "Unable to open input file" in log:
        raise spice.SimulationError(f"vvp could not open {VVP_NAME}, see {folder / 'cosim_smoke.log'}")

    time = vectors["time"]
    vdd = spice.supply(spice.header(corner))
    fine_bits = [vectors[f"v(fine{i})"] / vdd for i in range(7)]
    code = sum((fine_bits[i] > 0.5).astype(int) << i for i in range(7))

    # the bridges start at code 0 and settle to fine_init within the first 20 ps
    changes = np.flatnonzero(np.diff(code)) + 1
    changes = changes[time[changes] > RELEASE]

    ups = [time[k] for k in changes if code[k] > code[k - 1]]
    downs = [time[k] for k in changes if code[k] < code[k - 1]]
    if not ups or not downs:
        raise ValueError("the fine code did not move both ways")
    return {
        "code_start": code_at(time, fine_bits, 15e-9),
        "code_after_early": code_at(time, fine_bits, 140e-9),
        "code_end": code_at(time, fine_bits, STOP - 1e-9),
        "steps_up": len(ups),
        "steps_down": len(downs),
        "first_up_ns": ups[0] * 1e9,
        "first_down_ns": downs[0] * 1e9,
        "step_spacing_ns": float(np.mean(np.diff(ups))) * 1e9 if len(ups) > 1 else float("nan"),
        "near_end_max_v": float(vectors["v(near_end)"].max()),
    }, list(zip(time[changes] * 1e9, code[changes]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="/tmp/lynlock-runs/rtl/cosim_smoke")
    parser.add_argument("--vvp", default=str(ROOT / "build" / "rtl" / VVP_NAME))
    args = parser.parse_args()
    if not os.path.exists(args.vvp):
        sys.exit(f"{args.vvp} is missing; build it with make -f rtl/Makefile.inc rtl-cosim")

    figures, history = measure(args.dir, args.corner, args.vvp)
    for when, value in history:
        print(f"code {value:3d} from {when:7.3f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:g}")

    # votes run from two edges after each level change, one step each dead_zone + 1 votes
    votes = int(round((EARLY[1] - EARLY[0]) / PERIOD))
    expected_up = votes // (DEAD_ZONE + 1)
    good = (figures["code_start"] == FINE_INIT
            and figures["code_after_early"] == FINE_INIT + expected_up
            and figures["code_end"] == FINE_INIT
            and abs(figures["step_spacing_ns"] - (DEAD_ZONE + 1) * PERIOD * 1e9) < 0.1
            and figures["near_end_max_v"] < 0.1)
    print("smoke passed" if good else "smoke failed")
    sys.exit(0 if good else 1)


if __name__ == "__main__":
    main()
