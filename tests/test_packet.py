import numpy as np
import pytest

from rotiq import event, packet
from rotiq.waveform import MeasurementError

DVDD = 1.2


def run(peak, during_reset=2.6, reset_opens=200e-9):
    # out_fast sits at during_reset until 50 ns before the reset opens and at 2.1 V when it opens,
    # falls to 1.7 V at 1 us, then steps up in 20 ns to peak at one removal and falls again
    time = np.linspace(0, 2e-6, 20001)
    falling = 2.1 - 0.4 * (time - reset_opens) / (1e-6 - reset_opens)
    rising = 1.7 + (peak - 1.7) * (time - 1e-6) / 20e-9
    after = peak - 0.1 * (time - 1.02e-6) / 1e-6
    out_fast = np.select([time < reset_opens - 50e-9, time < reset_opens, time < 1e-6, time < 1.02e-6],
                         [during_reset, 2.1, falling, rising], after)
    table = {
        "time": time,
        "v(xchannel.pre)": np.full_like(time, DVDD),
        "v(xchannel.dump)": np.zeros_like(time),
        "v(xchannel.rst)": np.where(time < reset_opens, DVDD, 0.0),
        event.OUT_FAST: out_fast,
    }
    return event.Run("held", 100e-9, table, DVDD)


def test_peak_of_one_run_after_the_reset():
    # 2.6 V while the reset is closed does not count; the removal tops out at 2.3 V
    assert packet.out_fast_peak([run(2.3)]) == pytest.approx(2.3, abs=1e-3)


def test_peak_is_the_reset_level_when_no_removal_reaches_it():
    assert packet.out_fast_peak([run(1.9)]) == pytest.approx(2.1, abs=1e-3)


@pytest.mark.parametrize("peaks", [(2.2, 2.35), (2.35, 2.2)])
def test_highest_run_wins_in_either_order(peaks):
    assert packet.out_fast_peak([run(value) for value in peaks]) == pytest.approx(2.35, abs=1e-3)


def test_no_runs_fail():
    with pytest.raises(event.EventError):
        packet.out_fast_peak([])


def test_reset_that_never_opens_fails():
    with pytest.raises(event.EventError):
        packet.out_fast_peak([run(2.3), run(2.3, reset_opens=3e-6)])


def test_garbled_out_fast_fails():
    broken = run(2.3)
    broken.table[event.OUT_FAST][5000] = np.nan
    with pytest.raises(MeasurementError):
        packet.out_fast_peak([run(2.2), broken])
