"""Packet drift over temperature with one trim at 27 C: the core with the bias at tt, AVDD 3.3 V, extracted."""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import corners, spice, trim, trim_reach

FOLDER = spice.ROOT / "build" / "drift"
TEMPERATURES = (-20, 0, 27, 50, 85)


def drift_pct(packets):
    """Half the peak-to-peak of {temperature: packet} over the packet at 27 C, in percent."""
    if 27 not in packets or len(packets) < 2 or any(not value > 0 for value in packets.values()):
        raise ValueError("the drift needs positive packets at 27 C and one other temperature")
    values = list(packets.values())
    return (max(values) - min(values)) / 2 / packets[27] * 100


def main():
    try:
        netlist = corners.netlist(("bias", "replica", "removal", "phases"), corners.DRAWN)
        FOLDER.mkdir(parents=True, exist_ok=True)
        (FOLDER / "cells.spice").write_text(netlist)
        crossings = {temp: corners.Crossing("tt", "typ", "typ", temp, 3.3, 1.2) for temp in TEMPERATURES}

        # trim at 27 C on the core, then the same code at every temperature
        room = crossings[27]
        packets = {code: trim_reach.simulate(FOLDER, room, FOLDER / "cells.spice", code)[0] for code in (trim.MIDDLE, 0, 31)}
        code = int(round(trim_reach.needed_code(packets)))
        with ThreadPoolExecutor(4) as pool:
            found = dict(zip(TEMPERATURES, pool.map(
                lambda temp: trim_reach.simulate(FOLDER, crossings[temp], FOLDER / "cells.spice", code), TEMPERATURES)))
    except (corners.CornerError, spice.SimulationError, trim_reach.ReachError) as error:
        sys.exit(f"drift failed: {error}")

    print(f"* packet at code {code}, trimmed at 27 C, tt, AVDD 3.3 V, core with the bias, removal and replica extracted")
    print(f"code = {code}")
    for temp, (packet, shift) in found.items():
        label = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"q_{label}c_fc = {packet * 1e15:.3f}")
        print(f"v_ls_{label}c_v = {shift:.4f}")
    print(f"drift_pct = {drift_pct({temp: value[0] for temp, value in found.items()}):.3f}")


if __name__ == "__main__":
    main()
