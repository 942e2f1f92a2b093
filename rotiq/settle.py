"""Settling of the removed charge: the removal plate against its value after 1 us of dump."""

import os
import sys
from pathlib import Path

import numpy as np

from . import spice, waveform

FRACTION = 1e-3
HOLD = 1e-6
PLATE = "v(xfrontend.xremoval.plate)"
OUT_FAST = "v(xfrontend.out_fast)"
THRESHOLD = "v(xfrontend.vth)"


def _column(table, name):
    if name not in table:
        raise waveform.MeasurementError(f"the settle table has no column {name}")
    return table[name]


def dump_closes(table, dvdd):
    closes = waveform.crossings(_column(table, "time"), _column(table, "v(dump)"), dvdd / 2, "rise")
    if closes.size != 1:
        raise waveform.MeasurementError(f"dump closed {closes.size} times; the bench closes it once")
    return float(closes[0])


def settling(table, dvdd):
    """(time from the dump command to the last exit from the 0.1 % band, plate step) in s and V."""
    time = table["time"]
    start = dump_closes(table, dvdd)
    final = start + HOLD
    step = waveform.value_at(time, table[PLATE], final) - waveform.value_at(time, table[PLATE], start)
    return waveform.settling_time(time, table[PLATE], start, FRACTION, final), step


def out_fast_peak(table, dvdd):
    """Highest out_fast from the dump command to the end of the run, in V."""
    time, value = table["time"], _column(table, OUT_FAST)
    start = dump_closes(table, dvdd)
    first = waveform.value_at(time, value, start)
    return float(np.max(np.asarray(value)[np.asarray(time) > start], initial=first))


def start_over_threshold(table, dvdd):
    """out_fast minus the comparator threshold when dump closes, in V."""
    time, start = table["time"], dump_closes(table, dvdd)
    level = waveform.value_at(time, _column(table, OUT_FAST), start)
    return level - waveform.value_at(time, _column(table, THRESHOLD), start)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        table = spice.read_table(Path(folder) / "settle.txt")
        seconds, step = settling(table, dvdd)
        peak = out_fast_peak(table, dvdd)
        offset = start_over_threshold(table, dvdd)
    except (KeyError, TypeError, ValueError, spice.SimulationError, waveform.MeasurementError) as error:
        sys.exit(f"settling measurement failed: {error}")
    print(f"step_v = {step:.5f}")
    print(f"time_ns = {seconds * 1e9:.3f}")
    print(f"out_fast_peak_v = {peak:.4f}")
    print(f"start_over_threshold_mv = {offset * 1e3:.2f}")


if __name__ == "__main__":
    main()
