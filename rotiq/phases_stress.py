"""Terminal voltages of the phases block's 3.3 V devices and of the switch gates that it drives."""

import os
import sys
from pathlib import Path

import numpy as np

from . import spice, stress, waveform

BLOCK = "phases"
DECK = "run.sp"
CELLS = "cells.spice"
TABLE = "phases_stress.txt"


def block_instance(text):
    """Name of the one top-level instance of the phases block."""
    _, top = stress.subcircuits(text)
    names = [words[0] for words in top if words[0].startswith("x")
             and [word for word in words[1:] if "=" not in word][-1:] == [BLOCK]]
    if len(names) != 1:
        raise stress.StressError(f"the deck holds {len(names)} instances of {BLOCK}, not one")
    return names[0]


def split(text):
    """(devices of the block, devices whose gate the block drives, every node of the block)."""
    instance = block_instance(text)
    prefix = instance + "."
    devices = stress.flatten(text)
    block = [device for device in devices if device.name.startswith(prefix)]
    if not block:
        raise stress.StressError(f"{instance} holds no 3.3 V device")
    driven = {device.d for device in block}
    loads = [device for device in devices if not device.name.startswith(prefix) and device.g in driven]
    if not loads:
        raise stress.StressError(f"no 3.3 V device outside {instance} has its gate on an output of the block")
    nodes = {node for name, _, found in stress.elements(text) if name.startswith(prefix) for node in found}
    return block, loads, sorted(nodes)


def outputs_switch(loads, table, supply):
    """Raises unless every node that gates a load crosses half the supply both ways."""
    for node in sorted({device.g for device in loads}):
        value = stress.voltage(table, node)
        for edge in ("rise", "fall"):
            if waveform.crossings(table["time"], value, supply / 2, edge).size == 0:
                raise stress.StressError(f"output {node} never made a {edge} across {supply / 2:g} V")


def node_range(nodes, table):
    """(lowest, highest) voltage of these nodes over the run."""
    values = [stress.voltage(table, node) for node in nodes]
    return float(min(np.min(value) for value in values)), float(max(np.max(value) for value in values))


def worst(found):
    """(device name, pair, voltage) of the largest terminal voltage."""
    return max(((name, pair, value) for name, pairs in found.items() for pair, value in pairs.items()),
               key=lambda entry: (entry[2], entry[0], entry[1]))


def measure(folder, supply):
    folder = Path(folder)
    for name in (DECK, CELLS):
        if not (folder / name).is_file():
            raise stress.StressError(f"{folder / name} does not exist")
    text = stress.flat_text((folder / DECK).read_text(), (folder / CELLS).read_text())
    block, loads, nodes = split(text)
    table = spice.read_table(folder / TABLE)
    if not np.allclose(stress.voltage(table, "avdd"), supply, atol=1e-3):
        raise stress.StressError(f"avdd is not held at {supply:g} V over the run")
    outputs_switch(loads, table, supply)
    found = stress.stress(block + loads, table)
    low, high = node_range(nodes, table)
    return found, low, high, len(block), len(loads)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        found, low, high, block, loads = measure(folder, supply)
    except (KeyError, ValueError, spice.SimulationError, waveform.MeasurementError) as error:
        sys.exit(f"phases stress measurement failed: {error}")
    name, pair, value = worst(found)
    print(f"* {block} devices of the block and {loads} switch gates at AVDD {supply:g} V, "
          f"largest {pair} at {name}")
    print(f"stress_v = {value:.4f}")
    print(f"node_low_v = {low:.4f}")
    print(f"node_high_v = {high:.4f}")


if __name__ == "__main__":
    main()
