import pytest

from rotiq import power_up
from rotiq.power_up import PowerUpError

OPERATING = {"in_v": 1.970, "vref_v": 1.970, "vth_v": 1.001, "vpre_v": 0.274, "out_fast_v": 1.970, "supply_ua": 328.8}


def figures(operating, ramped):
    return {**{f"op_{name}": value for name, value in operating.items()},
            **{f"ramp_{name}": value for name, value in ramped.items()}}


def test_states_split_the_two_runs():
    ramped = {**OPERATING, "vref_v": 1.980}
    operating, found = power_up.states(figures(OPERATING, ramped))
    assert operating == OPERATING and found["vref_v"] == 1.980


def test_missing_figure_fails():
    found = figures(OPERATING, OPERATING)
    del found["ramp_vpre_v"]
    with pytest.raises(PowerUpError, match="ramp_vpre_v"):
        power_up.states(found)


def test_largest_difference_keeps_its_sign():
    ramped = {**OPERATING, "vref_v": 1.980, "vpre_v": 0.254}
    node, moved, supply = power_up.difference(OPERATING, ramped)
    assert node == "vpre_v" and moved == pytest.approx(-0.020) and supply == 0
    node, moved, _ = power_up.difference(ramped, OPERATING)
    assert node == "vpre_v" and moved == pytest.approx(0.020)


def test_latched_integrator_is_a_second_state():
    ramped = {**OPERATING, "out_fast_v": 0.05}
    node, moved, supply = power_up.difference(OPERATING, ramped)
    assert node == "out_fast_v" and not power_up.same(moved, supply)
    assert power_up.same(0.0095, 0.001)


def test_bias_at_zero_current_is_a_second_state():
    ramped = {**OPERATING, "supply_ua": 3.0}
    _, moved, supply = power_up.difference(OPERATING, ramped)
    assert supply == pytest.approx(1 - 3.0 / 328.8) and not power_up.same(moved, supply)


def test_dead_operating_point_fails():
    with pytest.raises(PowerUpError):
        power_up.difference({**OPERATING, "supply_ua": 0.0}, OPERATING)


def test_ramped_state_alone_needs_every_figure():
    found = {f"ramp_{name}": value for name, value in OPERATING.items()}
    assert power_up.ramped_state(found) == OPERATING
    del found["ramp_in_v"]
    with pytest.raises(PowerUpError, match="ramp_in_v"):
        power_up.ramped_state(found)
