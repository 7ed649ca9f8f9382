"""Waveform measurements of the channel's benches."""
import math

import numpy as np

ELECTRON = 1.602176634e-19
MIP_ELECTRONS = 22000
MIP_CHARGE = MIP_ELECTRONS * ELECTRON


class MeasurementError(ValueError):
    pass


def _waveform(time, value, minimum=8):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value differ in shape")
    if time.size < minimum:
        raise MeasurementError(f"{time.size} points, {minimum} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def _interpolate(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"{at:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, value))


def baseline(time, value, start, stop):
    """Mean of the waveform between start and stop, which must hold samples."""
    time, value = _waveform(time, value)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("baseline window holds fewer than two samples")
    return float(np.mean(value[window]))


def peak(time, value, start, polarity=1, base=None):
    """Peak time after start and peak height above the base, positive for the given polarity.

    The peak must lie inside the record with falling samples after it, so a record cut
    before the signal has turned fails instead of reporting its last sample.
    """
    time, value = _waveform(time, value)
    if polarity not in (1, -1):
        raise MeasurementError("polarity is +1 or -1")
    if base is None:
        base = _interpolate(time, value, start)
    after = np.nonzero(time >= start)[0]
    if after.size < 5:
        raise MeasurementError("record ends at the start of the pulse")
    signal = polarity * (value[after] - base)
    index = int(np.argmax(signal))
    # a turned signal: the record runs on past the peak by a margin of its own length
    tail = signal[index:]
    if index == signal.size - 1 or tail.size < 3 or tail[-1] > signal[index] * 0.98:
        raise MeasurementError("the waveform ends before its peak has passed")
    if signal[index] <= 0:
        raise MeasurementError("no pulse of this polarity")
    position = after[index]
    t_peak, height = float(time[position]), float(signal[index])
    if 0 < index:
        # parabola through the three samples around the maximum
        t = time[position - 1:position + 2]
        y = polarity * (value[position - 1:position + 2] - base)
        if t.size == 3:
            a, b, c = np.polyfit(t - t[1], y, 2)
            if a < 0:
                offset = -b / (2 * a)
                if t[0] - t[1] <= offset <= t[2] - t[1]:
                    t_peak = float(t[1] + offset)
                    height = float(c - b * b / (4 * a))
    return t_peak - start, height


def line_fit(charges, outputs, full_scale_charge):
    """Gain, offset and worst deviation from the fitted line in % of full scale.

    Full scale is full_scale_charge times the fitted gain.
    """
    charges = np.asarray(charges, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if charges.shape != outputs.shape or charges.size < 3:
        raise MeasurementError("a line fit needs three or more points of equal count")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("non-finite point")
    if np.unique(charges).size < 2:
        raise MeasurementError("all charges are equal")
    gain, offset = np.polyfit(charges, outputs, 1)
    residual = outputs - (gain * charges + offset)
    full_scale = abs(full_scale_charge * gain)
    if full_scale == 0:
        raise MeasurementError("zero gain")
    return float(gain), float(offset), float(np.max(np.abs(residual)) / full_scale * 100)


def overshoot(time, value, start, settle_start, settle_stop, trend=False):
    """Overshoot in % of a step that begins at start and has settled by the window.

    The step may rise or fall; the overshoot counts beyond the settled value in the
    step's own direction. With trend, the settled value is the straight line fitted
    over the window and taken back to each time, for a step that decays slowly
    afterwards (a CSA output under its reset). A line under an exponential decay sits
    slightly inside it before the window, so the figure errs high, not low.
    """
    time, value = _waveform(time, value)
    initial = _interpolate(time, value, start)
    inside = (time >= settle_start) & (time <= settle_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("settling window holds fewer than two points")
    if trend:
        slope, offset = np.polyfit(time[inside], value[inside], 1)
    else:
        slope, offset = 0.0, baseline(time, value, settle_start, settle_stop)
    window = (time >= start) & (time <= settle_stop)
    settled = offset + slope * time[window]
    step = (offset + slope * start) - initial
    if step == 0:
        raise MeasurementError("no step")
    beyond = np.max((value[window] - settled) * math.copysign(1, step))
    return float(max(beyond, 0.0) / abs(step) * 100)


def charge(time, current, start, stop):
    """Charge in coulombs of a current integrated from start to stop (trapezoids)."""
    time, current = _waveform(time, current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("integration window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([_interpolate(time, current, start)], current[inside],
                        [_interpolate(time, current, stop)]))
    return float(np.trapezoid(i, t))


def settling_error(time, value, read_time, final_time):
    """Distance of the value at read_time from the value at final_time."""
    time, value = _waveform(time, value)
    return abs(_interpolate(time, value, read_time) - _interpolate(time, value, final_time))


def startup_time(time, value, ramp_end, drift_limit, window):
    """Time from ramp_end until the drift stays below drift_limit (V/s) to the record's end.

    The drift is taken as the slope of a straight line through each window of samples.
    A record whose last window still drifts fails.
    """
    time, value = _waveform(time, value)
    if time[-1] - ramp_end < 2 * window:
        raise MeasurementError("record too short after the ramp")
    starts = np.arange(ramp_end, time[-1] - window, window / 2)
    drifts = []
    for begin in starts:
        mask = (time >= begin) & (time <= begin + window)
        if np.count_nonzero(mask) < 3:
            raise MeasurementError("too few samples in a drift window")
        drifts.append(abs(np.polyfit(time[mask], value[mask], 1)[0]))
    drifts = np.asarray(drifts)
    if drifts[-1] >= drift_limit:
        raise MeasurementError("still drifting at the end of the record")
    moving = np.nonzero(drifts >= drift_limit)[0]
    if moving.size == 0:
        return 0.0
    return float(starts[moving[-1]] + window - ramp_end)


def rms_noise(frequency, density):
    """Root of the integral of a noise density (per root hertz) over frequency."""
    frequency, density = _waveform(frequency, density, minimum=4)
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


def enc(frequency, density, peak_per_electron):
    """Equivalent noise charge in electrons from an output noise density and the gain."""
    if not peak_per_electron > 0:
        raise MeasurementError("peak per electron must be positive")
    return rms_noise(frequency, density) / peak_per_electron


def read_columns(path, count=2):
    """Columns of a text waveform (ngspice wrdata or comma separated), which must all parse."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.replace(",", " ").split()
            if fields[0].lower() in ("time", "frequency", "t"):
                continue
            if len(fields) < count:
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, {count} needed")
            try:
                rows.append([float(x) for x in fields[:count]])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return [np.asarray(column) for column in zip(*rows)]


def sample(time, value, at):
    """Value of the waveform at a time inside the record."""
    time, value = _waveform(time, value)
    return _interpolate(time, value, at)
