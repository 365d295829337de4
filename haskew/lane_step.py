"""The lane's time step against a fine reference, at fixed codes: the first 30 ns of the lane deck,
and the lane's clock path deck that times its sampling clocks."""

import sys

import numpy as np

from haskew import cores, lane, spice
from haskew.bench import Corner

STUDY_STOP_S = 30e-9
# the lane's clock path has settled by then
STUDY_FROM_S = 10e-9
# the lane deck's settings, each against the last, a 2 ps step with ngspice's default reltol
LANE_SETTINGS = (("20p", "reltol=3e-3"), ("10p", "reltol=3e-3"), ("5p", "reltol=3e-3"), ("2p", ""))
CLOCK_SETTINGS = (("20p", "reltol=3e-3"), ("5p", "reltol=3e-3"), ("2p", "reltol=3e-3"), ("2p", ""), ("1p", ""))
# lane 0's codes after training on each corner's model in the CI run on 3ce2574
CODES = {"tt": (104, 41), "ss": (129, 37), "ff": (122, 35), "sf": (119, 55), "fs": (119, 10)}
# a matched crossing further than this from the reference's is another edge
MATCH_S = 100e-12


def crossing_shift(reference_s, other_s, begin_s, end_s, match_s=MATCH_S):
    """Each crossing of other in the window less the nearest crossing of the reference, in seconds.

    Both records must hold the same edges in the window, each within match_s of its reference.
    """
    reference = np.sort(np.asarray(reference_s, dtype=float))
    other = np.asarray(other_s, dtype=float)
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise ValueError("a crossing time is not a number")
    if reference.size == 0:
        raise ValueError("the reference has no crossing")
    chosen = other[(other >= begin_s) & (other <= end_s)]
    wanted = reference[(reference >= begin_s) & (reference <= end_s)]
    if chosen.size == 0:
        raise ValueError("no crossing in the window")
    if abs(chosen.size - wanted.size) > 1:
        raise ValueError(f"{chosen.size} crossings in the window against {wanted.size} in the reference")
    index = np.clip(np.searchsorted(reference, chosen), 1, max(reference.size - 1, 1))
    below, above = reference[index - 1], reference[np.minimum(index, reference.size - 1)]
    nearest = np.where(np.abs(chosen - below) <= np.abs(chosen - above), below, above)
    shift = chosen - nearest
    if np.max(np.abs(shift)) > match_s:
        raise ValueError(f"a crossing lies {np.max(np.abs(shift)) * 1e12:.1f} ps from every reference crossing")
    return shift


def signal_levels(corner):
    """Crossing level of each compared signal: the pad at the centre of the transmitter's swing,
    the slicer input at the reference's mid-rail and the sampling clocks at the receiver's."""
    return {"v(ck_pad)": corner.vdd_tx / 2, "v(rx_in)": corner.vdd / 2,
            "v(ck_s)": corner.vdd / 2, "v(ckb_s)": corner.vdd / 2}


def compare(reference, other, levels, begin_s, end_s):
    """Mean and largest shift of every signal's rising and falling crossings against the reference, in ps."""
    figures = {}
    for name, level in levels.items():
        shifts = []
        for direction in (+1, -1):
            shifts.append(crossing_shift(spice.crossings(reference["time"], reference[name], level, direction),
                                         spice.crossings(other["time"], other[name], level, direction),
                                         begin_s, end_s))
        shift = np.concatenate(shifts) * 1e12
        figures[name] = (float(np.mean(shift)), float(shift[np.argmax(np.abs(shift))]))
    return figures


def label(step, tolerance):
    return f"{step}_{tolerance.replace('=', '') or 'default'}"


def run_settings(settings, make_deck, folder, together=True):
    """Each setting's deck, two at once, with its record and the CPU seconds of its ngspice run."""
    def task(step, tolerance):
        name = label(step, tolerance)
        _, cpu = spice.run_measured(make_deck(step, tolerance, name), folder, name)
        return spice.read_table(folder / f"{name}.txt"), cpu

    # the finest run is the longest, so it starts first
    tasks = [lambda step=step, tolerance=tolerance: task(step, tolerance) for step, tolerance in reversed(settings)]
    return cores.run_parts(tasks, free=lambda: together)[::-1]


def report(corner, settings, results, levels, begin_s, end_s):
    reference = results[-1][0]
    for (step, tolerance), (table, cpu) in zip(settings, results):
        name = label(step, tolerance)
        print(f"{name}_cpu_s = {cpu:.1f}")
        print(f"{name}_points = {len(table['time'])}")
        if table is reference:
            continue
        for signal, (mean, largest) in compare(reference, table, levels, begin_s, end_s).items():
            node = signal[2:-1]
            print(f"{name}_{node}_mean_ps = {mean:.2f}")
            print(f"{name}_{node}_largest_ps = {largest:.2f}")


def lane_study(corner):
    """The first 30 ns of the lane deck at each setting."""
    deskew, dcc = CODES[corner.name]
    sent, neighbour_a, neighbour_b = lane.lane_pattern()

    # the neighbours leave as the victim's first bit leaves its pad
    def make(step, tolerance, name):
        deck, _ = lane.lane_deck(corner, sent, neighbour_a, neighbour_b, deskew, dcc, STUDY_STOP_S, lane.FIRST_ON_PAD,
                                 name, meter=False, step=step, tolerance=tolerance)
        return deck

    results = run_settings(LANE_SETTINGS, make, corner.folder)
    print(f"deskew_code = {deskew}")
    print(f"duty_code = {dcc}")
    report(corner, LANE_SETTINGS, results, signal_levels(corner), STUDY_FROM_S, STUDY_STOP_S)


def clock_study(corner, settings=None):
    """The lane's clock path deck at each setting; its clock path offset against the finest."""
    deskew, dcc = CODES[corner.name]

    def make(step, tolerance, name):
        return lane.clock_path_deck(corner, deskew, dcc, name, step=step, tolerance=tolerance)

    # the runs are short, so they take one core, one after another
    results = run_settings(settings or CLOCK_SETTINGS, make, corner.folder, together=False)
    print(f"deskew_code = {deskew}")
    print(f"duty_code = {dcc}")
    levels = {name: level for name, level in signal_levels(corner).items() if name != "v(rx_in)"}
    report(corner, settings or CLOCK_SETTINGS, results, levels, lane.CLOCK_FROM_S, lane.CLOCK_STOP_S)
    finest = lane.clock_path_offsets(corner, results[-1][0])
    for (step, tolerance), (table, _) in zip(settings or CLOCK_SETTINGS, results):
        path = lane.clock_path_offsets(corner, table)
        for slicer, seconds in path.items():
            print(f"{label(step, tolerance)}_clock_path_{slicer}_ps = {seconds * 1e12:.2f}")
            print(f"{label(step, tolerance)}_clock_path_{slicer}_error_ps = {(seconds - finest[slicer]) * 1e12:.2f}")


def main(argv):
    corner = Corner("lane_step")
    if argv == ["lane"]:
        lane_study(corner)
    elif argv[:1] == ["clock"]:
        # settings as STEP or STEP:TOLERANCE, the finest last
        chosen = [tuple((word.split(":") + [""])[:2]) for word in argv[1:]]
        clock_study(corner, chosen or None)
    else:
        raise SystemExit("usage: python3 -m haskew.lane_step lane|clock")
    print(f"cpu_s = {lane.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"time step study failed: {error!r}", file=sys.stderr)
        sys.exit(1)
