import numpy as np
import pytest

from rotiq import settle
from rotiq.waveform import MeasurementError


def table(tau=25e-9, closes=2):
    time = np.arange(0, 1.8e-6, 0.1e-9)
    start = 0.62e-6
    plate = 0.45 + 1.65 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    dump = np.where((time > start) & (time < start + 1e-6), 1.2, 0.0)
    if closes == 2:
        dump = np.where((time > 0.2e-6) & (time < 0.3e-6), 1.2, dump)
    return {"time": time, settle.PLATE: plate, "v(dump)": dump}


def test_settling_of_known_time_constant():
    seconds, step = settle.settling(table(closes=1), 1.2)
    assert seconds == pytest.approx(25e-9 * np.log(1000), rel=2e-3)
    assert step == pytest.approx(1.65, rel=3e-3)


def test_slower_plate_settles_later():
    fast, _ = settle.settling(table(tau=10e-9, closes=1), 1.2)
    slow, _ = settle.settling(table(tau=40e-9, closes=1), 1.2)
    assert slow == pytest.approx(4 * fast, rel=1e-2)


def test_two_dump_pulses_fail():
    with pytest.raises(MeasurementError):
        settle.settling(table(closes=2), 1.2)


def test_missing_dump_fails():
    data = table(closes=1)
    data["v(dump)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        settle.settling(data, 1.2)


def removal_table(peak=2.05, before=2.2, threshold=1.0, start_level=1.02):
    # out_fast sits at the reset level (before), falls to start_level, and 2 ns after the dump
    # command rises to 2.0 V with an overshoot that tops out at peak 20 ns later
    data = table(closes=1)
    time = data["time"]
    after = np.clip(time - 0.62e-6 - 2e-9, 0, None)
    bump = (after / 20e-9) * np.exp(1 - after / 20e-9)
    step = start_level + (2.0 - start_level) * np.minimum(after / 5e-9, 1) + (peak - 2.0) * bump
    data[settle.OUT_FAST] = np.where(time < 0.4e-6, before, step)
    data[settle.THRESHOLD] = np.full_like(time, threshold)
    return data


@pytest.mark.parametrize("peak", [2.03, 2.08])
def test_out_fast_peak_after_the_dump(peak):
    # the reset level before the dump is higher still and must not count
    assert settle.out_fast_peak(removal_table(peak=peak), 1.2) == pytest.approx(peak, abs=2e-3)


def test_out_fast_peak_when_the_reset_level_is_lower():
    assert settle.out_fast_peak(removal_table(before=1.5), 1.2) == pytest.approx(2.05, abs=2e-3)


def test_start_over_threshold_sign():
    assert settle.start_over_threshold(removal_table(start_level=1.02), 1.2) == pytest.approx(0.02, abs=1e-6)
    assert settle.start_over_threshold(removal_table(start_level=0.99), 1.2) == pytest.approx(-0.01, abs=1e-6)


def test_out_fast_peak_needs_out_fast():
    data = removal_table()
    del data[settle.OUT_FAST]
    with pytest.raises(MeasurementError):
        settle.out_fast_peak(data, 1.2)


def test_garbled_out_fast_fails():
    data = removal_table()
    data[settle.OUT_FAST] = data[settle.OUT_FAST][:-5]
    with pytest.raises(MeasurementError):
        settle.out_fast_peak(data, 1.2)
    data = removal_table()
    data[settle.OUT_FAST][100] = np.nan
    with pytest.raises(MeasurementError):
        settle.out_fast_peak(data, 1.2)
