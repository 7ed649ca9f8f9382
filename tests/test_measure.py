from pathlib import Path

import numpy as np
import pytest

from wstrip import measure
from wstrip.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def load(name):
    return measure.read_columns(CASES / name)


def test_peak_of_known_pulse():
    time, value = load("crrc_positive.csv")
    tpeak, height = measure.peak(time, value, start=1e-6, base=0.6)
    assert tpeak == pytest.approx(1.5e-6, rel=0.005)
    assert height == pytest.approx(0.2, rel=0.005)


def test_peak_of_negative_pulse():
    time, value = load("crrc_negative.csv")
    tpeak, height = measure.peak(time, value, start=1e-6, polarity=-1, base=0.6)
    assert tpeak == pytest.approx(1.5e-6, rel=0.005)
    assert height == pytest.approx(0.075, rel=0.005)


def test_peak_of_wrong_polarity_fails():
    time, value = load("crrc_negative.csv")
    with pytest.raises(MeasurementError):
        measure.peak(time, value, start=1e-6, polarity=1, base=0.6)


def test_truncated_pulse_fails():
    time, value = load("crrc_truncated.csv")
    with pytest.raises(MeasurementError):
        measure.peak(time, value, start=1e-6, base=0.6)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        load("garbled.csv")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        load("absent.csv")


def test_time_must_increase():
    time, value = load("crrc_positive.csv")
    with pytest.raises(MeasurementError):
        measure.peak(time[::-1], value, start=1e-6)


def test_line_fit_gain_and_bow():
    charges = np.linspace(-13, 13, 9)
    outputs = 15.0 * charges + 0.01 * charges ** 2
    gain, offset, worst = measure.line_fit(charges, outputs, 13)
    assert gain == pytest.approx(15.0, rel=1e-6)
    # mean of q^2 over the nine points is 70.42, so the end residual is 0.01 (169 - 70.42)
    assert worst == pytest.approx(0.01 * (169 - 70.4167) / (13 * 15) * 100, rel=1e-3)


def test_line_fit_in_both_orders():
    charges = np.array([-13, -5, 0, 5, 13.0])
    outputs = np.array([-190, -76, 1, 74, 197.0])
    forward = measure.line_fit(charges, outputs, 13)
    backward = measure.line_fit(charges[::-1], outputs[::-1], 13)
    assert forward == pytest.approx(backward)


def test_line_fit_needs_spread():
    with pytest.raises(MeasurementError):
        measure.line_fit([1, 1, 1], [2, 3, 4], 13)


def test_overshoot_rising_and_falling():
    for name in ("step_rising.csv", "step_falling.csv"):
        time, value = load(name)
        percent = measure.overshoot(time, value, start=20e-9, settle_start=300e-9, settle_stop=400e-9)
        assert percent == pytest.approx(10.0, abs=0.3), name


def test_overshoot_of_clean_step_is_zero():
    time = np.linspace(0, 1e-6, 501)
    value = 0.5 + 0.01 * (1 - np.exp(-np.clip(time - 0.1e-6, 0, None) / 20e-9))
    assert measure.overshoot(time, value, 0.1e-6, 0.8e-6, 1e-6) == pytest.approx(0, abs=1e-6)


def decaying_step(sign):
    """A 10 mV step at 1 us that rings with 4 % overshoot and then decays with 5 us."""
    time = np.linspace(0, 3e-6, 3001)
    after = np.clip(time - 1e-6, 0, None)
    ring = 1 - np.exp(-after / 40e-9) * np.cos(after * np.pi / 100e-9) * (after > 0)
    value = 0.6 + sign * 0.01 * ring * np.exp(-after / 5e-6) * (time >= 1e-6)
    return time, value


def test_overshoot_on_decaying_trend():
    for sign in (1, -1):
        time, value = decaying_step(sign)
        percent = measure.overshoot(time, value, 1e-6, 1.5e-6, 2e-6, trend=True)
        # the ring's first peak lies 10.8 % beyond the decaying envelope; the straight line
        # under a convex decay sits low, so the figure reads high by about 1 %, never low
        assert 10.7 <= percent <= 12.0, sign
        # a flat settled value misreads the decay as overshoot
        flat = measure.overshoot(time, value, 1e-6, 1.5e-6, 2e-6)
        assert flat > percent + 3, sign


def test_overshoot_window_must_hold_points():
    time, value = decaying_step(1)
    with pytest.raises(MeasurementError):
        measure.overshoot(time, value, 1e-6, 2.0001e-6, 2.0002e-6, trend=True)


def test_charge_of_known_pulse():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time >= 40e-9) & (time < 50e-9), 1e-6, 0.0)
    assert measure.charge(time, current, 30e-9, 90e-9) == pytest.approx(10e-15, rel=0.02)
    assert measure.charge(time, -current, 30e-9, 90e-9) == pytest.approx(-10e-15, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.charge(time, current, 30e-9, 120e-9)


def test_settling_error():
    time = np.linspace(0, 100e-9, 1001)
    value = 0.6 + 0.47 * np.exp(-time / 3e-9)
    error = measure.settling_error(time, value, 30e-9, 100e-9)
    assert error == pytest.approx(0.47 * np.exp(-10), rel=0.01)


def test_settling_error_outside_record_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        measure.settling_error(time, time, 30e-9, 200e-9)


def test_startup_time():
    time, value = load("startup.csv")
    # 15 mV/us falling as exp(-t/20 us) crosses 0.1 mV/us 100.2 us after the ramp
    assert measure.startup_time(time, value, 10e-6, 100.0, 4e-6) == pytest.approx(100.2e-6, abs=5e-6)


def test_startup_still_drifting_fails():
    time, value = load("startup.csv")
    keep = time < 60e-6
    with pytest.raises(MeasurementError):
        measure.startup_time(time[keep], value[keep], 10e-6, 100.0, 4e-6)


def test_enc_of_white_density():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 1e-7)
    # 1e-7 V/rtHz over 1 MHz is 100 uV rms; 1 uV per electron gives 100 e
    assert measure.enc(frequency, density, 1e-6) == pytest.approx(100, rel=1e-6)


def test_enc_rejects_bad_gain():
    frequency = np.linspace(0, 1e6, 11)
    with pytest.raises(MeasurementError):
        measure.enc(frequency, np.ones_like(frequency), 0.0)
