import numpy as np
import pytest

from rotiq import stress
from rotiq.stress import Device, StressError

NETLIST = """* a buffer of two inverters, one pmos with its own well
.subckt inverter vdd vss a y
xn y a vss vss sg13_hv_nmos w=1u l=0.45u $ pull-down
xp y a vdd vdd sg13_hv_pmos
+ w=2u l=0.4u
.ends inverter

.subckt buffer vdd vss a y w = 1u
xfirst vdd vss a middle inverter
xsecond vdd vss middle y inverter
xlow low a vss vss sg13_lv_nmos w=1u l=0.13u
xcap middle vss cap_cmim w=5u l=5u
.ends buffer

vdd supply 0 3.6
XBUF supply 0 input output buffer w=2u
.end
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = stress.flatten(NETLIST)
    assert devices == [
        Device("xbuf.xfirst.xn", "sg13_hv_nmos", "xbuf.middle", "input", "0", "0"),
        Device("xbuf.xfirst.xp", "sg13_hv_pmos", "xbuf.middle", "input", "supply", "supply"),
        Device("xbuf.xsecond.xn", "sg13_hv_nmos", "output", "xbuf.middle", "0", "0"),
        Device("xbuf.xsecond.xp", "sg13_hv_pmos", "output", "xbuf.middle", "supply", "supply"),
    ]


@pytest.mark.parametrize("garbled", [
    NETLIST.replace("xsecond vdd vss middle y inverter", "xsecond vdd vss middle inverter"),
    NETLIST.replace("xsecond vdd vss middle y inverter", "xsecond vdd vss middle y nand"),
    NETLIST.replace(".ends inverter", ""),
    NETLIST.replace(".ends buffer", ".ends buffer\n.ends"),
    "+ w=1u\n" + NETLIST,
    NETLIST.replace("xn y a vss vss", "xn y a vss"),
    "vdd supply 0 3.6\n.end\n",
    NETLIST.replace("vdd supply 0 3.6", "rload supply"),
])
def test_flatten_rejects_a_garbled_netlist(garbled):
    with pytest.raises(StressError):
        stress.flatten(garbled)


def test_circuit_nodes_cover_every_element():
    assert stress.circuit_nodes(NETLIST + ".control\nrun\n.endc\n") == \
        ["supply", "xbuf.middle", "input", "output", "xbuf.low"]


def buffer_table():
    # input steps from 0 to 3.6 V, the middle node undershoots to -0.2 V once
    time = np.linspace(0, 10e-9, 11)
    step = np.where(time >= 5e-9, 3.6, 0.0)
    middle = 3.6 - step
    middle[6] = -0.2
    return {"time": time, "supply": np.full(11, 3.6), "input": step, "v(xbuf.middle)": middle, "output": step}


def test_stress_takes_the_largest_magnitude():
    found = stress.stress(stress.flatten(NETLIST), buffer_table())
    first_n, second_n = found["xbuf.xfirst.xn"], found["xbuf.xsecond.xn"]
    assert first_n["vgs"] == pytest.approx(3.6)
    assert first_n["vgd"] == pytest.approx(3.8)
    assert first_n["vds"] == pytest.approx(3.6)
    assert first_n["vsb"] == 0.0
    assert second_n["vgs"] == pytest.approx(3.6)
    assert second_n["vgd"] == pytest.approx(3.8)
    assert found["xbuf.xsecond.xp"]["vgs"] == pytest.approx(3.8)


def test_ranking_and_count_over_the_rating():
    found = {"a": {"vgs": 3.0, "vgd": 3.4, "vgb": 1.0, "vds": 3.6},
             "b": {"vgs": 3.5, "vgd": 0.2, "vgb": 3.5, "vds": 0.1},
             "c": {"vgs": 3.3, "vgd": 3.3, "vgb": 3.3, "vds": 3.7}}
    assert stress.ranked(found) == ["b", "a", "c"]
    assert stress.ranked(found, key=lambda values: values["vds"]) == ["c", "a", "b"]
    assert stress.over(found) == 2
    assert stress.over(found, limit=3.45) == 1


def test_stress_needs_every_node():
    table = buffer_table()
    del table["v(xbuf.middle)"]
    with pytest.raises(StressError):
        stress.stress(stress.flatten(NETLIST), table)


def event_table(stop=1.5e-6, dvdd=1.2, start=0.8e-6):
    # precharge opens at start for 200 ns and dump is closed from 20 to 180 ns into it
    time = np.arange(0, stop + 1e-9, 1e-9)
    pre = np.where((time < start) | (time > start + 200e-9), dvdd, 0.0)
    dump = np.where((time > start + 20e-9) & (time < start + 180e-9), dvdd, 0.0)
    return {"time": time, "xchannel.pre": pre, "xchannel.dump": dump}


def test_one_event_finds_the_start():
    assert stress.one_event(event_table(), 1.2, 1.5e-6) == pytest.approx(0.8e-6, abs=1e-9)


@pytest.mark.parametrize("start", [1.4e-6, 1.6e-6])
def test_one_event_must_finish(start):
    with pytest.raises(StressError):
        stress.one_event(event_table(start=start), 1.2, 1.5e-6)
