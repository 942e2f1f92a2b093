"""Measurements on transient waveforms: crossings, ramps, packets and settling."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be one-dimensional and of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    return time, value


def crossings(time, value, level, edge):
    """Times where value crosses level in the given direction ("rise" or "fall"), linearly interpolated."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, when):
    time, value = _checked(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def ramp_capacitance(time, value, current, start, stop):
    """Feedback capacitance I / |dV/dt| from a least-squares line through the ramp between start and stop."""
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"fewer than five points on the ramp from {start:g} to {stop:g} s")
    slope = np.polyfit(time[inside], value[inside], 1)[0]
    if slope == 0 or current == 0:
        raise MeasurementError("the ramp is flat or the current is zero")
    if np.sign(slope) == np.sign(current):
        raise MeasurementError("the output rises with sensor current flowing in; the ramp must fall")
    return abs(current / slope)


def packet(time, value, current, capacitance, start, stop):
    """Charge removed between start and stop: the output step over the feedback capacitance plus the sensor charge.

    Sensor current flows into the input node and makes the output fall, so a removal shows as a rising step.
    """
    if capacitance <= 0:
        raise MeasurementError("feedback capacitance must be positive")
    if stop <= start:
        raise MeasurementError("the packet window must end after it starts")
    step = value_at(time, value, stop) - value_at(time, value, start)
    return capacitance * step + current * (stop - start)


def settling_time(time, value, start, fraction, final_time=None):
    """Time from start until value stays within fraction of its step around the value at final_time."""
    time, value = _checked(time, value)
    final_time = time[-1] if final_time is None else final_time
    initial = value_at(time, value, start)
    final = value_at(time, value, final_time)
    band = abs(final - initial) * fraction
    if band == 0:
        raise MeasurementError("the waveform does not step, so settling has no meaning")
    inside = (time >= start) & (time <= final_time)
    window_time, window_value = time[inside], value[inside]
    outside = np.nonzero(np.abs(window_value - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_time.size:
        raise MeasurementError("the waveform is still outside its band at the final time")
    before, after = window_value[last], window_value[last + 1]
    edge = final + band * np.sign(before - final)
    crossing = window_time[last] + (edge - before) / (after - before) * (window_time[last + 1] - window_time[last])
    return float(crossing - start)


def flatness_pct(values):
    """Peak to peak of the values as a percentage of their mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("flatness needs two finite values or more")
    mean = values.mean()
    if mean == 0:
        raise MeasurementError("flatness of values with a zero mean")
    return float((values.max() - values.min()) / abs(mean) * 100)
