import pytest

from rotiq import drift


def test_drift_is_half_the_spread_over_the_room_packet():
    assert drift.drift_pct({-20: 504e-15, 27: 500e-15, 85: 498e-15}) == pytest.approx(0.6)


def test_drift_does_not_depend_on_the_order_of_the_temperatures():
    packets = {85: 498e-15, 27: 500e-15, -20: 504e-15}
    assert drift.drift_pct(packets) == pytest.approx(0.6)


@pytest.mark.parametrize("packets", [{-20: 504e-15, 85: 498e-15}, {27: 500e-15}, {27: 500e-15, 85: float("nan")}])
def test_drift_refuses_garbled_input(packets):
    with pytest.raises(ValueError):
        drift.drift_pct(packets)
