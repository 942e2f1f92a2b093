"""Trim search: one event at code 16, a code computed from it, and one event at that code to check it."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import event, spice

TARGET = 500e-15
MIDDLE = 16
TRIM_CURRENT = 100e-9
CALIBRATION_CURRENT = 1e-6
SETTLE = 100e-9
MARGIN_VOLTS = 10e-3
X_RAY_AT = 350e-9
X_RAY_WIDTH = 60e-9
EVENT_LENGTH = 19 * event.CLOCK


class TrimError(RuntimeError):
    pass


def cmim(width, length):
    """cap_cmim value in F from its drawn size in um: area and perimeter terms of the kit's typical model."""
    return 1.5e-15 * width * length + 40e-18 * 2 * (width + length)


def lsb_ratio(path=spice.ROOT / "ip" / "removal.sp"):
    """One trim unit as a fraction of the array at code 16, from the drawn capacitor sizes of the removal block."""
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
    """Trim code that brings a packet measured at code 16 to the target, clamped to 0..31."""
    ratio = lsb_ratio() if ratio is None else ratio
    if packet <= 0 or ratio <= 0:
        raise TrimError("packet and trim step must be positive")
    return int(min(31, max(0, round(MIDDLE + (target / packet - 1) / ratio))))


@dataclass
class Calibration:
    """What a 1 uA run from reset tells of the channel at this corner."""

    capacitance: float
    open_time: float
    open_level: float
    threshold: float
    reset_resistance: float


def calibrate(folder, dvdd, code=MIDDLE):
    current = CALIBRATION_CURRENT
    stop = event.RESET + 1.3e-6
    run = event.simulate(folder, "calibration", current, code, stop, dvdd)
    capacitance = run.ramp_capacitance()
    opens = run.reset_opens()
    start = opens + 100e-9
    level = event.waveform.value_at(run.time, run.out_fast, start) + current * (start - opens) / capacitance
    trips = event.waveform.crossings(run.time, run.table["v(xchannel.trip)"], dvdd / 2, "rise")
    trips = trips[trips > opens]
    if trips.size == 0:
        raise TrimError("the comparator never tripped in the 1 uA calibration run")
    threshold = event.waveform.value_at(run.time, run.table[event.THRESHOLD], trips[0])
    # the sensor current flows through the closed reset switch, so the start level depends on the current
    during = opens - 10e-9
    drop = event.waveform.value_at(run.time, run.table["v(in)"], during) - event.waveform.value_at(run.time, run.out_fast, during)
    return Calibration(capacitance, opens, level, threshold, drop / current), run


def one_event(folder, name, current, code, calibration, dvdd):
    """A held current started just below the threshold by an x-ray pulse; returns the run."""
    level = (calibration.open_level + (CALIBRATION_CURRENT - current) * calibration.reset_resistance
             - current * (X_RAY_AT + X_RAY_WIDTH / 2 - calibration.open_time) / calibration.capacitance)
    margin = MARGIN_VOLTS * calibration.capacitance + current * SETTLE
    charge = calibration.capacitance * (level - calibration.threshold) - margin
    if charge < 0:
        raise TrimError(f"{name}: the held current alone reaches the threshold before the x-ray pulse")
    wait = margin / current
    # half as much again as the expected wait, for the error of the predicted start level
    stop = X_RAY_AT + X_RAY_WIDTH + 1.5 * wait + EVENT_LENGTH + event.AFTER_DUMP + 100e-9
    run = event.simulate(folder, name, current, code, stop, dvdd, q_xray=charge, t_xray=X_RAY_AT, x_width=X_RAY_WIDTH)
    after = run.starts[run.starts > X_RAY_AT]
    if after.size == 0:
        raise TrimError(f"{name}: no event after the x-ray pulse")
    if after[0] < X_RAY_AT + X_RAY_WIDTH + 50e-9:
        raise TrimError(f"{name}: the event started {(after[0] - X_RAY_AT) * 1e9:.0f} ns into the pulse, before the loop settled")
    return run


def event_at(folder, name, current, code, calibration, dvdd):
    """One event at this current: from reset at the calibration current and above, else after an x-ray."""
    if current >= CALIBRATION_CURRENT:
        return event.simulate(folder, name, current, code, event.RESET + 1.3e-6, dvdd)
    return one_event(folder, name, current, code, calibration, dvdd)


def search(folder, dvdd, calibration, current=TRIM_CURRENT, first=None):
    """(code, packet at code 16) at this current.

    The first code comes from the drawn unit ratio. The event at that code gives the real step per code,
    which the drawn ratio overstates by the plate's parasitics, and the code is corrected with it once.
    """
    first = first or event_at(folder, "trim_code16", current, MIDDLE, calibration, dvdd)
    before = first.packet(0, calibration.capacitance)
    code = code_for(before)
    if code == MIDDLE:
        return code, before
    check = event_at(folder, f"trim_code{code}", current, code, calibration, dvdd)
    measured = check.packet(0, calibration.capacitance)
    step = (measured - before) / (code - MIDDLE)
    if step <= 0:
        raise TrimError(f"the packet did not grow with the trim code ({before * 1e15:.2f} fC at 16, {measured * 1e15:.2f} fC at {code})")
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
        calibration, _ = calibrate(folder, supply)
        code, before = search(folder, supply, calibration)
        after = event_at(folder, f"trimmed_code{code}", TRIM_CURRENT, code, calibration, supply).packet(0, calibration.capacitance)
    except (TrimError, event.EventError, spice.SimulationError, event.waveform.MeasurementError) as error:
        sys.exit(f"trim failed: {error}")
    print(f"* trim at {spice.corner()}, transistors, {TRIM_CURRENT * 1e9:.0f} nA")
    print(f"code = {code}")
    print(f"q_pretrim_fc = {before * 1e15:.4f}")
    print(f"q_trimmed_fc = {after * 1e15:.4f}")
    print(f"cf_eff_ff = {calibration.capacitance * 1e15:.4f}")


if __name__ == "__main__":
    main()
