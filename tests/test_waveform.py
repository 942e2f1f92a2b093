import numpy as np
import pytest

from rotiq import waveform
from rotiq.waveform import MeasurementError

CF = 500e-15


def sawtooth(capacitance=CF, current=1e-6, packet=500e-15, removal_at=1e-6, stop=2e-6):
    """Integrator output: falls at I/C, steps up by packet/C at removal_at."""
    time = np.linspace(0, stop, 4001)
    value = 2.1 - current * time / capacitance + (time >= removal_at) * packet / capacitance
    return time, value


def test_crossings_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time / 4)
    assert waveform.crossings(time, value, 0.5, "rise") == pytest.approx([1 / 3], abs=1e-3)
    assert waveform.crossings(time, value, 0.5, "fall") == pytest.approx([5 / 3], abs=1e-3)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasurementError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")


def test_ramp_capacitance_of_known_ramp():
    time, value = sawtooth()
    assert waveform.ramp_capacitance(time, value, 1e-6, 0.1e-6, 0.9e-6) == pytest.approx(CF, rel=1e-9)


def test_ramp_capacitance_rejects_rising_ramp():
    time, value = sawtooth()
    with pytest.raises(MeasurementError):
        waveform.ramp_capacitance(time, 4 - value, 1e-6, 0.1e-6, 0.9e-6)


def test_packet_of_known_step():
    time, value = sawtooth(packet=480e-15)
    assert waveform.packet(time, value, 1e-6, CF, 0.8e-6, 1.3e-6) == pytest.approx(480e-15, rel=1e-6)


def test_packet_sign_of_sensor_charge():
    # leaving out the sensor charge, or adding it the wrong way, is off by I * window = 500 fC here
    time, value = sawtooth()
    assert waveform.packet(time, value, 1e-6, CF, 0.8e-6, 1.3e-6) == pytest.approx(500e-15, rel=1e-6)
    assert waveform.packet(time, value, 0.0, CF, 0.8e-6, 1.3e-6) == pytest.approx(0.0, abs=1e-18)


def test_packet_calibration_removes_a_feedback_error():
    # the real feedback capacitor is 10 % above nominal: the nominal value misreads the packet by 10 %,
    # the capacitance from the ramp in the same bench reads it right
    real = 1.1 * CF
    time, value = sawtooth(capacitance=real)
    nominal = waveform.packet(time, value, 1e-6, CF, 0.9e-6, 1.2e-6)
    measured = waveform.ramp_capacitance(time, value, 1e-6, 0.1e-6, 0.9e-6)
    calibrated = waveform.packet(time, value, 1e-6, measured, 0.9e-6, 1.2e-6)
    assert nominal == pytest.approx(500e-15 * CF / real + 300e-15 * (1 - CF / real), rel=1e-6)
    assert abs(nominal - 500e-15) > 15e-15
    assert calibrated == pytest.approx(500e-15, rel=1e-6)


def test_packet_rejects_reversed_window():
    time, value = sawtooth()
    with pytest.raises(MeasurementError):
        waveform.packet(time, value, 1e-6, CF, 1.3e-6, 0.8e-6)


def test_settling_time_of_exponential():
    time = np.linspace(0, 1e-6, 100001)
    tau = 20e-9
    value = 1 - np.exp(-np.clip(time - 100e-9, 0, None) / tau)
    expected = tau * np.log(1000)
    assert waveform.settling_time(time, value, 100e-9, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_time_sees_a_late_tail():
    time = np.linspace(0, 1e-6, 10001)
    value = np.where(time > 100e-9, 1.0, 0.0) + np.where((time > 500e-9) & (time < 520e-9), 0.01, 0.0)
    assert waveform.settling_time(time, value, 100e-9, 1e-3) == pytest.approx(420e-9, abs=1e-9)


def test_settling_time_of_falling_step():
    time = np.linspace(0, 1e-6, 100001)
    value = np.exp(-np.clip(time - 100e-9, 0, None) / 30e-9)
    assert waveform.settling_time(time, value, 100e-9, 1e-3) == pytest.approx(30e-9 * np.log(1000), rel=1e-3)


@pytest.mark.parametrize("values, expected", [([500, 505, 495], 2.0), ([495, 505, 500], 2.0), ([400, 500], 100 / 450 * 100)])
def test_flatness_in_any_order(values, expected):
    assert waveform.flatness_pct(values) == pytest.approx(expected)


@pytest.mark.parametrize("time, value", [([], []), ([0, 1], [0]), ([0, 1, 2], [0, np.nan, 1]), ([0, 2, 1], [0, 1, 2])])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasurementError):
        waveform.value_at(time, value, 0.5)


def test_value_outside_waveform_fails():
    with pytest.raises(MeasurementError):
        waveform.value_at([0, 1], [0, 1], 2)


def test_flatness_needs_two_values():
    with pytest.raises(MeasurementError):
        waveform.flatness_pct([500])
