"""Model bench: block runs at one corner, the statistical eye, its bathtubs, the link table and the drift sweeps."""

import resource
import sys

import numpy as np

from haskew import bench, link_table, logic, spice
from haskew.model import drift, link, measure

TABLE_NAME = "link_table.txt"


def plot_bathtub(path, tub, parameters, margin):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.plot(tub.phase_s / parameters.ui_s, tub.log10_error, label="each slicer", linewidth=1)
    axes.axhline(-12, color="tab:red", linewidth=0.6)
    axes.set_ylim(-30, 0)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling phase from the bit start (UI)")
    axes.set_ylabel("log10 error probability")
    axes.set_title(f"model at {parameters.corner}: {margin:.2f} UI open at 1e-12", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    corner = bench.Corner("model")
    parameters = measure.run_blocks(corner)

    # Both slicers are one cell with one offset at a corner, and the falling slicer's own timing
    # is in duty_ps, so the two bathtubs are the same curve.
    rise = link.bathtub(parameters)
    fall = rise
    margin, _ = link.worse_slicer(link.margin_ui(rise, parameters), link.margin_ui(fall, parameters))
    table = link.build_link_table(parameters, rise, fall)
    link_table.write(table, corner.folder / TABLE_NAME, "python3 -m haskew.model")
    width_ui, height_mv = link.model_eye(parameters)
    plot_bathtub(corner.folder / "bathtub.png", rise, parameters, margin)

    # drift sweeps of the logic on this corner's table
    sweeps = drift.run(table, corner.temp, corner.vdd, corner.folder / "drift")
    drifted = drift.figures(sweeps)
    for (sweep, start), result in sweeps.items():
        print(f"drift {sweep} from {start}: rise {result['centre_error_rise_ui']:.4f} UI, "
              f"fall {result['centre_error_fall_ui']:.4f} UI, {result['hops']} hops, {result['words']} words, "
              f"{result['failures']} failed checks, {result['centre_samples']} centre samples")
        for line in result["failed_checks"]:
            print("  " + line)
    sweep, start, slicer = drifted["worst_sweep"]
    print(f"worst centre error in the {sweep} sweep from {start}, {slicer} slicer")
    if drifted["unsampled_sweeps"]:
        print(f"{drifted['unsampled_sweeps']} sweeps never reached data or stopped early, each counted as "
              f"{drift.UNSAMPLED_UI} UI")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures = {
        "margin_ui": margin,
        "ber_target": link.BER_TARGET,
        "sigma_rj_ps": parameters.sigma_rj_s * 1e12,
        "pj_pp_ps": parameters.pj_pp_s * 1e12,
        "dj_pp_ps": parameters.dj_pp_s * 1e12,
        "residual_dcd_ps": parameters.residual_dcd_s * 1e12,
        "data_dcd_ui": parameters.data_dcd_ui,
        "clock_dcd_ui": parameters.clock_dcd_ui,
        "sigma_noise_mv": parameters.sigma_noise_v * 1e3,
        "slicer_offset_mv": parameters.slicer_offset_v * 1e3,
        "aperture_ps": parameters.aperture_s * 1e12,
        "sampling_ps": parameters.sampling_s * 1e12,
        "model_eye_width_ui": width_ui,
        "model_eye_height_mv": height_mv,
        "insertion_code0_ps": measure.insertion_at_code(parameters, 0) * 1e12,
        "deskew_range_ps": (parameters.delay_s[-1] - parameters.delay_s[0]) * 1e12,
        "data_delay_ps": parameters.data_delay_s * 1e12,
        "single_shift_rise_ps": parameters.single_shift_rise_s * 1e12,
        "single_shift_fall_ps": parameters.single_shift_fall_s * 1e12,
        "launch_delay_ps": parameters.launch_delay_s * 1e12,
        "arrival_ps": parameters.arrival_s * 1e12,
        "drift_per_k": parameters.drift_per_k,
        "drift_per_mv": parameters.drift_per_mv,
        "duty_drift_ps_per_k": parameters.duty_drift_per_k_s * 1e12,
        "duty_drift_ps_per_mv": parameters.duty_drift_per_mv_s * 1e12,
        "line_duty_spread_ps": float(np.ptp(table.duty_ps)),
        "duty_ps": parameters.duty_s * 1e12,
        "pad_high_ps": parameters.pad_high_s * 1e12,
        "pad_mismatch_ps": parameters.pad_mismatch_s * 1e12,
        "dcc_range_ps": float(np.ptp(table.dcc_ps)),
        "vref_mv": parameters.vref_v * 1e3,
        "swing_mv": (parameters.high_v - parameters.low_v) * 1e3,
        "centre_error_ui": drifted["centre_error_ui"],
        "centre_error_rise_ui": drifted["centre_error_rise_ui"],
        "centre_error_fall_ui": drifted["centre_error_fall_ui"],
        "drift_hops": drifted["drift_hops"],
        "drift_words": drifted["drift_words"],
        "drift_failures": drifted["drift_failures"],
    }
    figures.update({f"cpu_{name}_s": seconds for name, seconds in parameters.deck_cpu_s.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, link_table.TableError, logic.BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
