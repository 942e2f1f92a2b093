"""ngspice runs for the command benches, and the files that they leave."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find|too (few|many) parameters", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, cell netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff (make bench)")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_TEMP is not set to a number") from None


def cosim_link(folder):
    """Icarus gets the sequencer through a link in the run folder, since ngspice lowers the case of sim_args."""
    built = ROOT / "build" / "rtl" / "sequencer.vvp"
    if not built.is_file():
        raise SimulationError(f"{built} is missing: run make rtl first")
    link = Path(folder) / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)
    return "./sequencer.vvp"


def project_file(name, folder):
    """A project subcircuit or deck, with $ROOT and the sequencer path resolved for this run folder."""
    text = (ROOT / name).read_text()
    if "sequencer.vvp" in text:
        text = re.sub(r'"\$ROOT/build/rtl/sequencer\.vvp"', f'"{cosim_link(folder)}"', text)
    return text.replace("$ROOT", str(ROOT))


def run(deck, folder, name, environment=None):
    """Run one deck in folder and return its log. Any error line, or a non-zero exit, raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log


def figures(log):
    """{name: value} of the lines 'name = number' in a log; a name printed twice keeps its last value."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(log)}


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path} has no header line")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns for {len(names)} names, or under two rows")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
