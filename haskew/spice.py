"""Running ngspice from a bench script and reading what it wrote."""

import fcntl
import hashlib
import os
import re
import shutil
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
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or FAILURE.search(text):
        found = FAILURE.search(text)
        where = text[max(0, found.start() - 200):found.end() + 200] if found else text[-400:]
        raise SimulationError(f"ngspice failed on {path} (exit {done.returncode}):\n{where}")
    return text


INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.I | re.M)


def deck_key(deck, folder, kit_root=None):
    """Hash of a deck with the text of every file it includes in place of its path.

    Files under the kit's root are fixed for a machine, so those count by path, size and time.
    The run folder's own path and comment lines are left out, so equal decks in two run folders
    share one key.
    """
    kit_root = Path(kit_root or os.environ.get("PDK_ROOT", "/nonexistent")).resolve()
    digest = hashlib.sha256()
    seen = set()

    # comment lines differ between benches (sign-off names the bench atop its netlist) and simulate nothing
    def add(text, base):
        kept = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
        digest.update(kept.replace(str(folder), "<run>").encode())
        for found in INCLUDE.findall(text):
            path = Path(found) if Path(found).is_absolute() else base / found
            path = path.resolve()
            if path in seen:
                continue
            seen.add(path)
            if not path.is_file():
                raise SimulationError(f"the deck includes {found}, which is not a file")
            if kit_root in path.parents:
                stat = path.stat()
                digest.update(f"{path} {stat.st_size} {stat.st_mtime_ns}".encode())
            else:
                add(path.read_text(errors="replace"), path.parent)

    add(deck, Path(folder))
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    digest.update(version.encode())
    return digest.hexdigest()


def keep_once(store, key, make):
    """The folder store/key, made by make(folder) under the key's lock by whichever caller comes
    first; later callers wait for the lock and find it made. Returns the folder and whether this
    call made it. A make() that raises leaves nothing under the key."""
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "done").is_file():
            return kept, False
        partial = store / f"{key}.part"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        make(partial)
        (partial / "done").write_text(f"{key}\n")
        shutil.rmtree(kept, ignore_errors=True)
        partial.rename(kept)
        return kept, True


def run_shared(deck, folder, name, store):
    """run(), unless the same deck has already run in another bench's folder on this build.

    The lane and model benches run the same block decks at a corner. The first one to take the
    deck's lock runs it and keeps its log and the files it wrote in `store`; the other copies them
    into its own folder. Returns the log and whether it was copied.
    """
    folder = Path(folder)
    text = None

    def make(partial):
        nonlocal text
        before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir() if path.is_file()}
        text = run(deck, folder, name)
        for path in folder.iterdir():
            if path.is_file() and path.name != f"{name}.sp" and before.get(path.name) != path.stat().st_mtime_ns:
                shutil.copy2(path, partial / path.name)

    kept, made = keep_once(store, deck_key(deck, folder), make)
    if made:
        return text, False
    (folder / f"{name}.sp").write_text(deck)
    for path in kept.iterdir():
        if path.name != "done":
            shutil.copy2(path, folder / path.name)
    return (folder / f"{name}.log").read_text(), True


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
