"""Trim search: one event at the typical code, a code computed from it, and one event at that code to check it."""

import os
import re
import sys
from pathlib import Path

from . import event, spice

TARGET = 500e-15
MIDDLE = 14
TRIM_CURRENT = 100e-9


class TrimError(RuntimeError):
    pass


def cmim(width, length):
    """cap_cmim value in F from its drawn size in um: area and perimeter terms of the kit's typical model."""
    return 1.5e-15 * width * length + 40e-18 * 2 * (width + length)


def lsb_ratio(path=spice.ROOT / "ip" / "removal.sp"):
    """One trim unit as a fraction of the array at the typical code, from the drawn capacitor sizes of the removal block."""
    main, unit = 0.0, None
    for name, plus, minus, width, length in re.findall(
            r"(?im)^(x\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", Path(path).read_text()):
        value = cmim(float(width), float(length))
        if minus.lower().startswith("bottom0"):
            unit = value
        elif not minus.lower().startswith("bottom"):
            main += value
    if unit is None or main == 0:
        raise TrimError(f"{path} has no main array or no unit of trim bit 0")
    return unit / (main + MIDDLE * unit)


def code_for(packet, target=TARGET, ratio=None):
    """Trim code that brings a packet measured at the typical code to the target, clamped to 0..31."""
    ratio = lsb_ratio() if ratio is None else ratio
    if packet <= 0 or ratio <= 0:
        raise TrimError("packet and trim step must be positive")
    return int(min(31, max(0, round(MIDDLE + (target / packet - 1) / ratio))))


def search(folder, dvdd, calibration, current=TRIM_CURRENT, first=None):
    """(code, packet at the typical code) at this current.

    The first code comes from the drawn unit ratio. The event at that code gives the real step per code,
    which the drawn ratio overstates by the plate's parasitics, and the code is corrected with it once.
    """
    first = first or event.event_at(folder, f"trim_code{MIDDLE}", current, MIDDLE, calibration, dvdd)
    before = first.packet(0, calibration.capacitance)
    code = code_for(before)
    if code == MIDDLE:
        return code, before
    check = event.event_at(folder, f"trim_code{code}", current, code, calibration, dvdd)
    measured = check.packet(0, calibration.capacitance)
    step = (measured - before) / (code - MIDDLE)
    if step <= 0:
        raise TrimError(f"the packet did not grow with the trim code ({before * 1e15:.2f} fC at {MIDDLE}, {measured * 1e15:.2f} fC at {code})")
    return int(min(31, max(0, round(code + (TARGET - measured) / step)))), before


def dvdd():
    try:
        return float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError):
        raise TrimError("SIGNOFF_DVDD is not set: run this through signoff (make trim)") from None


def main():
    try:
        _, _, folder = spice.environment()
        supply = dvdd()
        calibration, _ = event.calibrate(folder, supply, MIDDLE)
        code, before = search(folder, supply, calibration)
        after = event.event_at(folder, f"trimmed_code{code}", TRIM_CURRENT, code, calibration, supply).packet(0, calibration.capacitance)
    except (TrimError, event.EventError, spice.SimulationError, event.waveform.MeasurementError) as error:
        sys.exit(f"trim failed: {error}")
    print(f"* trim at {spice.corner()}, transistors, {TRIM_CURRENT * 1e9:.0f} nA")
    print(f"code = {code}")
    print(f"q_pretrim_fc = {before * 1e15:.4f}")
    print(f"q_trimmed_fc = {after * 1e15:.4f}")
    print(f"cf_eff_ff = {calibration.capacitance * 1e15:.4f}")


if __name__ == "__main__":
    main()
