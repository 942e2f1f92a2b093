"""Settling of the removed charge: the removal plate against its value after 1 us of dump."""

import os
import sys
from pathlib import Path

from . import spice, waveform

FRACTION = 1e-3
HOLD = 1e-6
PLATE = "v(xfrontend.xremoval.plate)"


def settling(table, dvdd):
    """(time from the dump command to the last exit from the 0.1 % band, plate step) in s and V."""
    time = table["time"]
    closes = waveform.crossings(time, table["v(dump)"], dvdd / 2, "rise")
    if closes.size != 1:
        raise waveform.MeasurementError(f"dump closed {closes.size} times; the bench closes it once")
    start = float(closes[0])
    final = start + HOLD
    step = waveform.value_at(time, table[PLATE], final) - waveform.value_at(time, table[PLATE], start)
    return waveform.settling_time(time, table[PLATE], start, FRACTION, final), step


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        table = spice.read_table(Path(folder) / "settle.txt")
        seconds, step = settling(table, dvdd)
    except (KeyError, TypeError, ValueError, spice.SimulationError, waveform.MeasurementError) as error:
        sys.exit(f"settling measurement failed: {error}")
    print(f"step_v = {step:.5f}")
    print(f"time_ns = {seconds * 1e9:.3f}")


if __name__ == "__main__":
    main()
