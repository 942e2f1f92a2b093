import math

import pytest

from rotiq import trim_reach

LINEAR = {0: 400e-15, 14: 470e-15, 31: 555e-15}


def test_needed_code_inside_the_reach():
    # 5 fC a code from 400 fC at code 0: 500 fC needs code 20
    assert trim_reach.needed_code(LINEAR) == pytest.approx(20.0)


def test_needed_code_extrapolates_past_both_ends():
    low = {code: value + 120e-15 for code, value in LINEAR.items()}
    high = {code: value - 80e-15 for code, value in LINEAR.items()}
    assert trim_reach.needed_code(low) == pytest.approx(-4.0)
    assert trim_reach.needed_code(high) == pytest.approx(36.0)


def test_needed_code_uses_the_segment_it_falls_in():
    bent = {0: 400e-15, 14: 490e-15, 31: 558e-15}
    # 10 fC above code 14 on a 4 fC step
    assert trim_reach.needed_code(bent) == pytest.approx(16.5)


def test_needed_code_rejects_a_falling_or_garbled_trim():
    with pytest.raises(trim_reach.ReachError):
        trim_reach.needed_code({0: 500e-15, 14: 480e-15, 31: 460e-15})
    with pytest.raises(trim_reach.ReachError):
        trim_reach.needed_code({0: math.nan, 31: 500e-15})
    with pytest.raises(trim_reach.ReachError):
        trim_reach.needed_code({14: 500e-15})


def test_margin_takes_the_nearer_end_in_either_order():
    assert trim_reach.margin(3.0) == 3.0
    assert trim_reach.margin(28.0) == 3.0
    assert trim_reach.margin(-1.5) == -1.5
    assert trim_reach.margin(33.0) == -2.0


def test_spread_is_half_peak_to_peak_over_the_mean():
    assert trim_reach.spread_pct([450.0, 550.0]) == pytest.approx(10.0)
    assert trim_reach.spread_pct([550.0, 500.0, 450.0]) == pytest.approx(10.0)
    with pytest.raises(trim_reach.ReachError):
        trim_reach.spread_pct([500.0])


def test_step_ratios_find_an_uneven_carry():
    packets = {code: 400e-15 + 5e-15 * code for code in (0, 7, 15, 16, 31)}
    packets[8] = packets[7] + 7.5e-15
    ratios = trim_reach.step_ratios(packets)
    assert ratios[7] == pytest.approx(1.5)
    assert ratios[15] == pytest.approx(1.0)
    with pytest.raises(trim_reach.ReachError):
        trim_reach.step_ratios({7: 1.0, 8: 2.0})


def test_body_drops_the_control_section_and_the_code():
    text = trim_reach.body()
    assert ".control" not in text and ".endc" not in text
    assert ".param code=" not in text and ".param vdd=" not in text
    assert "xremoval" in text
