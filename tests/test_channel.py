import subprocess
from pathlib import Path

import numpy as np
import pytest

from haskew import channel

ROOT = channel.ROOT
CASES = ROOT / "tests" / "cases"
KIT_LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

# Transient and IFFT pulses must agree within this share of the pulse peak.
# The model itself agrees to about 0.4%, and doubling the loss in dB or the
# delay moves the pulse by more than 10%, as the test below shows.
PULSE_TOLERANCE = 0.01


def write_wrdata(path, scale, vectors):
    columns = [scale]
    for vector in vectors:
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def pulse_error(freq, s21, time, source, far):
    t, predicted = channel.pulse_response(freq, s21, time, source)
    shown = t <= time[-1]
    return np.max(np.abs(predicted[shown] - np.interp(t[shown], time, far))) / np.max(far)


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    figures = channel.ac_figures(folder)
    return folder, figures


@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    channel.run_deck(channel.PULSE_DECK, folder)
    return channel.read_wrdata(folder / "channel_pulse.txt", 2)


# Channel model

def test_loss_at_1ghz(ac_run):
    _, figures = ac_run
    print(f"\nvictim loss = {figures['victim_loss_db']:.3f} dB, clock line loss = {figures['clock_loss_db']:.3f} dB")
    assert figures["victim_loss_db"] == pytest.approx(3.0, abs=0.3)
    assert figures["clock_loss_db"] == pytest.approx(3.0, abs=0.3)


def test_delay_at_1ghz(ac_run):
    _, figures = ac_run
    print(f"\ngroup delay: victim {figures['victim_delay_ps']:.1f} ps, clock line {figures['clock_delay_ps']:.1f} ps;"
          f" phase delay: victim {figures['victim_phase_delay_ps']:.1f} ps")
    assert 50 < figures["victim_delay_ps"] < 80
    assert 55 < figures["victim_phase_delay_ps"] < 75
    assert figures["clock_delay_ps"] == pytest.approx(figures["victim_delay_ps"], abs=2)


def test_pulse_matches_ifft(ac_run, pulse_run):
    folder, _ = ac_run
    freq, s21 = channel.s21_from_file(folder / "channel_victim.txt")
    time, (source, far) = pulse_run

    error = pulse_error(freq, s21, time, source, far)
    print(f"\npulse against IFFT of S21: largest difference {100 * error:.2f}% of the peak")
    assert error < PULSE_TOLERANCE

    # The same comparison must fail with twice the loss or twice the delay
    twice_loss = np.abs(s21) ** 2 * np.exp(1j * np.angle(s21))
    twice_delay = s21 * np.exp(-2j * np.pi * freq * channel.group_delay(freq, s21, 1e9))
    assert pulse_error(freq, twice_loss, time, source, far) > PULSE_TOLERANCE
    assert pulse_error(freq, twice_delay, time, source, far) > PULSE_TOLERANCE


def test_crosstalk_at_1ghz(ac_run):
    # The line is short against the 1 GHz wavelength, and far-end crosstalk
    # goes with k_L - k_C (0.04) while near-end goes with k_L + k_C (0.20),
    # so FEXT must sit below NEXT.
    _, figures = ac_run
    print(f"\nNEXT = {figures['next_db']:.1f} dB, FEXT = {figures['fext_db']:.1f} dB at 1 GHz")
    assert -60 < figures["next_db"] < -15
    assert -70 < figures["fext_db"] < 0
    assert figures["fext_db"] < figures["next_db"]


# Pad capacitance on the kit models

def test_pad_capacitance(tmp_path):
    netlist = ROOT / "build" / "cells" / "pad_esd.spice"
    assert netlist.exists(), "run make netlists first"
    title, *body = (ROOT / "benches" / "channel_pad.sp").read_text().splitlines()
    header = [title, f".lib {KIT_LIBRARY} tt", ".temp 25", ".param vdd=1.8", f".include {netlist}"]
    deck = tmp_path / "channel_pad.sp"
    deck.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True)
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("pad_cap_ff")]
    assert result.returncode == 0 and len(values) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    capacitance = float(values[0])
    print(f"\npad capacitance at 0.9 V, tt = {capacitance:.1f} fF")
    assert capacitance == pytest.approx(200, rel=0.1)


# Measurement code on known answers

def test_ideal_delay_known_answer(tmp_path):
    delay = 80e-12
    freq = np.arange(1, 2001) * 25e6
    path = tmp_path / "delay.txt"
    write_wrdata(path, freq, [np.ones(len(freq), dtype=complex), 0.5 * np.exp(-2j * np.pi * freq * delay)])
    freq, s21 = channel.s21_from_file(path)

    assert channel.loss_db(freq, s21, 1e9) == pytest.approx(0, abs=0.01)
    assert channel.group_delay(freq, s21, 1e9) == pytest.approx(delay, rel=0.01)
    assert channel.phase_delay(freq, s21, 1e9) == pytest.approx(delay, rel=0.01)

    time = np.arange(0, 3e-9, 1e-12)
    source = np.interp(time, [0, 200e-12, 230e-12, 700e-12, 730e-12], [0, 0, 1, 1, 0], right=0)
    t, far = channel.pulse_response(freq, s21, time, source)
    expected = 0.5 * np.interp(t - delay, time, source, left=0, right=0)
    assert np.max(np.abs(far - expected)) < 0.01
    assert t[np.argmax(far > 0.25)] == pytest.approx(215e-12 + delay, abs=5e-12)


def test_rc_lowpass_known_answer(tmp_path):
    # 1 pF shunt at the load between 50-ohm ends: S21 = 1 / (1 + j w 25 ohm C)
    tau = 25 * 1e-12
    freq = np.arange(1, 4001) * 25e6
    source = np.full(len(freq), 2.0 + 0j)
    far = source / (2 + 2j * np.pi * freq * 2 * tau)
    path = tmp_path / "rc.txt"
    write_wrdata(path, freq, [source, far])
    freq, s21 = channel.s21_from_file(path)

    expected_loss = 10 * np.log10(1 + (2 * np.pi * 1e9 * tau) ** 2)
    assert channel.loss_db(freq, s21, 1e9) == pytest.approx(expected_loss, abs=0.01)
    assert channel.loss_db(freq, s21, 5e9) > channel.loss_db(freq, s21, 1e9)

    time = np.arange(0, 10e-9, 1e-12)
    start = 1e-9
    source = np.where((time >= start) & (time < 5e-9), 1.0, 0.0)
    t, response = channel.pulse_response(freq, s21, time, source)
    settled = (t > start + 10 * tau) & (t < 5e-9 - 10e-12)
    assert np.all(np.abs(response[settled] - 0.5) < 0.01)
    rising = (t >= start + 20e-12) & (t < start + 3 * tau)
    analytic = 0.5 * (1 - np.exp(-(t[rising] - start) / tau))
    assert np.max(np.abs(response[rising] - analytic)) < 0.03


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.s21_from_file(tmp_path / "absent.txt")


def test_garbled_files_raise(tmp_path):
    with pytest.raises(ValueError, match="not a row of numbers"):
        channel.s21_from_file(CASES / "channel_garbled.txt")
    with pytest.raises(ValueError, match="unequal length"):
        channel.s21_from_file(CASES / "channel_short_row.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="no data"):
        channel.s21_from_file(empty)


def test_transient_file_is_not_s21(tmp_path):
    path = tmp_path / "tran.txt"
    write_wrdata(path, np.arange(1, 5) * 1e-12, [np.ones(4), np.ones(4)])
    with pytest.raises(ValueError, match="not an .ac result"):
        channel.s21_from_file(path)


def test_frequency_outside_sweep_raises(tmp_path):
    freq = np.arange(1, 11) * 25e6
    with pytest.raises(ValueError, match="outside the sweep"):
        channel.loss_db(freq, np.ones(10, dtype=complex), 1e9)


def test_pulse_needs_lin_sweep(tmp_path):
    freq = np.logspace(7, 11, 400)
    time = np.arange(0, 1e-9, 1e-12)
    source = np.where(time < 0.5e-9, 1.0, 0.0)
    with pytest.raises(ValueError, match="lin sweep"):
        channel.pulse_response(freq, np.ones(400, dtype=complex), time, source)


def test_failed_deck_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nx1 a b nosuchcell\n.tran 1p 1n\n.end\n")
    with pytest.raises(RuntimeError):
        channel.run_deck(deck, tmp_path)
