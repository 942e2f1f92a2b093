import numpy as np
import pytest

from rotiq import noise
from rotiq.noise import NoiseError

FREQUENCY = np.logspace(0, 9, 181)


def lowpass(density, corner):
    return density / np.sqrt(1 + (FREQUENCY / corner) ** 2)


@pytest.mark.parametrize("corner", [1e6, 1e4])
def test_cds_of_first_order_lowpass(corner):
    # integral of e^2 / (1 + (f/fc)^2) * 4 sin^2(pi f T) is e^2 pi fc (1 - exp(-2 pi fc T))
    density = 10e-9
    expected = np.sqrt(density ** 2 * np.pi * corner * (1 - np.exp(-2 * np.pi * corner * noise.WINDOW)))
    assert noise.cds_voltage(FREQUENCY, lowpass(density, corner)) == pytest.approx(expected, rel=0.02)


def test_cds_removes_slow_noise():
    # a pole far below 1/T is mostly cancelled by the double sampling
    slow = noise.cds_voltage(FREQUENCY, lowpass(10e-9, 100))
    assert slow < 0.15 * noise.total_voltage(FREQUENCY, lowpass(10e-9, 100))
    assert slow == pytest.approx(np.sqrt((10e-9) ** 2 * np.pi * 100 * (1 - np.exp(-2 * np.pi * 100 * noise.WINDOW))), rel=0.02)


def test_total_of_lowpass():
    expected = np.sqrt((10e-9) ** 2 * np.pi / 2 * 1e6)
    assert noise.total_voltage(FREQUENCY, lowpass(10e-9, 1e6)) == pytest.approx(expected, rel=0.02)


def test_removal_term_of_the_plan():
    # 300 fF against a 1.55 pF node at 85 C is about 326 e
    assert noise.electrons(noise.removal_charge(300e-15, 1.55e-12, 85)) == pytest.approx(326, rel=0.01)


def test_removal_term_grows_with_temperature():
    assert noise.removal_charge(300e-15, 1.55e-12, 85) > noise.removal_charge(300e-15, 1.55e-12, -20)


def test_replica_excess_above_thermal_floor():
    kelvin = 85 + noise.KELVIN
    floor = noise.BOLTZMANN * kelvin / 300e-15
    assert noise.replica_excess(np.sqrt(floor), 300e-15, 85) == pytest.approx(0, abs=1e-20)
    assert noise.replica_excess(np.sqrt(2 * floor), 300e-15, 85) == pytest.approx(noise.sampled_ktc(300e-15, 85), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (FREQUENCY, -lowpass(1e-9, 1e6)),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan)),
    (FREQUENCY[::-1], lowpass(1e-9, 1e6)),
    (FREQUENCY[:5], lowpass(1e-9, 1e6)),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        noise.cds_voltage(frequency, density)


def write_run(folder, log, spectrum=True):
    (folder / "run.log").write_text(log)
    if spectrum:
        for name, level in (("noise_out.txt", 1e-9), ("noise_plate.txt", 1e-9)):
            rows = "\n".join(f"{f:.6e} {level:.6e}" for f in FREQUENCY)
            (folder / name).write_text(f"frequency onoise_spectrum\n{rows}\n")


def test_estimate_adds_the_terms(tmp_path):
    write_run(tmp_path, "cf_eff_ff = 500\ncsw_ff = 300\ncnode_ff = 1550\nv_ls_op = 1.6666667\n")
    terms = noise.estimate(tmp_path, 85)
    amplifier = noise.electrons(500e-15 * noise.cds_voltage(FREQUENCY, np.full(FREQUENCY.size, 1e-9)))
    assert terms["amplifier_e"] == pytest.approx(amplifier)
    assert terms["removal_e"] == pytest.approx(326, rel=0.01)
    assert terms["enc_e"] == pytest.approx(np.sqrt(terms["amplifier_e"] ** 2 + terms["removal_e"] ** 2 + terms["replica_e"] ** 2))


def test_estimate_takes_the_trimmed_capacitance_from_the_level_shift(tmp_path):
    # 500 fC over 2.0 V is 250 fF, so the removal term falls below that of 300 fF
    write_run(tmp_path, "cf_eff_ff = 500\ncsw_ff = 300\ncnode_ff = 1550\nv_ls_op = 2.0\n")
    terms = noise.estimate(tmp_path, 85)
    assert terms["csw_trimmed_ff"] == pytest.approx(250)
    assert terms["removal_e"] == pytest.approx(noise.electrons(noise.removal_charge(250e-15, 1550e-15, 85)))
    assert terms["removal_e"] < 326 * 0.95


def test_estimate_without_level_shift_fails(tmp_path):
    write_run(tmp_path, "cf_eff_ff = 500\ncsw_ff = 300\ncnode_ff = 1550\n")
    with pytest.raises(NoiseError):
        noise.estimate(tmp_path, 85)


def test_estimate_without_capacitances_fails(tmp_path):
    write_run(tmp_path, "cf_eff_ff = 500\n")
    with pytest.raises(NoiseError):
        noise.estimate(tmp_path, 85)


def test_estimate_without_spectrum_fails(tmp_path):
    write_run(tmp_path, "cf_eff_ff = 500\ncsw_ff = 300\ncnode_ff = 1550\nv_ls_op = 1.6666667\n", spectrum=False)
    with pytest.raises(Exception):
        noise.estimate(tmp_path, 85)


def test_garbled_spectrum_file_fails(tmp_path):
    write_run(tmp_path, "cf_eff_ff = 500\ncsw_ff = 300\ncnode_ff = 1550\nv_ls_op = 1.6666667\n")
    (tmp_path / "noise_out.txt").write_text("frequency onoise_spectrum\n1 2\nthree four\n")
    with pytest.raises(Exception):
        noise.estimate(tmp_path, 85)
