"""Running ngspice from a bench script and reading what it wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such vector|unknown subckt|could not find a valid modelname|"
                     r"unable to open input file", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name):
    """Run one deck in batch mode; any error line in its log is a failure."""
    return run_measured(deck, folder, name)[0]


def run_measured(deck, folder, name):
    """run(), with the CPU seconds that the ngspice process itself used."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        # wait4 gives this child's own usage, which RUSAGE_CHILDREN can't while runs overlap
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0 or FAILURE.search(text):
        found = FAILURE.search(text)
        where = text[max(0, found.start() - 200):found.end() + 200] if found else text[-400:]
        raise SimulationError(f"ngspice failed on {path} (exit {process.returncode}):\n{where}")
    return text, usage.ru_utime + usage.ru_stime


def project_path_line(line, root):
    """A deck line with the project's relative .include and $ROOT given by full path, as sign-off
    does for its own decks, so that a bench script's deck runs from its own folder."""
    if line.startswith(".include ") and not line.split()[1].startswith(("/", '"')):
        return f'.include "{Path(root) / line.split()[1]}"'
    return line.replace("$ROOT", str(root))


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def measures(text):
    """Values printed as 'name = number' by meas or echo."""
    return {name.lower(): float(value) for name, value in VALUE.findall(text)}


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def crossings(time, volts, level, direction=0):
    """Interpolated times at which a waveform crosses a level (direction +1 rising, -1 falling, 0 both)."""
    above = volts > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    t0, t1, v0, v1 = time[change], time[change + 1], volts[change], volts[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
