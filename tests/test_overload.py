import math

import numpy as np
import pytest

from rotiq import event, overload
from rotiq.waveform import MeasurementError

PC = 1e-12
DVDD = 1.2


def synthetic_run(count=4, out_start=1.5, out_end=1.4, event_at=1.0e-6, stop=3e-6):
    """A run with one event at event_at, out moving from out_start to out_end, and count on its bits at the end."""
    time = np.arange(0, stop, 1e-9)
    high = lambda condition: np.where(condition, DVDD, 0.0)
    table = {
        "time": time,
        "v(out)": np.where(time < event_at, out_start, out_end),
        event.OUT_FAST: np.full(time.size, 1.2),
        "v(xchannel.pre)": high((time < event_at) | (time > event_at + 240e-9)),
        "v(xchannel.dump)": high((time > event_at + 40e-9) & (time < event_at + 200e-9)),
    }
    for bit, name in enumerate(event.COUNT):
        table[name] = high((time > event_at) & bool((count >> bit) & 1))
    return event.Run("synthetic", 0.0, table, DVDD)


def test_largest_within_known_answer():
    errors = {0.2 * PC: 0.1, 0.5 * PC: 0.3, 1 * PC: 0.8, 1.5 * PC: 2.5, 2 * PC: 4.3}
    assert overload.largest_within(errors) == pytest.approx(1 * PC)


def test_largest_within_counts_low_readings():
    errors = {0.5 * PC: -0.4, 1 * PC: -0.9, 2 * PC: -1.1}
    assert overload.largest_within(errors) == pytest.approx(1 * PC)


def test_largest_within_ignores_order():
    ascending = {0.2 * PC: 1.7, 0.5 * PC: 0.5, 1 * PC: 0.1, 1.5 * PC: -2.0, 2 * PC: -4.3}
    descending = dict(reversed(list(ascending.items())))
    # the 0.2 pC burst misses the limit on its packet's trim error alone and does not end the range
    assert overload.largest_within(ascending) == pytest.approx(1 * PC)
    assert overload.largest_within(descending) == pytest.approx(1 * PC)


@pytest.mark.parametrize("errors", [{}, None, {1 * PC: math.nan}, {1 * PC: "high"}, {-1 * PC: 0.1},
                                    {0.2 * PC: 1.5, 1 * PC: -2.0}])
def test_largest_within_rejects_bad_input(errors):
    with pytest.raises(MeasurementError):
        overload.largest_within(errors)


def test_narrowest_picks_the_smaller_range_in_either_order():
    assert overload.narrowest({"tt": 1.5 * PC, "ss_cold": 1 * PC}) == ("ss_cold", 1 * PC)
    assert overload.narrowest({"ss_cold": 1 * PC, "tt": 1.5 * PC}) == ("ss_cold", 1 * PC)


@pytest.mark.parametrize("ranges", [{}, {"tt": math.nan}, {"tt": 0.0}, {"tt": "1"}])
def test_narrowest_rejects_bad_input(ranges):
    with pytest.raises(MeasurementError):
        overload.narrowest(ranges)


def test_error_pct_sign_and_size():
    assert overload.error_pct(2.085 * PC, 2 * PC) == pytest.approx(4.25)
    assert overload.error_pct(1.9 * PC, 2 * PC) == pytest.approx(-5.0)


@pytest.mark.parametrize("charge, sensor", [(1 * PC, 0.0), (1 * PC, -1 * PC), (math.nan, 1 * PC)])
def test_error_pct_rejects_bad_input(charge, sensor):
    with pytest.raises(MeasurementError):
        overload.error_pct(charge, sensor)


def test_collected_packets_and_residual():
    # four packets and out 0.1 V lower: 2 pC + 50 fC
    count, charge = overload.collected(synthetic_run(), 1.5, 2.9e-6, 500e-15)
    assert count == 4
    assert charge == pytest.approx(2.05 * PC, rel=1e-9)
    count, charge = overload.collected(synthetic_run(out_end=1.6), 1.5, 2.9e-6, 500e-15)
    assert charge == pytest.approx(1.95 * PC, rel=1e-9)


def test_collected_fails_outside_the_run():
    with pytest.raises(MeasurementError):
        overload.collected(synthetic_run(), 1.5, 4e-6, 500e-15)


def test_collected_fails_on_a_garbled_output():
    run = synthetic_run()
    run.table["v(out)"][-10] = math.nan
    with pytest.raises(MeasurementError):
        overload.collected(run, 1.5, 2.9e-6, 500e-15)


def test_placement_of_a_known_calibration():
    # 0.1 V of reset drop at 1 uA puts the zero-current level at 2.1 V, 1.0 V above the threshold
    calibration = event.Calibration(500e-15, 250e-9, 2.0, 1.1, 1e5)
    assert overload.placement(calibration) == pytest.approx(495e-15, rel=1e-9)


def test_placement_without_room_fails():
    with pytest.raises(event.EventError):
        overload.placement(event.Calibration(500e-15, 250e-9, 1.0, 1.2, 1e5))


def test_idle_at_needs_an_idle_sequencer():
    run = synthetic_run(event_at=1.0e-6)
    overload.idle_at(run, 2.9e-6, 300e-9)
    with pytest.raises(event.EventError):
        overload.idle_at(run, 1.9e-6, 300e-9)


def test_idle_at_needs_a_settled_output():
    run = synthetic_run(event_at=1.0e-6)
    run.table["v(out)"] = 1.4 + 0.1 * np.exp(-np.clip(run.time - 1.0e-6, 0, None) / 450e-9)
    with pytest.raises(event.EventError):
        overload.idle_at(run, 2.9e-6, 300e-9)


def exponential(tau=450e-9, start=1.0, final=1.2, stop=6e-6):
    time = np.arange(0, stop, 1e-9)
    return time, final + (start - final) * np.exp(-time / tau)


@pytest.mark.parametrize("start, final", [(1.0, 1.2), (1.2, 1.0)])
def test_time_constant_of_rising_and_falling_tails(start, final):
    time, value = exponential(start=start, final=final)
    assert overload.time_constant(time, value, 0.5e-6) == pytest.approx(450e-9, rel=1e-4)


def test_time_constant_rejects_a_ramp_and_a_flat_line():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(MeasurementError):
        overload.time_constant(time, 1 + time / 1e-6, 0.5e-6)
    with pytest.raises(MeasurementError):
        overload.time_constant(time, np.ones(time.size), 0.5e-6)


def test_unsettled_of_a_known_tail():
    # 0.2 V from 1.0 V at 450 ns: what is left at 2 us
    time, value = exponential()
    assert overload.unsettled(time, value, 2e-6, 300e-9) == pytest.approx(0.2 * np.exp(-2e-6 / 450e-9), rel=1e-3)


def test_unsettled_of_a_flat_output_and_a_ringing_one():
    time = np.arange(0, 3e-6, 1e-9)
    assert overload.unsettled(time, np.full(time.size, 1.3), 2.5e-6, 300e-9) == 0
    ringing = 1.3 + 0.05 * np.cos(2 * np.pi * time / 600e-9)
    with pytest.raises(MeasurementError):
        overload.unsettled(time, ringing, 2.4e-6, 300e-9)


def test_deck_takes_a_header_only_with_its_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    with pytest.raises(event.EventError):
        event.deck(tmp_path, {}, header=header)
