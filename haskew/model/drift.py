"""The logic's drift sweeps on one corner's link table, and the figures the model bench takes from them."""

import math

from haskew import logic

SWEEP_ENDS = [(sweep, start) for sweep in logic.SWEEPS for start in ("low", "high")]
SLICERS = {"rise": "centre_error_rise_ui", "fall": "centre_error_fall_ui"}
# the runner's own centre check repeats the centre error, which is judged as its own figure
CENTRE_CHECK = "centre_drift"
# A sweep whose lanes never reach data is never sampled and reads zero, and one that stops early
# is sampled over only part of its drift. We take either as half a UI, the largest distance a
# sampling point can have from a centre, so that it fails rather than passes.
UNSAMPLED_UI = 0.5
DRIFT_CHECK = "drift_steps"


class DriftError(ValueError):
    pass


def run(table, corner_temp_c, corner_vdd, folder):
    """Train at each end of the temperature and supply sweeps and drift to the other end."""
    return logic.drift_sweeps(table, corner_temp_c, corner_vdd, folder)


def failed(result, check):
    return sum(1 for line in result["failed_checks"] if line.split()[1:2] == [check])


def unsampled(results, key):
    """A sweep never sampled, or one whose drift stopped before its last step."""
    if "failed_checks" not in results.get(key, {}):
        raise DriftError(f"the {key[0]} sweep from {key[1]} gave no list of failed checks")
    return number(results, key, "centre_samples") == 0 or failed(results[key], DRIFT_CHECK) > 0


def centre_error(results, key, slicer):
    """One slicer's worst distance from its eye centre in one sweep, half a UI if the sweep was not sampled whole."""
    value = number(results, key, SLICERS[slicer])
    if unsampled(results, key):
        return UNSAMPLED_UI
    return value


def worst_centre(results):
    """The largest distance of either slicer from its eye centre over every sweep, and where it was."""
    worst, where = -1.0, None
    for key in SWEEP_ENDS:
        for slicer in SLICERS:
            value = centre_error(results, key, slicer)
            if value > worst:
                worst, where = value, (*key, slicer)
    return worst, where


def stream_failures(result):
    """Failed checks of one sweep other than its centre check: training, windows, drift steps, stream, counts."""
    return result["failures"] - failed(result, CENTRE_CHECK)


def number(results, key, name):
    if key not in results:
        raise DriftError(f"no drift result for the {key[0]} sweep from {key[1]}")
    try:
        value = float(results[key][name])
    except (KeyError, TypeError, ValueError):
        raise DriftError(f"the {key[0]} sweep from {key[1]} gave no {name}") from None
    if not math.isfinite(value) or value < 0:
        raise DriftError(f"the {key[0]} sweep from {key[1]} gave {name} = {value}")
    return value


def figures(results):
    """centre_error_ui, its place, and the hops, user words and failed checks summed over the four sweeps."""
    worst, where = worst_centre(results)
    for key in SWEEP_ENDS:
        for name in ("hops", "words", "failures"):
            number(results, key, name)
    failures = [stream_failures(results[key]) for key in SWEEP_ENDS]
    if min(failures) < 0:
        raise DriftError("a sweep lists more failed centre checks than failures")
    return {
        "centre_error_ui": worst,
        "worst_sweep": where,
        "centre_error_rise_ui": max(centre_error(results, key, "rise") for key in SWEEP_ENDS),
        "centre_error_fall_ui": max(centre_error(results, key, "fall") for key in SWEEP_ENDS),
        "unsampled_sweeps": sum(1 for key in SWEEP_ENDS if unsampled(results, key)),
        "drift_hops": sum(int(results[key]["hops"]) for key in SWEEP_ENDS),
        "drift_words": sum(int(results[key]["words"]) for key in SWEEP_ENDS),
        "drift_failures": sum(failures),
    }
