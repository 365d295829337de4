"""What the model takes from the block runs at one corner."""

from dataclasses import dataclass, field

import numpy as np

UI_S = 500e-12
STEP_S = 1e-12


@dataclass
class CornerParameters:
    corner: str
    ui_s: float
    # victim steps at the slicer input by launch phase, 1 ps apart from one UI before the bit start
    step_rise_even_v: np.ndarray
    step_rise_odd_v: np.ndarray
    step_fall_even_v: np.ndarray
    step_fall_odd_v: np.ndarray
    # neighbour steps at the victim's slicer input, on the same time axis
    crosstalk_rise_v: tuple
    crosstalk_fall_v: tuple
    low_v: float
    high_v: float
    vref_v: float
    data_delay_s: float
    data_dcd_ui: float
    clock_dcd_ui: float
    dj_pp_s: float
    # clock path
    delay_codes: np.ndarray
    delay_s: np.ndarray
    duty_s: float
    duty_codes: np.ndarray
    duty_by_code_s: np.ndarray
    # ck_s rise at each of duty_codes less its rise at duty code 0
    rise_shift_by_code_s: np.ndarray
    line_duty_s: np.ndarray
    drift_per_k: float
    drift_per_mv: float
    # sampling-clock duty error change a kelvin and a millivolt of the receiving die's supply
    duty_drift_per_k_s: float
    duty_drift_per_mv_s: float
    # slicer
    slicer_offset_v: float
    sampling_s: float
    aperture_s: float
    sigma_rj_s: float
    # assumed, not measured
    pj_pp_s: float
    sigma_noise_v: float
    step_s: float = STEP_S
    notes: list = field(default_factory=list)
    # the forwarded clock's high time at the receive pad in the data run, and the clock run's less it
    pad_high_s: float = float("nan")
    pad_mismatch_s: float = float("nan")
    # from the launching ck1g edge to the victim's step at the transmit pad and at the slicer input
    launch_delay_s: float = float("nan")
    arrival_s: float = float("nan")
    # vref crossing of a rising and a falling transition that ends a single bit, less a settled one's
    single_shift_rise_s: float = 0.0
    single_shift_fall_s: float = 0.0
    # CPU seconds of each block deck, by deck name
    deck_cpu_s: dict = field(default_factory=dict)

    @property
    def ui_samples(self):
        return int(round(self.ui_s / self.step_s))

    @property
    def step_rise_v(self):
        return 0.5 * (self.step_rise_even_v + self.step_rise_odd_v)

    @property
    def step_fall_v(self):
        return 0.5 * (self.step_fall_even_v + self.step_fall_odd_v)

    @property
    def residual_dcd_s(self):
        """Clock-based duty distortion of the data that the forwarded clock does not carry."""
        return (self.data_dcd_ui - self.clock_dcd_ui) * self.ui_s
