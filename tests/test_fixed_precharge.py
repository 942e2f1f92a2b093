import numpy as np
import pytest

from rotiq import fixed_precharge, spice
from rotiq.fixed_precharge import FixedPrechargeError

FC = 1e-15
REPLICA = (spice.ROOT / "ip" / "replica.sp").read_text()


def test_fixed_replica_moves_only_the_input_follower():
    fixed = fixed_precharge.fixed_replica(REPLICA)
    changed = [(old, new) for old, new in zip(REPLICA.split("\n"), fixed.split("\n")) if old != new]
    assert len(fixed.split("\n")) == len(REPLICA.split("\n"))
    assert len(changed) == 3
    assert fixed.startswith(".subckt replica_under_test avdd avss in vpre vth ib_gm ib_flat vref\n")
    assert "\nxfollow_in avdd vref shift_a avss sg13_hv_nmos" in fixed
    assert "\nxfollow_th avdd in vth avss" in fixed
    assert fixed.rstrip().endswith(".ends replica_under_test")


@pytest.mark.parametrize("garbled", [
    REPLICA.replace("xfollow_in avdd in shift_a", "xfollow_in avdd vref shift_a"),
    REPLICA.replace("xfollow_in", "xfollow_input"),
    REPLICA + "\nxfollow_in avdd in shift_a avss sg13_hv_nmos w=1u l=1u\n",
    REPLICA.replace(".subckt replica avdd", ".subckt replica_core avdd"),
    REPLICA.replace(".ends replica", ".ends"),
])
def test_fixed_replica_rejects_a_changed_netlist(garbled):
    with pytest.raises(FixedPrechargeError):
        fixed_precharge.fixed_replica(garbled)


def test_wrapped_replica_keeps_the_netlist_and_leaves_vref_open():
    wrapped = fixed_precharge.wrapped_replica(REPLICA)
    assert wrapped.startswith(REPLICA.rstrip("\n"))
    assert "xreplica avdd avss in vpre vth ib_gm ib_flat replica\n.ends replica_under_test" in wrapped


def test_wrapped_replica_needs_the_replica():
    with pytest.raises(FixedPrechargeError):
        fixed_precharge.wrapped_replica(REPLICA.replace(".subckt replica ", ".subckt removal "))


def test_charge_interpolates_the_window_ends():
    time = np.linspace(0, 1e-6, 11)
    # 1 uA from 0.2 to 0.4 us, ramps of 0.1 us on both sides
    current = np.interp(time, [0, 0.1e-6, 0.2e-6, 0.4e-6, 0.5e-6, 1e-6], [0, 0, 1e-6, 1e-6, 0, 0])
    assert fixed_precharge.charge(time, current, 0.05e-6, 0.65e-6) == pytest.approx(300 * FC)
    assert fixed_precharge.charge(time, current, 0.25e-6, 0.35e-6) == pytest.approx(100 * FC)


@pytest.mark.parametrize("start, stop", [(0.5e-6, 0.5e-6), (0.6e-6, 0.5e-6), (-1e-9, 0.5e-6), (0.5e-6, 1.1e-6)])
def test_charge_window_must_lie_inside(start, stop):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(FixedPrechargeError):
        fixed_precharge.charge(time, np.ones(11), start, stop)


@pytest.mark.parametrize("time, current", [
    (np.linspace(0, 1e-6, 11), np.ones(10)),
    (np.linspace(0, 1e-6, 11)[::-1], np.ones(11)),
    (np.linspace(0, 1e-6, 11), np.where(np.arange(11) == 4, np.nan, 1.0)),
])
def test_charge_rejects_a_garbled_waveform(time, current):
    with pytest.raises(FixedPrechargeError):
        fixed_precharge.charge(time, current, 0.1e-6, 0.5e-6)


def staircase(levels, dwell, shift=1.8, packet=500 * FC, drift=0.0):
    """A run with in at vref plus each level, v_ls constant, and one packet at each event."""
    time = np.arange(0, len(levels) * dwell + 1e-9, 2e-9)
    index = np.minimum((time // dwell).astype(int), len(levels) - 1)
    level_in = 2.07 + np.asarray(levels)[index]
    table = {"time": time, "v(in)": level_in, "v(vpre)": level_in - shift - drift * (time % dwell) / dwell,
             "i(vmeasure)": np.zeros_like(time)}
    for start in fixed_precharge.event_starts(len(levels), dwell):
        inside = (time >= start + 20e-9) & (time < start + 120e-9)
        table["i(vmeasure)"][inside] = packet / 100e-9
    return table


def test_measure_reads_each_level():
    levels = (-0.1, 0.0, 2.3e-3, 0.1)
    rows = fixed_precharge.measure(staircase(levels, 3e-6), levels, 3e-6)
    assert [row["offset_v"] for row in rows] == list(levels)
    for row, level in zip(rows, levels):
        assert row["in_v"] == pytest.approx(2.07 + level)
        assert row["v_ls_v"] == pytest.approx(1.8)
        assert row["drift_v"] == pytest.approx(0.0, abs=1e-12)
        assert row["packet_c"] == pytest.approx(500 * FC, rel=2e-2)
    assert fixed_precharge.unsettled(rows) == []


def test_unsettled_level_is_found():
    levels = (0.0, 0.1)
    # vpre falls 3 mV over each 3 us level, 1 mV in its last microsecond
    rows = fixed_precharge.measure(staircase(levels, 3e-6, drift=3e-3), levels, 3e-6)
    assert rows[0]["drift_v"] == pytest.approx(1e-3, rel=0.02)
    assert fixed_precharge.unsettled(rows) == list(levels)


def test_measure_needs_every_column():
    table = staircase((0.0,), 3e-6)
    del table["i(vmeasure)"]
    with pytest.raises(FixedPrechargeError):
        fixed_precharge.measure(table, (0.0,), 3e-6)


def test_change_per_100mv_of_a_straight_line():
    offsets = np.array([-0.2, -0.1, -0.05, 0.0, 2.3e-3, 0.05, 0.1, 0.2])
    packets = (500 + 275 * offsets) * FC
    assert fixed_precharge.change_per_100mv(offsets, packets) == pytest.approx(27.5 * FC)


@pytest.mark.parametrize("offsets, packets", [
    ([0.0, 0.1, 0.2], [500 * FC, 510 * FC]),
    ([0.1, 0.1, 0.1], [500 * FC, 510 * FC, 520 * FC]),
    ([0.0, 0.1], [500 * FC, np.nan]),
    ([[0.0, 0.1]], [[500 * FC, 510 * FC]]),
])
def test_change_per_100mv_rejects_garbled_points(offsets, packets):
    with pytest.raises(FixedPrechargeError):
        fixed_precharge.change_per_100mv(offsets, packets)


def test_flatness_between_the_pair():
    rows = [{"offset_v": 0.0, "packet_c": 500 * FC}, {"offset_v": 2.3e-3, "packet_c": 501 * FC},
            {"offset_v": 0.1, "packet_c": 600 * FC}]
    assert fixed_precharge.flatness(rows) == pytest.approx(200 / 1001)
    with pytest.raises(FixedPrechargeError):
        fixed_precharge.flatness(rows[1:])


def test_labels():
    assert [fixed_precharge.label(offset) for offset in (-0.2, -0.05, 0.0, 2.3e-3, 0.1)] == \
        ["m200", "m50", "0", "p2p3", "p100"]
