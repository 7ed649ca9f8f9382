import math

import numpy as np
import pytest

from wstrip import measure, trim

STEP = 1.034  # peaking time ratio of one code step


def law(code):
    """Code 13 peaks at exactly 1.5 us."""
    return 1.5e-6 * STEP ** (13 - code)


def waveform(tpeak, stop=6e-6):
    time = np.arange(0, stop, 5e-9)
    x = np.clip(time - 1e-6, 0, None) / tpeak
    return time, 0.6 + 0.1 * x * np.exp(1 - x)


def measured(code, stop=6e-6):
    time, value = waveform(law(code), stop)
    return measure.peak(time, value, start=1e-6, base=0.6)[0]


def test_prediction_of_a_geometric_law():
    # a slope off by a factor of 2 lands 5 or more codes away
    assert trim.predict((8, law(8)), (24, law(24)), 1.5e-6) == pytest.approx(13, abs=0.01)
    assert trim.predict((8, law(8)), (24, law(24)), law(20.3)) == pytest.approx(20.3, abs=0.01)


def test_prediction_in_both_orders():
    assert trim.predict((24, law(24)), (8, law(8)), 1.6e-6) == pytest.approx(
        trim.predict((8, law(8)), (24, law(24)), 1.6e-6))


@pytest.mark.parametrize("first, second, target", [
    ((8, 2e-6), (8, 1e-6), 1.5e-6),
    ((8, 0.0), (24, 1e-6), 1.5e-6),
    ((8, -2e-6), (24, 1e-6), 1.5e-6),
    ((8, math.nan), (24, 1e-6), 1.5e-6),
    ((8, "2e-6"), (24, 1e-6), 1.5e-6),
    ((8, 2e-6), (24, 1e-6), 0.0),
    ((8, 1e-6), (24, 2e-6), 1.5e-6),
])
def test_garbled_points_fail(first, second, target):
    with pytest.raises(trim.TrimError):
        trim.predict(first, second, target)


def test_known_pulse_picks_its_code():
    code, tpeak, seen = trim.search(measured, 1.5e-6)
    assert code == 13
    assert tpeak == pytest.approx(1.5e-6, rel=0.005)
    assert len(seen) <= 5


def test_start_codes_in_both_orders():
    assert trim.search(measured, 1.5e-6, start=(24, 8))[:2] == trim.search(measured, 1.5e-6, start=(8, 24))[:2]


def test_nearest_code_wins_either_side():
    # target between codes 20 and 21, nearer 21
    assert trim.search(law, law(20.8))[0] == 21
    assert trim.search(law, law(20.2))[0] == 20


def test_prediction_off_walks_to_the_best():
    # a linear code law bends away from the geometric one, so the first guess is wrong
    linear = lambda c: 1.5e-6 * (14 + 13) / (14 + c)
    assert trim.search(linear, 1.5e-6)[0] == 13


def test_truncated_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        trim.search(lambda c: measured(c, stop=2.0e-6), 1.5e-6)


def test_code_that_does_not_move_tau_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda c: 1.5e-6, 1.2e-6)


def test_edge_of_range_is_clamped():
    assert trim.search(law, 0.1e-6)[0] == 31
    assert trim.search(law, 10e-6)[0] == 0


def test_worst_deviation_known_answer():
    # 1.53 us against 1.5 us is 2 %, the other two lie nearer
    times = [1.5e-6, 1.49e-6, 1.53e-6, 1.48e-6]
    assert trim.worst_deviation(times, 1.5e-6) == pytest.approx(2.0, rel=1e-9)


def test_worst_deviation_in_both_orders():
    times = [1.47e-6, 1.5e-6, 1.52e-6]
    assert trim.worst_deviation(times, 1.5e-6) == pytest.approx(2.0, rel=1e-9)
    assert trim.worst_deviation(times[::-1], 1.5e-6) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("times, reference", [
    ([], 1.5e-6),
    ([1.5e-6, math.nan], 1.5e-6),
    ([1.5e-6, -1.5e-6], 1.5e-6),
    ([1.5e-6, None], 1.5e-6),
    ([1.5e-6], 0.0),
])
def test_worst_deviation_garbled_fails(times, reference):
    with pytest.raises(trim.TrimError):
        trim.worst_deviation(times, reference)
