import math

import numpy as np
import pytest

from rotiq import records
from rotiq.model import ModelError
from rotiq.waveform import MeasurementError

PC = 1e-12
FF = 1e-15

VALUES = {"out_reset": 2.0, "vth_op": 1.0, "tracking_th": 0.0, "v_ref": 2.07, "v_in_op": 2.07, "offset": 0.0,
          "gain": 7500.0, "c_f_eff": 500 * FF, "tau_read": 800e-9, "out_high": 3.2, "out_low": 0.0}


def figures(**changes):
    found = {"count": 39.0, "events": 39.0, "ovf": 0.0, "out_start": 2.067, "out_stop": 1.5, "out_fast_stop": 1.497}
    found.update(changes)
    return found


def events(count, period=340e-9, first=1e-6, packet=500 * FF):
    return [(first + index * period, packet, 1.3) for index in range(count)]


def test_bench_time_is_what_the_bench_reads():
    assert records.bench_time(2000.7004e-6) == pytest.approx(2000.7e-6, rel=1e-12)
    assert records.bench_time(1234.5671e-6) == pytest.approx(1234.57e-6, rel=1e-12)
    assert records.bench_time(700.4e-9) == pytest.approx(700e-9, rel=1e-12)


@pytest.mark.parametrize("seconds", [-1e-9, math.nan, math.inf])
def test_bench_time_rejects_bad_times(seconds):
    with pytest.raises(ModelError):
        records.bench_time(seconds)


def test_settle_wait_over_the_output_range():
    assert records.settle_wait(VALUES) == pytest.approx(800e-9 * math.log(3.2 / 1e-4))


def test_trip_level_without_tracking_is_the_threshold_and_offset():
    assert records.trip_level({**VALUES, "offset": -0.2e-3}) == pytest.approx(0.9998)


def test_trip_level_with_tracking_meets_the_comparator():
    values = {**VALUES, "tracking_th": 0.8, "v_in_op": 2.075, "offset": -0.1e-3}
    level = records.trip_level(values)
    # the node moves against the output by 1/gain of its swing, and vth follows the node
    v_in = values["v_ref"] - (level - values["out_reset"]) / values["gain"]
    vth = values["vth_op"] + values["tracking_th"] * (v_in - values["v_in_op"])
    assert level - vth == pytest.approx(values["offset"], abs=1e-12)


def test_placement_of_a_known_channel():
    # 1 V from reset to the trip level, less 5 mV of room, on 500 fF
    assert records.placement(VALUES, 5e-3) == pytest.approx(497.5 * FF, rel=1e-9)
    assert records.placement(VALUES, -5e-3) == pytest.approx(502.5 * FF, rel=1e-9)


def test_placement_without_room_fails():
    with pytest.raises(ModelError):
        records.placement({**VALUES, "vth_op": 1.999}, 5e-3)


def test_reading_packets_residual_and_error():
    # 39 packets and out 0.567 V lower on 500 fF: 19.7835 pC against 19.8 pC
    count, charge, error = records.reading(figures(), 500 * FF, 19.8 * PC)
    assert count == 39
    assert charge == pytest.approx(19.7835 * PC, rel=1e-9)
    assert error == pytest.approx(-0.016500 / 19.8 * 100, rel=1e-6)


def test_reading_of_a_residual_above_the_start():
    _, charge, error = records.reading(figures(count=2.0, events=2.0, out_stop=2.167), 500 * FF, 0.95 * PC)
    assert charge == pytest.approx(0.95 * PC, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("changes", [{"count": math.nan}, {"out_stop": math.inf}, {"count": 38.5, "events": 38.5},
                                     {"events": 38.0}, {"ovf": 1.0}, {"count": 4095.0, "events": 4095.0},
                                     {"count": "39"}])
def test_reading_rejects_garbled_figures(changes):
    with pytest.raises(MeasurementError):
        records.reading(figures(**changes), 500 * FF, 19.8 * PC)


def test_reading_needs_every_figure():
    found = figures()
    del found["events"]
    with pytest.raises(MeasurementError):
        records.reading(found, 500 * FF, 19.8 * PC)
    with pytest.raises(MeasurementError):
        records.reading(None, 500 * FF, 19.8 * PC)


@pytest.mark.parametrize("sensor", [0.0, -1 * PC, math.nan])
def test_reading_rejects_a_bad_sensor_charge(sensor):
    with pytest.raises(MeasurementError):
        records.reading(figures(), 500 * FF, sensor)


def bursts(pairs):
    return [{"charge": charge * PC, "error": error} for charge, error in pairs]


def test_burst_range_known_answer():
    found = bursts([(0.2, -0.01), (0.5, 0.0), (1.0, 0.06), (1.1, -0.49), (1.2, -1.1), (1.5, -2.4), (4.0, -13.8)])
    assert records.burst_range(found) == pytest.approx(1.1 * PC)
    assert records.burst_range(list(reversed(found))) == pytest.approx(1.1 * PC)


@pytest.mark.parametrize("found", [[], None, [{"charge": 1 * PC}], bursts([(1.0, 0.1), (1.0, 0.2)]),
                                   bursts([(1.0, math.nan)]), bursts([(0.5, 1.5), (1.0, -2.0)])])
def test_burst_range_rejects_bad_input(found):
    with pytest.raises(MeasurementError):
        records.burst_range(found)


def test_ovf_rise_is_the_start_of_the_event_past_full():
    found = events(6)
    assert records.ovf_rise(found, full=4) == pytest.approx(found[4][0] - records.LINE_AFTER_START)


def test_ovf_rise_needs_enough_rising_events():
    with pytest.raises(MeasurementError):
        records.ovf_rise(events(4), full=4)
    found = events(6)
    found[2] = (found[1][0], 500 * FF, 1.3)
    with pytest.raises(MeasurementError):
        records.ovf_rise(found, full=4)


def test_count_curve_keeps_the_first_the_full_and_the_last_event():
    times, counts = records.count_curve(events(10), full=6, every=4)
    assert list(counts) == [1, 4, 6, 6, 6]
    assert times == pytest.approx(np.array([events(10)[index][0] for index in (0, 3, 6, 7, 9)]))


def test_count_curve_without_events_fails():
    with pytest.raises(MeasurementError):
        records.count_curve([])


def test_mean_packet_of_known_and_missing_packets():
    assert records.mean_packet(events(3) + [(2e-6, 503 * FF, 1.3)]) == pytest.approx(500.75 * FF)
    with pytest.raises(MeasurementError):
        records.mean_packet([])
    with pytest.raises(MeasurementError):
        records.mean_packet([(1e-6, math.nan, 1.3)])
