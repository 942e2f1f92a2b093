import numpy as np
import pytest

from rotiq import model

REMOVAL = {"c_zero": 220e-15, "c_bit0": 4e-15, "c_bit1": 8.1e-15, "c_bit2": 16.3e-15, "c_bit3": 32e-15,
           "c_bit4": 64.5e-15, "c_pair0": -0.1e-15, "c_pair1": -0.3e-15, "c_pair2": -1.6e-15, "c_pair3": -2.8e-15,
           "q_inject": 3e-15}
LEVELS = [1.82] * 12 + [1.95, 1.68]


def synthetic_packets(shifts):
    return model.removal_packets(REMOVAL, shifts)


def test_removal_fit_recovers_known_capacitances():
    shifts = np.array(LEVELS)
    found = model.fit_removal(synthetic_packets(shifts), shifts)
    for name, value in REMOVAL.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-20)


def test_removal_fit_does_not_depend_on_the_order_of_the_events():
    shifts = np.array(LEVELS)
    packets = synthetic_packets(shifts)
    order = np.arange(len(model.CODES))[::-1]
    found = model.fit_removal(packets[order], shifts[order], codes=[model.CODES[index] for index in order])
    assert found["c_bit4"] == pytest.approx(REMOVAL["c_bit4"], rel=1e-6)


def test_removal_fit_needs_two_levels_to_separate_the_injection():
    shifts = np.full(len(model.CODES), 1.82)
    with pytest.raises(model.ModelError, match="separate"):
        model.fit_removal(synthetic_packets(shifts), shifts)


@pytest.mark.parametrize("garble", ["nan", "short", "negative"])
def test_removal_fit_refuses_garbled_input(garble):
    shifts = np.array(LEVELS)
    packets = synthetic_packets(shifts)
    if garble == "nan":
        packets[3] = np.nan
    elif garble == "short":
        packets = packets[:-1]
    else:
        shifts[0] = -1.0
    with pytest.raises(model.ModelError):
        model.fit_removal(packets, shifts)


def linear_packets(code):
    return 430e-15 + code * 7.3e-15


def test_trim_search_finds_the_nearest_code():
    code, packet = model.trim_search(linear_packets, 14)
    assert code == 10
    assert packet == pytest.approx(503e-15)


@pytest.mark.parametrize("start", [0, 3, 20, 31])
def test_trim_search_reaches_the_same_code_from_either_side(start):
    assert model.trim_search(linear_packets, start)[0] == 10


def test_trim_search_stops_at_the_end_of_the_range():
    code, _ = model.trim_search(lambda code: 300e-15 + code * 5e-15, 16)
    assert code == 31


def test_trim_search_refuses_a_code_outside_the_range():
    with pytest.raises(model.ModelError):
        model.trim_search(linear_packets, 32)


def test_predicted_code_from_the_fitted_array():
    values = {**REMOVAL, "v_in_op": 2.07, "vpre_op": 0.25}
    packets = [1.82 * model.capacitance(values, code) + values["q_inject"] for code in range(32)]
    assert model.predicted_code(values) == int(np.argmin(np.abs(np.array(packets) - 500e-15)))


def test_agreement_is_symmetric_in_sign_and_refuses_nan():
    assert model.agreement_pct(5.05e-12, 5.0e-12) == pytest.approx(1.0)
    assert model.agreement_pct(4.95e-12, 5.0e-12) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        model.agreement_pct(np.nan, 5e-12)


def test_comparator_fit_takes_the_offset_out_of_the_delay():
    found = model.fit_comparator({"delay_ns": 10.0, "hysteresis_mv": 2.0, "vtrip": -2e-3})
    assert found["delay_ns"] == pytest.approx(9.0)
    assert found["offset"] == pytest.approx(-2e-3)
    assert found["hysteresis"] == pytest.approx(2e-3)


def test_comparator_fit_needs_its_trip_level():
    with pytest.raises(model.ModelError):
        model.fit_comparator({"delay_ns": 10.0, "hysteresis_mv": 2.0})


def test_integrator_response_settles_to_the_packet_over_the_capacitance():
    time = np.arange(0, 400e-9, 0.5e-9)
    current = model.pulse(time, -50e-6, 11e-9, 20e-9)
    swing = model.integrator_response(time, current, 500e-15, 4e-9, 5e7, 5e7)
    assert swing[-1] == pytest.approx(1.0, rel=1e-3)
    assert np.max(np.diff(swing)) <= 5e7 * 0.5e-9 * (1 + 1e-9)


def test_parameter_file_is_read_and_a_garbled_line_fails(tmp_path):
    good = tmp_path / "good.args"
    good.write_text("# fitted at tt\n+c_f_eff=5e-13\n+gain=7500  # from the ramp\n")
    assert model.load(good) == {"c_f_eff": 5e-13, "gain": 7500.0}
    bad = tmp_path / "bad.args"
    bad.write_text("+c_f_eff=5e-13\ngain 7500\n")
    with pytest.raises(model.ModelError, match="bad.args:2"):
        model.load(bad)


def test_removal_fit_leaves_the_check_code_out():
    shifts = np.array(LEVELS)
    packets = synthetic_packets(shifts)
    packets[model.CODES.index(31)] += 9e-15
    found = model.fit_removal(packets, shifts)
    assert found["c_pair3"] == pytest.approx(REMOVAL["c_pair3"], rel=1e-6)
