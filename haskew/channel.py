"""Channel measurements from ngspice wrdata files: S21, loss, delay, crosstalk and pulse response."""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
AC_DECK = ROOT / "benches" / "channel_ac.sp"
PULSE_DECK = ROOT / "benches" / "channel_pulse.sp"


def read_wrdata(path, count):
    """Scale and `count` vectors from a wrdata file written with wr_singlescale.

    Complex vectors (from .ac) come back complex, real ones (from .tran) real.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise ValueError(f"{path}: rows of unequal length {sorted(widths)}")
    table = np.array(rows)
    columns = table.shape[1] - 1
    if columns == count:
        vectors = [table[:, 1 + k] for k in range(count)]
    elif columns == 2 * count:
        vectors = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]
    else:
        raise ValueError(f"{path}: {columns} data columns, expected {count} vectors")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: scale does not increase")
    return scale, vectors


def s21_from_file(path):
    """S21 between 50-ohm ends from v(source) and v(far end).

    The source node is the open-circuit voltage behind the 50-ohm source
    resistor, so a matched through line reads half of it at the far end.
    """
    freq, (source, far) = read_wrdata(path, 2)
    if not np.iscomplexobj(far):
        raise ValueError(f"{path}: not an .ac result")
    return freq, 2 * far / source


def at_frequency(freq, values, at):
    at = np.asarray(at)
    if np.min(at) < freq[0] * (1 - 1e-9) or np.max(at) > freq[-1] * (1 + 1e-9):
        raise ValueError(f"{np.min(at):g} to {np.max(at):g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(at, freq, values.real) + 1j * np.interp(at, freq, values.imag)


def db(values):
    return 20 * np.log10(np.abs(values))


def loss_db(freq, s21, at):
    """Insertion loss in dB, positive for a lossy line."""
    return -db(at_frequency(freq, s21, at))


def group_delay(freq, s21, at):
    phase = np.unwrap(np.angle(s21))
    delay = -np.gradient(phase, 2 * np.pi * freq)
    return np.interp(at, freq, delay)


def phase_delay(freq, s21, at):
    """Needs a sweep fine enough from low frequency for the phase to unwrap."""
    phase = np.interp(at, freq, np.unwrap(np.angle(s21)))
    return -phase / (2 * np.pi * at)


def pulse_response(freq, s21, time, source):
    """Far-end voltage for a source waveform, by inverse FFT of S21.

    S21 is resampled onto harmonics of the lowest swept frequency, so the
    sweep must start at its own step (a lin sweep from df) and the source must
    settle within 1/df. DC is taken from the lowest point.
    """
    step = freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ValueError("pulse response needs a lin sweep that starts at its own step")
    if abs(source[-1]) > 1e-3 * np.max(np.abs(source)):
        raise ValueError("source does not return to zero within its record")
    harmonics = np.arange(0, int(round(freq[-1] / step)) + 1) * step
    grid = np.empty(len(harmonics), dtype=complex)
    grid[1:] = at_frequency(freq, s21, harmonics[1:])
    grid[0] = s21[0].real

    count = 2 * (len(harmonics) - 1)
    dt = 1 / (count * step)
    t = np.arange(count) * dt
    if time[-1] > t[-1]:
        raise ValueError("source record is longer than one period of the sweep step")
    wave = np.interp(t, time, source, right=0)
    far = np.fft.irfft(np.fft.rfft(wave) * grid / 2, n=count)
    return t, far


def run_deck(deck, folder):
    """Run one deck in `folder` with plain ngspice; the deck includes spice/ from there."""
    folder = Path(folder)
    link = folder / "spice"
    if not link.exists():
        link.symlink_to(ROOT / "spice")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def ac_figures(folder):
    """Loss, delay and crosstalk at 1 GHz from benches/channel_ac.sp."""
    run_deck(AC_DECK, folder)
    folder = Path(folder)
    freq, victim = s21_from_file(folder / "channel_victim.txt")
    _, clock = s21_from_file(folder / "channel_clock.txt")
    _, near = s21_from_file(folder / "channel_next.txt")
    _, far = s21_from_file(folder / "channel_fext.txt")
    return {
        "victim_loss_db": loss_db(freq, victim, 1e9),
        "clock_loss_db": loss_db(freq, clock, 1e9),
        "victim_delay_ps": group_delay(freq, victim, 1e9) * 1e12,
        "clock_delay_ps": group_delay(freq, clock, 1e9) * 1e12,
        "victim_phase_delay_ps": phase_delay(freq, victim, 1e9) * 1e12,
        "next_db": db(at_frequency(freq, near, 1e9)),
        "fext_db": db(at_frequency(freq, far, 1e9)),
    }


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        run_deck(AC_DECK, folder)
        folder = Path(folder)
        freq, victim = s21_from_file(folder / "channel_victim.txt")
        _, clock = s21_from_file(folder / "channel_clock.txt")
        _, near = s21_from_file(folder / "channel_next.txt")
        _, far = s21_from_file(folder / "channel_fext.txt")

    shown = freq <= 10e9
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    gigahertz = freq[shown] / 1e9
    axes.plot(gigahertz, db(victim[shown]), label="victim S21")
    axes.plot(gigahertz, db(clock[shown]), "--", label="clock line S21")
    axes.plot(gigahertz, db(near[shown]), label="NEXT")
    axes.plot(gigahertz, db(far[shown]), label="FEXT")
    axes.axvline(1, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 50-ohm ends")
    axes.set_ylim(-60, 0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv):
    if len(argv) == 2 and argv[0] == "plot":
        plot(argv[1])
        return 0
    if len(argv) == 1 and argv[0] == "figures":
        with tempfile.TemporaryDirectory(prefix="channel_") as folder:
            for name, value in ac_figures(folder).items():
                print(f"{name} = {value:.3f}")
        return 0
    print("usage: python3 -m haskew.channel plot FILE.png | figures", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
