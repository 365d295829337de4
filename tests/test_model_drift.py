import math

import pytest

from haskew.model import drift


def sweep(rise=0.01, fall=0.01, hops=0, words=1000, failures=0, failed=(), samples=600):
    return {"centre_error_rise_ui": rise, "centre_error_fall_ui": fall, "centre_error_ui": max(rise, fall),
            "centre_samples": samples, "hops": hops, "words": words, "word_errors": 0, "failures": failures, "failed_checks": list(failed)}


def four(**changed):
    results = {key: sweep() for key in drift.SWEEP_ENDS}
    results.update(changed)
    return results


def test_worst_over_sweeps_and_slicers():
    results = four()
    results[("supply", "high")] = sweep(rise=0.02, fall=0.031)
    results[("temperature", "low")] = sweep(rise=0.03, fall=0.012)
    figures = drift.figures(results)
    assert figures["centre_error_ui"] == pytest.approx(0.031)
    assert figures["worst_sweep"] == ("supply", "high", "fall")
    assert figures["centre_error_rise_ui"] == pytest.approx(0.03)
    assert figures["centre_error_fall_ui"] == pytest.approx(0.031)


def test_worst_in_either_order():
    first, last = drift.SWEEP_ENDS[0], drift.SWEEP_ENDS[-1]
    ahead = drift.figures(four() | {first: sweep(rise=0.06), last: sweep(fall=0.02)})
    behind = drift.figures(four() | {first: sweep(fall=0.02), last: sweep(rise=0.06)})
    assert ahead["centre_error_ui"] == behind["centre_error_ui"] == pytest.approx(0.06)
    assert ahead["worst_sweep"] == (*first, "rise")
    assert behind["worst_sweep"] == (*last, "rise")


def test_sums_hops_words_and_failures():
    results = four()
    results[("supply", "low")] = sweep(hops=2, words=14601, failures=1, failed=["check stream FAIL sent 9 received 3"])
    results[("temperature", "high")] = sweep(hops=16, words=50201)
    figures = drift.figures(results)
    assert figures["drift_hops"] == 18
    assert figures["drift_words"] == 14601 + 50201 + 2 * 1000
    assert figures["drift_failures"] == 1
    assert figures["centre_error_ui"] == pytest.approx(0.01)


def test_centre_check_is_not_a_stream_failure():
    failed = ["check centre_drift FAIL worst 0.0712 UI over 600 samples", "check checker_counts FAIL 9 compared"]
    assert drift.stream_failures(sweep(failures=2, failed=failed)) == 1
    assert drift.stream_failures(sweep(failures=1, failed=failed[:1])) == 0
    # a counts mismatch adds a failure with no check line of its own
    assert drift.stream_failures(sweep(failures=2, failed=failed[:1])) == 1


def test_unsampled_sweep_counts_as_half_a_ui():
    results = four()
    results[("temperature", "high")] = sweep(rise=0.0, fall=0.0, samples=0, failures=6)
    figures = drift.figures(results)
    assert figures["centre_error_ui"] == pytest.approx(0.5)
    assert figures["worst_sweep"][:2] == ("temperature", "high")
    assert figures["unsampled_sweeps"] == 1
    assert figures["centre_error_rise_ui"] == figures["centre_error_fall_ui"] == pytest.approx(0.5)


def test_sweep_stopped_early_counts_as_half_a_ui():
    results = four()
    stopped = ["check drift_steps FAIL 132 of 144 steps, scale 1.1494, state 10", "check windows_1 FAIL 133 windows"]
    results[("supply", "high")] = sweep(rise=0.012, fall=0.018, samples=264, failures=2, failed=stopped)
    figures = drift.figures(results)
    assert figures["centre_error_ui"] == pytest.approx(0.5)
    assert figures["worst_sweep"][:2] == ("supply", "high")
    assert figures["drift_failures"] == 2


def test_refuses_a_missing_sweep():
    results = four()
    del results[("temperature", "high")]
    with pytest.raises(drift.DriftError, match="temperature sweep from high"):
        drift.figures(results)


@pytest.mark.parametrize("name, value", [("centre_error_fall_ui", math.nan), ("centre_error_rise_ui", -0.01),
                                         ("hops", "two"), ("words", None), ("centre_samples", -1)])
def test_refuses_a_garbled_result(name, value):
    results = four()
    results[("supply", "low")][name] = value
    with pytest.raises(drift.DriftError):
        drift.figures(results)


def test_refuses_missing_fields():
    results = four()
    del results[("supply", "high")]["failed_checks"]
    with pytest.raises(drift.DriftError):
        drift.figures(results)
    results = four()
    del results[("supply", "high")]["centre_error_rise_ui"]
    with pytest.raises(drift.DriftError):
        drift.figures(results)
    results = four()
    del results[("temperature", "low")]["centre_samples"]
    with pytest.raises(drift.DriftError):
        drift.figures(results)


def test_refuses_more_centre_failures_than_failures():
    results = four()
    results[("supply", "high")] = sweep(failures=0, failed=["check centre_drift FAIL worst 0.09 UI"])
    with pytest.raises(drift.DriftError):
        drift.figures(results)


def test_run_passes_the_corner_through(monkeypatch, tmp_path):
    seen = {}

    def fake(table, temp_c, vdd, folder):
        seen.update(table=table, temp_c=temp_c, vdd=vdd, folder=folder)
        return four()

    monkeypatch.setattr(drift.logic, "drift_sweeps", fake)
    drift.run("table", 105.0, 1.71, tmp_path)
    assert seen == {"table": "table", "temp_c": 105.0, "vdd": 1.71, "folder": tmp_path}
