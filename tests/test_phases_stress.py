import shutil
from pathlib import Path

import numpy as np
import pytest

from rotiq import phases_stress, spice
from rotiq.stress import StressError

CASE = Path(__file__).parent / "cases" / "phases_stress"


def table(in_low=-0.1, plate_low=0.3, out_falls=True):
    # the inverter's input is high from 5 to 9 ns with a dip before, and its output overshoots as it falls
    time = np.linspace(0, 10e-9, 11)
    step = np.where((time >= 5e-9) & (time < 9e-9), 3.6, 0.0)
    inverter_in = step.copy()
    inverter_in[2] = in_low
    out = 3.6 - step if out_falls else np.full(11, 3.6)
    out[5] = 3.8
    plate = np.full(11, 0.3)
    plate[1] = plate_low
    return {"time": time, "avdd": np.full(11, 3.6), "in": inverter_in, "out": out, "plate": plate,
            "vpre": np.full(11, 0.3)}


def run_folder(tmp_path, data, skip=()):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    names = [name for name in data if name not in skip]
    columns = np.column_stack([data[name] for name in names])
    np.savetxt(tmp_path / phases_stress.TABLE, columns, header=" ".join(names), comments="")
    return tmp_path


def test_block_and_loads_are_split():
    text = phases_stress.stress.flat_text((CASE / "run.sp").read_text(), (CASE / "cells.spice").read_text())
    block, loads, nodes = phases_stress.split(text)
    assert [device.name for device in block] == ["xphases.xn", "xphases.xp"]
    assert [device.name for device in loads] == ["xswitch"]
    assert nodes == ["0", "avdd", "in", "out"]


def test_known_overshoot(tmp_path):
    found, low, high, block, loads = phases_stress.measure(run_folder(tmp_path, table()), 3.6)
    assert phases_stress.worst(found)[2] == pytest.approx(3.8)
    assert found["xphases.xp"]["vgs"] == pytest.approx(3.7)
    assert found["xswitch"]["vgb"] == pytest.approx(3.8)
    assert (low, high) == (pytest.approx(-0.1), pytest.approx(3.8))
    assert (block, loads) == (2, 1)


def test_worst_in_the_block(tmp_path):
    found, low, _, _, _ = phases_stress.measure(run_folder(tmp_path, table(in_low=-0.5)), 3.6)
    name, pair, value = phases_stress.worst(found)
    assert (name, pair, value) == ("xphases.xp", "vgs", pytest.approx(4.1))
    assert low == pytest.approx(-0.5)


def test_worst_at_a_switch_gate(tmp_path):
    found, low, _, _, _ = phases_stress.measure(run_folder(tmp_path, table(plate_low=-0.6)), 3.6)
    name, pair, value = phases_stress.worst(found)
    assert (name, pair, value) == ("xswitch", "vgd", pytest.approx(4.2))
    # the plate is no node of the block
    assert low == pytest.approx(-0.1)


def test_missing_node_fails(tmp_path):
    with pytest.raises(StressError):
        phases_stress.measure(run_folder(tmp_path, table(), skip=("plate",)), 3.6)


def test_output_that_never_switches_fails(tmp_path):
    with pytest.raises(StressError):
        phases_stress.measure(run_folder(tmp_path, table(out_falls=False)), 3.6)


def test_other_supply_fails(tmp_path):
    with pytest.raises(StressError):
        phases_stress.measure(run_folder(tmp_path, table()), 3.3)


def test_missing_deck_fails(tmp_path):
    folder = run_folder(tmp_path, table())
    (folder / "run.sp").unlink()
    with pytest.raises(StressError):
        phases_stress.measure(folder, 3.6)


def test_garbled_table_fails(tmp_path):
    folder = run_folder(tmp_path, table())
    with open(folder / phases_stress.TABLE, "a") as handle:
        handle.write("timestep too small\n")
    with pytest.raises(spice.SimulationError):
        phases_stress.measure(folder, 3.6)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, table(in_low=-0.5))))
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    phases_stress.main()
    figures = spice.figures(capsys.readouterr().out)
    assert figures == {"stress_v": pytest.approx(4.1), "node_low_v": pytest.approx(-0.5),
                       "node_high_v": pytest.approx(3.8)}


def test_main_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    with pytest.raises(SystemExit) as caught:
        phases_stress.main()
    assert caught.value.code != 0
