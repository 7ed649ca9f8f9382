import math

import numpy as np
import pytest

from wstrip import measure, trim

N0 = 14
SCALE = 1.5e-6 * (N0 + 13)  # code 13 peaks at exactly 1.5 us


def waveform(tpeak, stop=6e-6):
    time = np.arange(0, stop, 5e-9)
    x = np.clip(time - 1e-6, 0, None) / tpeak
    return time, 0.6 + 0.1 * x * np.exp(1 - x)


def measured(code, stop=6e-6):
    time, value = waveform(SCALE / (N0 + code), stop)
    return measure.peak(time, value, start=1e-6, base=0.6)[0]


def test_known_pulse_picks_its_code():
    code, tpeak, seen = trim.search(measured, 1.5e-6)
    assert code == 13
    assert tpeak == pytest.approx(1.5e-6, rel=0.005)
    assert len(seen) <= 5


def test_start_codes_in_both_orders():
    assert trim.search(measured, 1.5e-6, start=(24, 8))[:2] == trim.search(measured, 1.5e-6, start=(8, 24))[:2]


def test_nearest_code_wins_either_side():
    # target between codes 20 and 21, nearer 21
    target = SCALE / (N0 + 20.8)
    assert trim.search(lambda c: SCALE / (N0 + c), target)[0] == 21
    target = SCALE / (N0 + 20.2)
    assert trim.search(lambda c: SCALE / (N0 + c), target)[0] == 20


def test_prediction_off_walks_to_the_best():
    # the real law bends away from 1/(N0 + code), so the first guess is wrong
    law = lambda c: 1.5e-6 * ((N0 + 13) / (N0 + c)) ** 0.7
    code = trim.search(law, 1.5e-6)[0]
    assert code == 13


def test_truncated_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        trim.search(lambda c: measured(c, stop=2.0e-6), 1.5e-6)


def test_code_that_does_not_move_tau_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda c: 1.5e-6, 1.2e-6)


def test_edge_of_range_is_clamped():
    code = trim.search(lambda c: SCALE / (N0 + c), 0.1e-6)[0]
    assert code == 31
