"""The front end at its operating point and after a supply ramp from zero, at the crossings whose runs need the ramp."""

import sys

from . import corners, crossings, spice

DECK = "benches/power_up.sp"
FOLDER = spice.ROOT / "build" / "power_up"
CASES = (crossings.CROSSINGS[0], crossings.CROSSINGS[2])
VOLTAGES = ("in_v", "vref_v", "vth_v", "vpre_v", "out_fast_v")
# a latched block or a bias at zero current moves these by volts; the reference's power-up bypass, still
# closed 30 us after the ramp, leaves them about 10 mV above the operating point
SAME_V = 0.05
SAME_SUPPLY = 0.05


class PowerUpError(ValueError):
    pass


def states(figures):
    """({name: value at the operating point}, {name: value after the ramp}) for the nodes and the supply current."""
    names = (*VOLTAGES, "supply_ua")
    missing = [f"{prefix}_{name}" for prefix in ("op", "ramp") for name in names if f"{prefix}_{name}" not in figures]
    if missing:
        raise PowerUpError(f"the run printed no {', '.join(missing)}")
    return ({name: figures[f"op_{name}"] for name in names}, {name: figures[f"ramp_{name}"] for name in names})


def difference(operating, ramped):
    """(node whose two states differ most, that difference in V, relative supply current difference)."""
    node = max(VOLTAGES, key=lambda name: abs(ramped[name] - operating[name]))
    if operating["supply_ua"] <= 0:
        raise PowerUpError(f"the operating point draws {operating['supply_ua']} uA")
    supply = abs(ramped["supply_ua"] - operating["supply_ua"]) / operating["supply_ua"]
    return node, ramped[node] - operating[node], supply


def same(node_difference, supply_difference):
    return abs(node_difference) <= SAME_V and supply_difference <= SAME_SUPPLY


def ramped_state(figures):
    """The state after the ramp alone, for a run whose operating point failed."""
    names = (*VOLTAGES, "supply_ua")
    missing = [f"ramp_{name}" for name in names if f"ramp_{name}" not in figures]
    if missing:
        raise PowerUpError(f"the run printed no {', '.join(missing)}")
    return {name: figures[f"ramp_{name}"] for name in names}


def run(crossing, cells):
    """({node: operating point} or None where Newton and its fallback failed, {node: after the ramp})."""
    folder = FOLDER / crossings.label(crossing)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(corners.netlist(cells, corners.DRAWN))
    environment = {**corners.spiceinit(folder), **crossings.variables(crossing, folder)}
    try:
        log = spice.run(crossings.deck(DECK, crossing, folder, cells), folder, "run", environment)
    except spice.SimulationError:
        # the ramp runs first, so its figures are in the log of a run whose operating point failed
        return None, ramped_state(spice.figures((folder / "run.log").read_text()))
    if crossings.FALLBACK in log:
        return None, ramped_state(spice.figures(log))
    return states(spice.figures(log))


def main():
    cells, _ = crossings.configuration()
    print("* front end in reset at zero sensor current: the operating point against 30 us after a 10 us supply ramp")
    differing, failed = 0, 0
    for crossing in CASES:
        try:
            operating, ramped = run(crossing, cells)
            if operating is not None:
                node, moved, supply = difference(operating, ramped)
        except (PowerUpError, crossings.CrossingError, corners.CornerError, spice.SimulationError, OSError) as error:
            sys.exit(f"power-up at {crossings.label(crossing)} failed: {error}")
        if operating is None:
            failed += 1
            values = ", ".join(f"{name} {ramped[name]:.4f}" for name in (*VOLTAGES, "supply_ua"))
            print(f"{crossings.label(crossing)}: no operating point; after the ramp {values}")
            continue
        verdict = "same state" if same(moved, supply) else "SECOND STATE"
        differing += verdict != "same state"
        values = ", ".join(f"{name} {operating[name]:.4f} / {ramped[name]:.4f}" for name in (*VOLTAGES, "supply_ua"))
        print(f"{crossings.label(crossing)}: {values}; largest difference {node} {moved * 1e3:+.1f} mV, "
              f"supply {supply * 100:.2f} %: {verdict}")
    if differing or failed:
        sys.exit(f"power-up: {differing} crossings reach a second state, {failed} have no operating point")


if __name__ == "__main__":
    main()
