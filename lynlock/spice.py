import contextlib
import os
import pathlib
import re
import subprocess
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["receiver", "pfd", "pump", "ring", "divider", "pulser", "buffer"]
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


# ngspice's own counts of every run in this process, which do not move with the machine's load
effort = {"points": 0, "iterations": 0, "runs": 0}
_effort_lock = threading.Lock()
_slots = contextlib.nullcontext()


def limit_runs(count):
    """At most `count` ngspice runs of this process at once, however many threads ask."""
    global _slots
    _slots = threading.BoundedSemaphore(count)


def log_iterations(log):
    """Newton iterations that one run's log reports: the transient's, or the total where no transient ran."""
    transient = sum(int(value) for value in re.findall(r"(?m)^Transient iterations = (\d+)", log))
    return transient or sum(int(value) for value in re.findall(r"(?m)^Total iterations = (\d+)", log))


def count_effort(log):
    """Transient time points and Newton iterations that one run's log reports."""
    points = re.findall(r"(?m)^Transient timepoints = (\d+)", log)
    with _effort_lock:
        effort["points"] += sum(int(value) for value in points)
        effort["iterations"] += log_iterations(log)
        effort["runs"] += 1


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "lynlock.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner="tt", **overrides):
    """Models, temperature and parameters of a corner.

    Under signoff the header it wrote is used as it is; by hand one is built
    from the corner table of the limits file."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        text = pathlib.Path(path).read_text()
    else:
        spec = corners()[corner]
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines = [f"* {corner}", f".include {pdk}/asap7/models/ngspice/{MODEL_FILE[spec['process']]}",
                 f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]
        lines += [f".param {name}={value}" for name, value in spec["params"].items()]
        text = "\n".join(lines) + "\n"
    for name, value in overrides.items():
        text += f".param {name}={value}\n"
    return text


def process(corner):
    return os.environ.get("SIGNOFF_PROCESS") or corners()[corner]["process"]


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def netlist(blocks=BLOCKS):
    """The cells as signoff hands them over, or the sources by hand."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return pathlib.Path(path).read_text()
    return "\n".join((ROOT / "spice" / f"{block}.sp").read_text() for block in blocks)


def parameter(text, name):
    """The value of `.param name=value` in a header."""
    match = re.search(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise SimulationError(f"the header gives no {name}")
    return float(match[1])


def supply(text):
    return parameter(text, "vdd")


def _outside_completed_gmin_steps(lines):
    """The log's lines less those of an operating-point search that gmin stepping completed: ngspice warns of a
    singular matrix when its first Newton search fails, which starts the stepping, and at some of the stepping's
    own steps, and then finds the operating point, so such a warning is not a failure. A stepping that does not
    complete keeps its lines, and so does a warning that no stepping follows."""
    kept, stepping = [], None
    for line in lines:
        lower = line.lower()
        if "starting dynamic gmin stepping" in lower:
            # the warning that started it is the last line kept before it, blank lines aside
            while kept and not kept[-1].strip():
                kept.pop()
            opener = kept.pop() if kept and "singular matrix" in kept[-1].lower() else None
            stepping = [line] if opener is None else [opener, line]
            continue
        if stepping is not None:
            if "dynamic gmin stepping completed" in lower:
                stepping = None
                continue
            stepping.append(line)
            continue
        kept.append(line)
    return kept + (stepping or [])


def run(deck, folder, name, signals, stop=None):
    """Run one ngspice deck and return its saved vectors by name.

    `deck` holds the circuit and analysis lines but no .control block; the
    vectors in `signals` are written with wrdata.  A run that stops short
    of `stop`, prints an error or leaves no data raises SimulationError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    control = ["", ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage totiter traniter tranpoints time",
               f"wrdata {data.name} " + " ".join(signals), ".endc", ".end", ""]
    (folder / f"{name}.sp").write_text(deck.rstrip() + "\n" + "\n".join(control))
    with _slots:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    count_effort(log)
    trouble = [line for line in _outside_completed_gmin_steps(log.splitlines())
               if re.search(r"(?i)^\s*error|timestep too small|singular matrix|aborted|fatal|unable to open", line)]
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{name}: ngspice failed ({(trouble or ['exit %d' % done.returncode])[0].strip()}), see {folder / (name + '.log')}")
    if not data.exists():
        raise SimulationError(f"{name}: ngspice wrote no data, see {folder / (name + '.log')}")
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    names = data.read_text().split("\n", 1)[0].split()
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise SimulationError(f"{name}: the data file is empty or garbled")
    # ngspice writes a breakpoint twice; keep the later row
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    table = table[keep]
    vectors = {key: table[:, index] for index, key in enumerate(names)}
    if stop is not None:
        scale = table[:, 0]
        if scale[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: the run stopped at {scale[-1]:.4g} s of {stop:.4g} s")
    return vectors
