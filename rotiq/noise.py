"""Equivalent noise charge of the channel at zero sensor current.

The integrator, filter and vref noise comes from a .noise run at `out`, weighted by correlated double sampling
over a 10 us window. ngspice has no periodic noise analysis, so the sampled terms of the removal capacitor are
added by hand: kT (C_sw + C_sw || C_node) for its two samplings, and the replica's excess noise held on the
plate when precharge opens, from a .noise run at the plate with precharge closed. The sum is an estimate.

The removal terms use the capacitance of a trimmed channel, the packet over the level shift at the operating
point, because the deck's fixed trim code removes more or less than one packet at the outer corners.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import spice

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15
WINDOW = 10e-6
PACKET = 500e-15


class NoiseError(ValueError):
    pass


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise NoiseError("noise density is negative or not finite (a fully-on switch can do that in .noise)")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    return frequency, density


def cds_voltage(frequency, density, window=WINDOW):
    """RMS of output noise (density in V/rtHz) after correlated double sampling: |H|^2 = 4 sin^2(pi f T).

    Below 20/T the weight is integrated on a fine linear grid with the density interpolated log-log; above,
    the weight averages to 2.
    """
    frequency, density = _spectrum(frequency, density)
    if window <= 0:
        raise NoiseError("the window must be positive")
    power = np.maximum(density, 1e-300) ** 2
    corner = min(20 / window, frequency[-1])
    fine = np.arange(frequency[0], corner, 1 / (200 * window))
    fine = np.append(fine, corner)
    fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(power)))
    low = np.trapezoid(fine_power * 4 * np.sin(np.pi * fine * window) ** 2, fine)
    high_part = frequency >= corner
    high_frequency = np.concatenate(([corner], frequency[high_part]))
    high_power = np.concatenate(([fine_power[-1]], power[high_part]))
    high = np.trapezoid(2 * high_power, high_frequency) if high_frequency.size > 1 else 0.0
    return float(np.sqrt(low + high))


def total_voltage(frequency, density):
    """RMS of the whole spectrum, unweighted."""
    frequency, density = _spectrum(frequency, density)
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def electrons(charge):
    return charge / ELECTRON


def sampled_ktc(capacitance, celsius):
    """RMS charge of kT/C noise held on a capacitance, in coulombs."""
    if capacitance <= 0:
        raise NoiseError("capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (celsius + KELVIN) * capacitance))


def removal_charge(removal, node, celsius):
    """Hand term of one event: the plate is sampled when precharge opens and again when dump opens."""
    if node <= 0:
        raise NoiseError("node capacitance must be positive")
    series = removal * node / (removal + node)
    return float(np.sqrt(BOLTZMANN * (celsius + KELVIN) * (removal + series)))


def replica_excess(plate_rms, removal, celsius):
    """Charge noise held on the plate beyond its own kT/C, from the replica and the precharge path."""
    thermal = BOLTZMANN * (celsius + KELVIN) / removal
    return float(removal * np.sqrt(max(plate_rms ** 2 - thermal, 0.0)))


def estimate(folder, celsius):
    """Every term of the estimate, in electrons, from the files that the noise deck wrote in folder."""
    folder = Path(folder)
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    values = spice.figures(log)
    needed = ("cf_eff_ff", "csw_ff", "cnode_ff", "v_ls_op")
    missing = [name for name in needed if name not in values]
    if missing:
        raise NoiseError(f"the noise deck printed no {', '.join(missing)} in {folder / 'run.log'}")
    feedback, plate, node = (values[name] * 1e-15 for name in needed[:3])
    if min(feedback, plate, node) <= 0:
        raise NoiseError("a capacitance printed by the noise deck is not positive")
    if values["v_ls_op"] <= 0:
        raise NoiseError("the level shift printed by the noise deck is not positive")
    removal = PACKET / values["v_ls_op"]
    output = spice.read_table(folder / "noise_out.txt")
    spectrum = spice.read_table(folder / "noise_plate.txt")
    amplifier = electrons(feedback * cds_voltage(output["frequency"], output["onoise_spectrum"]))
    hand = electrons(removal_charge(removal, node, celsius))
    replica = electrons(replica_excess(total_voltage(spectrum["frequency"], spectrum["onoise_spectrum"]), plate, celsius))
    total = float(np.sqrt(amplifier ** 2 + hand ** 2 + replica ** 2))
    return {"enc_e": total, "amplifier_e": amplifier, "removal_e": hand, "replica_e": replica,
            "csw_trimmed_ff": removal * 1e15}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: this runs as the post step of the noise bench")
    try:
        terms = estimate(folder, spice.temperature())
    except (NoiseError, spice.SimulationError) as error:
        sys.exit(f"noise estimate failed: {error}")
    print("* CDS-weighted .noise estimate with the removal kT/C terms added by hand")
    for name, value in terms.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
