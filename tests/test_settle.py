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
