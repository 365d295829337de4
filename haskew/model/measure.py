"""The block runs of one corner, gathered into its CornerParameters."""

import numpy as np

from haskew import cores, spice
from haskew.model import blocks
from haskew.model.parameters import CornerParameters

# Assumed, not measured. Periodic jitter is the figure budgeted for supply-borne jitter on the
# sampling clock, and voltage noise stands for the slicer's own input noise, which a .noise
# run of a clocked comparator can't give.
PJ_PP_S = 10e-12
SIGMA_NOISE_V = 2e-3
RUNS_AT_ONCE = 3


def run_blocks(corner, drift=True):
    """Run the decks in the corner's folder and read them. Without drift the drift deck is left
    out and the drift coefficients are NaN. Each deck's CPU seconds go into the parameters'
    deck_cpu_s."""
    folder = corner.folder
    cpu = {}

    def run(name, deck):
        text, cpu[name] = spice.run_measured(deck, folder, name)
        return text

    def small_decks():
        noise_log = run("noise", blocks.noise_deck(corner))
        # the sweeps centre on the slicer's own offset, so the ramp runs first
        run("slicer_ramp", blocks.slicer_deck(corner, "slicer_ramp", sweeps=False))
        offset_v = blocks.slicer_offset(corner, spice.read_table(folder / "slicer_ramp.txt"))
        run("slicer", blocks.slicer_deck(corner, "slicer", offset_v))
        run("data", blocks.data_deck(corner))
        return noise_log

    # Three decks at a time at most, the second and third each started only while a core is free,
    # because sign-off already runs benches side by side on every core: on a full machine they run
    # one after another, and on an idle one (a planted fault's run) the clock, drift and line decks
    # run together. None of them reads another's results, and a failure is raised once every run
    # has ended.
    tasks = [lambda: run("clock", blocks.clock_deck(corner))]
    if drift:
        tasks.append(lambda: run("drift", blocks.drift_deck(corner)))
    tasks += [lambda: run("line", blocks.line_deck(corner)), small_decks]
    noise_log = cores.run_parts(tasks, free=cores.core_free, width=RUNS_AT_ONCE)[-1]
    parameters = read_blocks(corner, noise_log, drift)
    parameters.deck_cpu_s = cpu
    return parameters


def read_blocks(corner, noise_log, drift=True):
    folder = corner.folder
    noise = spice.measures(noise_log)
    for name in ["vref_v"] + [f"{side}_{stage}_v" for stage in blocks.NOISE_STAGES for side in ("input", "output")]:
        if name not in noise:
            raise spice.SimulationError(f"the noise run printed no {name}")
    slicer = blocks.slicer_aperture(corner, spice.read_table(folder / "slicer.txt"))
    slicer["offset_v"] = blocks.slicer_offset(corner, spice.read_table(folder / "slicer.txt"))
    data = blocks.data_responses(corner, spice.read_table(folder / "data.txt"), noise["vref_v"])
    clock = blocks.clock_responses(corner, folder, drift)
    parameters = gather(corner, noise, slicer, data, clock)
    parameters.pad_high_s = data["pad_high_s"]
    parameters.pad_mismatch_s = forwarded_pad_mismatch(corner, spice.read_table(folder / "clock.txt"), data["pad_high_s"])
    return parameters


MAX_PAD_MISMATCH_S = 5e-12


def forwarded_pad_mismatch(corner, clock_table, data_pad_high_s):
    """The clock run's pad high time less the data run's, both the forwarded clock lane's own.

    The clock run carries the forwarded clock lane from ck1g to the pad, so the sampling clock's
    delay and duty come with the forwarded clock's own duty and edges. The data run carries the
    same lane beside the data, and more than MAX_PAD_MISMATCH_S between the two fails the run.
    """
    if "v(ck_pad)" not in clock_table:
        raise spice.SimulationError("the clock run wrote no v(ck_pad)")
    time = clock_table["time"]
    window = time > blocks.window_times(blocks.clock_windows())[0][1]
    mismatch = blocks.high_time(time[window], clock_table["v(ck_pad)"][window], corner.vdd_tx / 2) - data_pad_high_s
    if not abs(mismatch) <= MAX_PAD_MISMATCH_S:
        raise spice.SimulationError(f"the forwarded clock's pad is high {mismatch * 1e12:+.1f} ps longer in the clock run "
                                    f"than in the data run")
    return float(mismatch)


def drift_coefficients(clock, corner):
    """Fractional change of the clock path delay a kelvin and a millivolt, and the change of the
    sampling clock's duty error in seconds a kelvin and a millivolt, across each sweep's two ends;
    NaN where the drift deck was not run."""
    if clock["drift"] is None:
        return {name: float("nan") for name in ("per_k", "per_mv", "duty_per_k_s", "duty_per_mv_s")}
    reference = clock["drift_reference_s"]
    delay, duty_at = clock["drift"]["delay"], clock["drift"]["duty"]
    cold, hot = blocks.DRIFT_TEMPS
    low, high = blocks.DRIFT_VDDS
    return {"per_k": float((delay["hot"] - delay["cold"]) / ((hot - cold) * reference)),
            "per_mv": float((delay["high"] - delay["low"]) / ((high - low) * 1e3 * reference)),
            "duty_per_k_s": float((duty_at["hot"] - duty_at["cold"]) / (hot - cold)),
            "duty_per_mv_s": float((duty_at["high"] - duty_at["low"]) / ((high - low) * 1e3))}


def gather(corner, noise, slicer, data, clock):
    drift = drift_coefficients(clock, corner)
    steps = data["steps"]
    sigma_rj_s = blocks.stage_jitter(noise, clock["slopes"])
    return CornerParameters(
        corner=corner.name,
        ui_s=blocks.UI_S,
        step_rise_even_v=steps[("rise", "even")], step_rise_odd_v=steps[("rise", "odd")],
        step_fall_even_v=steps[("fall", "even")], step_fall_odd_v=steps[("fall", "odd")],
        crosstalk_rise_v=tuple(data["crosstalk"][(name, "rise")] for name in blocks.NEIGHBOUR_STEPS),
        crosstalk_fall_v=tuple(data["crosstalk"][(name, "fall")] for name in blocks.NEIGHBOUR_STEPS),
        low_v=data["low_v"], high_v=data["high_v"], vref_v=noise["vref_v"],
        data_delay_s=data["data_delay_s"], data_dcd_ui=data["data_dcd_ui"], clock_dcd_ui=data["clock_dcd_ui"],
        launch_delay_s=data["launch_delay_s"], arrival_s=data["arrival_s"],
        single_shift_rise_s=data["single_shift_s"]["rise"], single_shift_fall_s=data["single_shift_s"]["fall"],
        dj_pp_s=data["dj_pp_s"],
        delay_codes=clock["codes"], delay_s=clock["delay_s"],
        duty_s=float(clock["duty_s"][0]), duty_codes=clock["duty_codes"], duty_by_code_s=clock["duty_s"],
        rise_shift_by_code_s=clock["rise_shift_s"],
        line_duty_s=clock["line_duty_s"], drift_per_k=drift["per_k"], drift_per_mv=drift["per_mv"],
        duty_drift_per_k_s=drift["duty_per_k_s"], duty_drift_per_mv_s=drift["duty_per_mv_s"],
        slicer_offset_v=slicer["offset_v"], sampling_s=slicer["sampling_s"], aperture_s=slicer["aperture_s"],
        sigma_rj_s=float(sigma_rj_s), pj_pp_s=PJ_PP_S, sigma_noise_v=SIGMA_NOISE_V,
    )


def insertion_at_code(parameters, code):
    return float(np.interp(code, parameters.delay_codes, parameters.delay_s))
