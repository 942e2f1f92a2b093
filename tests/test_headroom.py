import numpy as np
import pytest

from rotiq import headroom
from rotiq.headroom import HeadroomError

LEVEL = np.linspace(0.2, 2.8, 131)
# 80 dB at 1.5 V, down to 69 dB at 1.5 -+ sqrt(11/40) V
GAIN = 80 - 40 * (LEVEL - 1.5) ** 2
GAIN_LOW, GAIN_HIGH = 1.5 - np.sqrt(11 / 40), 1.5 + np.sqrt(11 / 40)


def test_range_of_gain_alone():
    low, high = headroom.good_range(LEVEL, GAIN, np.zeros_like(LEVEL))
    assert low == pytest.approx(GAIN_LOW, abs=1e-3)
    assert high == pytest.approx(GAIN_HIGH, abs=1e-3)


def test_negative_error_binds_at_the_top():
    # out reads low above 1 V and leaves 3.5 mV at 1.7 V, inside the gain range
    low, high = headroom.good_range(LEVEL, GAIN, 5e-3 * (1.0 - LEVEL))
    assert low == pytest.approx(GAIN_LOW, abs=1e-3)
    assert high == pytest.approx(1.7, abs=1e-3)


def test_negative_error_binds_at_the_bottom():
    low, high = headroom.good_range(LEVEL, GAIN, 5e-3 * (LEVEL - 2.0))
    assert low == pytest.approx(1.3, abs=1e-3)
    assert high == pytest.approx(GAIN_HIGH, abs=1e-3)


def test_limits_are_used_as_given():
    low, high = headroom.good_range(LEVEL, GAIN, np.zeros_like(LEVEL), min_gain_db=76)
    assert (low, high) == pytest.approx((1.5 - np.sqrt(0.1), 1.5 + np.sqrt(0.1)), abs=1e-3)
    low, high = headroom.good_range(LEVEL, GAIN, 5e-3 * (1.0 - LEVEL), max_error=np.inf)
    assert high == pytest.approx(GAIN_HIGH, abs=1e-3)


@pytest.mark.parametrize("dip", [0.8, 2.2])
def test_longest_span_wins_on_either_side(dip):
    # one point at 60 dB splits the range from 0.451 to 2.549 V; the longer part is kept
    full_low, full_high = 1.5 - np.sqrt(1.1), 1.5 + np.sqrt(1.1)
    gain = np.where(np.abs(LEVEL - dip) < 0.01, 60.0, 80 - 10 * (LEVEL - 1.5) ** 2)
    low, high = headroom.good_range(LEVEL, gain, np.zeros_like(LEVEL))
    if dip < 1.5:
        assert dip < low < dip + 0.02
        assert high == pytest.approx(full_high, abs=1e-3)
    else:
        assert low == pytest.approx(full_low, abs=1e-3)
        assert dip - 0.02 < high < dip


def test_span_at_the_end_of_the_sweep_ends_there():
    low, high = headroom.good_range(LEVEL, np.full_like(LEVEL, 75.0), np.zeros_like(LEVEL))
    assert (low, high) == (LEVEL[0], LEVEL[-1])


@pytest.mark.parametrize("level, gain, error", [
    (LEVEL, GAIN[:-1], np.zeros_like(LEVEL)),
    (LEVEL, np.where(LEVEL > 1.4, np.nan, GAIN), np.zeros_like(LEVEL)),
    (LEVEL[::-1], GAIN, np.zeros_like(LEVEL)),
    (LEVEL[:1], GAIN[:1], np.zeros(1)),
    (LEVEL, GAIN - 20, np.zeros_like(LEVEL)),
    (LEVEL, GAIN, np.full_like(LEVEL, -4e-3)),
])
def test_garbled_sweeps_fail(level, gain, error):
    with pytest.raises(HeadroomError):
        headroom.good_range(level, gain, error)


def sweep_table(moves_at=2.6):
    # in holds within 1 mV up to moves_at, then drops 30 mV a point
    level = np.linspace(0.2, 2.8, 131)
    in_level = 2.1 + 1e-3 * np.sin(level) - 0.03 * np.clip((level - moves_at) / 0.02, 0, None)
    return {"out_fast": level, "gain_db": 80 - 40 * (level - 1.5) ** 2, "error_v": np.zeros_like(level),
            "in_v": in_level, "shift_v": in_level - level}


def middle_of(table):
    return float(np.interp(1.5, table["out_fast"], table["in_v"]))


def test_holding_part_stops_where_in_moves():
    table = sweep_table()
    kept = headroom.holding_part(table, middle_of(table))
    assert kept["out_fast"][-1] == pytest.approx(2.6, abs=1e-9)
    assert kept["in_v"].size == kept["gain_db"].size == kept["out_fast"].size == 121


def test_holding_part_needs_the_top():
    table = sweep_table(moves_at=5.0)
    with pytest.raises(HeadroomError):
        headroom.holding_part(table, middle_of(table))


def test_holding_part_needs_every_column():
    table = sweep_table()
    del table["error_v"]
    with pytest.raises(HeadroomError):
        headroom.holding_part(table, middle_of(table))


def test_point_off_its_dc_value_fails_below_the_top():
    # a transient operating point at 0.58 V that put out_fast near the rail and in far off
    table = sweep_table()
    table["out_fast"][19], table["in_v"][19] = 2.93, 1.21
    assert headroom.off_dc_points(table) == [19]
    with pytest.raises(HeadroomError):
        headroom.holding_part(table, middle_of(sweep_table()))


def test_point_off_its_dc_value_past_the_top_is_dropped():
    table = sweep_table()
    table["in_v"][125] += 0.05
    kept = headroom.holding_part(table, middle_of(table))
    assert kept["out_fast"][-1] == pytest.approx(2.6, abs=1e-9)


def test_off_dc_points_reads_the_offset_with_its_sign():
    table = sweep_table()
    table["shift_v"] = -table["shift_v"]
    assert len(headroom.off_dc_points(table)) == table["out_fast"].size
