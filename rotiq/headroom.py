"""Integrator headroom: DC gain and readout buffer error against out_fast, at two crossings of the corners."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import corners, spice

DECK = "benches/headroom.sp"
CELLS = ("bias", "integrator")
FOLDER = spice.ROOT / "build" / "headroom"
MIN_GAIN_DB = 69.0
MAX_ERROR_V = 3.5e-3
HOLD_V = 0.01
DC_TOLERANCE_V = 1e-3
CROSSINGS = {
    "ss_wcs_cold": corners.Crossing("ss", "wcs", "wcs", -20, 3.0, 1.08),
    "ff_bcs_hot": corners.Crossing("ff", "bcs", "bcs", 85, 3.0, 1.08),
}


class HeadroomError(ValueError):
    pass


def _checked(level, gain_db, error):
    arrays = [np.asarray(values, dtype=float) for values in (level, gain_db, error)]
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1 or arrays[0].size < 2:
        raise HeadroomError("level, gain and error must be one-dimensional and of equal length, two points or more")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise HeadroomError("the sweep holds a value that is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise HeadroomError("out_fast does not rise from one sweep point to the next")
    return arrays


def _edge(level, margins, inside, outside):
    """Level between a passing and a failing point where the first failing margin reaches zero."""
    fraction = min(margin[inside] / (margin[inside] - margin[outside]) for margin in margins if margin[outside] <= 0)
    return float(level[inside] + fraction * (level[outside] - level[inside]))


def good_range(level, gain_db, error, min_gain_db=MIN_GAIN_DB, max_error=MAX_ERROR_V):
    """(low, high) of the longest span of out_fast with the gain above min_gain_db and |error| within max_error.

    Edges are interpolated between sweep points. A span that reaches the end of the sweep ends at its last point.
    """
    level, gain_db, error = _checked(level, gain_db, error)
    margins = (gain_db - min_gain_db, max_error - np.abs(error))
    good = (margins[0] > 0) & (margins[1] >= 0)
    if not np.any(good):
        raise HeadroomError(f"no sweep point holds {min_gain_db:g} dB and {max_error * 1e3:g} mV")

    # longest run of passing points
    edges = np.diff(np.concatenate(([0], good.astype(int), [0])))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    longest = int(np.argmax(stops - starts))
    first, last = int(starts[longest]), int(stops[longest])

    low = float(level[0]) if first == 0 else _edge(level, margins, first, first - 1)
    high = float(level[-1]) if last == level.size - 1 else _edge(level, margins, last, last + 1)
    return low, high


def off_dc_points(table, tolerance=DC_TOLERANCE_V):
    """Indices of sweep points where in - out_fast misses the source, so the operating point is not a dc one.

    The inductor shorts out_fast to the source at dc. ngspice's transient fallback leaves it carrying a slope.
    """
    for name in ("out_fast", "gain_db", "error_v", "in_v", "shift_v"):
        if name not in table:
            raise HeadroomError(f"the sweep has no column {name}")
    slip = np.abs(table["in_v"] - table["out_fast"] - table["shift_v"])
    return [int(index) for index in np.nonzero(~(slip <= tolerance))[0]]


def holding_part(table, in_middle, hold=HOLD_V, tolerance=DC_TOLERANCE_V):
    """The sweep up to its last point before the loop let in move more than hold from in_middle.

    The deck stops one point past that, so a sweep that never let go did not reach the top of out_fast. Every
    point kept must be at a dc operating point.
    """
    off = off_dc_points(table, tolerance)
    valid = np.ones(table["in_v"].size, dtype=bool)
    valid[off] = False
    moved = np.abs(table["in_v"] - in_middle)
    middle = int(np.argmin(np.where(valid, moved, np.inf)))
    beyond = np.nonzero(valid[middle:] & (moved[middle:] > hold))[0]
    if beyond.size == 0:
        raise HeadroomError(f"in stayed within {hold * 1e3:g} mV to the end of the sweep, so the top was not reached")
    stop = middle + int(beyond[0])
    if stop < 2:
        raise HeadroomError("the loop let go of in below mid-range")
    late = [index for index in off if index < stop]
    if late:
        raise HeadroomError(f"sweep points {late} are not at a dc operating point")
    return {name: values[:stop] for name, values in table.items()}


def deck(crossing):
    """The headroom deck with this crossing's kit header and the schematic cells."""
    lines = (spice.ROOT / DECK).read_text().split("\n")
    body = [line for line in lines[1:] if not re.match(r"\s*\.(include|lib)\b|\s*\.end\s*$", line, re.IGNORECASE)]
    header = corners.header(crossing)
    # the crossing's parameters must win over the deck's defaults
    parameters = [line for line in header.split("\n") if line.lower().startswith(".param")]
    parts = [lines[0], header, corners.netlist(CELLS), *body, *parameters, ".end"]
    return "\n".join(parts) + "\n"


def sweep(label, crossing):
    folder = FOLDER / label
    environment = corners.spiceinit(folder)
    (folder / "headroom.txt").unlink(missing_ok=True)
    log = spice.run(deck(crossing), folder, "headroom", environment)
    found = spice.figures(log)
    missing = [name for name in ("vref_v", "in_middle_v", "sweep_retries") if name not in found]
    if missing:
        raise HeadroomError(f"{label}: the deck printed no {', '.join(missing)}")
    table = holding_part(spice.read_table(folder / "headroom.txt"), found["in_middle_v"])
    level = table["out_fast"]
    low, high = good_range(level, table["gain_db"], table["error_v"])
    gain_low, gain_high = good_range(level, table["gain_db"], table["error_v"], max_error=np.inf)
    error_low, error_high = good_range(level, table["gain_db"], table["error_v"], min_gain_db=-np.inf)
    return {"vref_v": found["vref_v"], "low_v": low, "high_v": high, "top_v": float(level.max()),
            "retries": found["sweep_retries"], "gain_low_v": gain_low, "gain_high_v": gain_high,
            "error_low_v": error_low, "error_high_v": error_high}


def main():
    with ThreadPoolExecutor(max_workers=len(CROSSINGS)) as pool:
        futures = {label: pool.submit(sweep, label, crossing) for label, crossing in CROSSINGS.items()}
    failures = []
    for label, future in futures.items():
        crossing = CROSSINGS[label]
        try:
            result = future.result()
        except (corners.CornerError, spice.SimulationError, HeadroomError) as error:
            failures.append(f"{label}: {error}")
            continue
        print(f"* {crossing.mos}, rppd {crossing.res}, MIM {crossing.cap}, {crossing.temp:g} C, "
              f"AVDD {crossing.vdd:g} V, DVDD {crossing.dvdd:g} V (schematic)")
        for name, value in result.items():
            print(f"{label}_{name} = {value:.4f}")
    if failures:
        sys.exit("headroom sweep failed:\n" + "\n".join(failures))


if __name__ == "__main__":
    main()
