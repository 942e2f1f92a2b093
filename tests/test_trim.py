import numpy as np
import pytest

from rotiq import channel, event, trim

RATIO = 0.01


@pytest.mark.parametrize("packet, code", [(500e-15, 14), (550e-15, 5), (455e-15, 24), (700e-15, 0), (400e-15, 31)])
def test_code_for_known_packets(packet, code):
    assert trim.code_for(packet, ratio=RATIO) == code


def test_code_moves_the_right_way():
    # a packet that is too large needs fewer trim units
    assert trim.code_for(510e-15, ratio=RATIO) < trim.MIDDLE < trim.code_for(490e-15, ratio=RATIO)


def test_code_for_rejects_nonsense():
    with pytest.raises(trim.TrimError):
        trim.code_for(-1e-15, ratio=RATIO)


def test_lsb_ratio_of_the_removal_array():
    ratio = trim.lsb_ratio()
    assert 0.012 <= ratio <= 0.022


def test_lsb_ratio_of_a_file_without_trim_units(tmp_path):
    path = tmp_path / "removal.sp"
    path.write_text(".subckt removal a b\nxc a b cap_cmim w=6u l=6u\n.ends\n")
    with pytest.raises(trim.TrimError):
        trim.lsb_ratio(path)


def test_trim_bits():
    assert event.trim_bits(19) == {"trim0": 1, "trim1": 1, "trim2": 0, "trim3": 0, "trim4": 1}
    with pytest.raises(event.EventError):
        event.trim_bits(32)


def synthetic_run(packet=480e-15, current=100e-9, capacitance=500e-15, dvdd=1.2):
    """Output ramp with one removal while dump is high, and the sequencer's pre, dump and rst lines."""
    time = np.arange(0, 2e-6, 0.5e-9)
    start, closes, opens = 1.0e-6, 1.02e-6, 1.18e-6
    removed = np.clip((time - closes) / 20e-9, 0, 1) * packet
    out = 2.1 - current * time / capacitance + removed / capacitance
    high = lambda condition: np.where(condition, dvdd, 0.0)
    table = {
        "time": time,
        event.OUT_FAST: out,
        "v(xchannel.pre)": high((time < start) | (time > opens + 20e-9)),
        "v(xchannel.dump)": high((time > closes) & (time < opens)),
        "v(xchannel.rst)": high(time < 0.32e-6),
        "v(xchannel.trip)": high((time > 0.99e-6) & (time < 1.05e-6)),
    }
    return event.Run("synthetic", current, table, dvdd)


def test_run_packet_of_synthetic_event():
    run = synthetic_run()
    assert run.packet(0, 500e-15) == pytest.approx(480e-15, rel=1e-6)
    assert run.ramp_capacitance() == pytest.approx(500e-15, rel=1e-6)


def test_run_without_second_event_fails():
    with pytest.raises(event.EventError):
        synthetic_run().packet(1, 500e-15)


def test_reconstruct_whole_packets_and_residual():
    # ten packets and an output 0.4 V lower than at the start: 5 pC + 200 fC
    assert channel.reconstruct(10, 2.0, 1.6, 500e-15) == pytest.approx(5.2e-12)
    assert channel.reconstruct(10, 1.6, 2.0, 500e-15) == pytest.approx(4.8e-12)
