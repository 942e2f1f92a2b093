"""Gate-oxide and junction stress of the 3.3 V devices at AVDD 3.6 V, over reset and one removal event."""

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import corners, event, spice, waveform

DECK = "benches/stress.sp"
CELLS = ("bias", "integrator", "replica", "removal", "phases", "comparator")
SUBCIRCUITS = ("ip/frontend.sp", "ip/channel.sp", "ip/sequencer_cosim.sp")
FOLDER = spice.ROOT / "build" / "stress"
CONDITIONS = {
    "ff_hot": corners.Crossing("ff", "bcs", "bcs", 85, 3.6, 1.32),
    "tt_3v6": corners.Crossing("tt", "typ", "typ", 27, 3.6, 1.32),
}
STOP = 1.5e-6
RATING_V = 3.3
WORST = 6

HIGH_VOLTAGE = ("sg13_hv_nmos", "sg13_hv_pmos")
# kit devices, and the stdcells' antenna diodes, end the expansion
LEAF = re.compile(r"^(sg13_\w+|rppd|rsil|rhigh|cap_\w+|dantenna|dpantenna)$")
GROUND = ("0", "gnd")
PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b"), "vds": ("d", "s"), "vdb": ("d", "b"),
         "vsb": ("s", "b")}
GATE = ("vgs", "vgd", "vgb")
# nodes of the element lines other than instances; the XSPICE lines connect only through the stdcell buffers
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2}


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str


# flattening

def logical_lines(text):
    """Lines of a netlist with continuations joined, comments dropped and the case lowered."""
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError("the netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """({name: (ports, body lines)}, top-level lines) of a netlist."""
    found, top, current, control = {}, [], None, False
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends without a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return found, top


def elements(text):
    """(name, model, nodes) of every element of the netlist, expanded through its subcircuits, with the
    hierarchical names that ngspice gives them; model is the subcircuit or kit device of an instance, else None."""
    definitions, top = subcircuits(text)
    found = []

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise StressError(f"subcircuits nest deeper than 20 levels at {prefix}")
        for words in lines:
            kind, name = words[0][0], prefix + words[0]
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            if kind == "x":
                if len(positional) < 2:
                    raise StressError(f"instance {name} names no subcircuit")
                model, local = positional[-1], positional[:-1]
            elif kind in TERMINALS:
                model, local = None, positional[:TERMINALS[kind]]
                if len(local) < TERMINALS[kind]:
                    raise StressError(f"{name} has fewer than {TERMINALS[kind]} nodes")
            else:
                continue
            nodes = [node if node in GROUND else mapping.get(node, prefix + node) for node in local]
            if model in definitions:
                ports, body = definitions[model]
                if len(ports) != len(nodes):
                    raise StressError(f"{name} connects {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                expand(body, name + ".", dict(zip(ports, nodes)), depth + 1)
            elif model is None or model in HIGH_VOLTAGE or LEAF.match(model):
                found.append((name, model, nodes))
            else:
                raise StressError(f"{name} uses {model}, which is neither a subcircuit of the netlist nor a kit device")

    expand(top, "", {}, 0)
    return found


def flatten(text):
    """Every sg13_hv_nmos and sg13_hv_pmos of the netlist, with its hierarchical name and node names."""
    devices = []
    for name, model, nodes in elements(text):
        if model in HIGH_VOLTAGE:
            if len(nodes) != 4:
                raise StressError(f"{name} has {len(nodes)} nodes, not four")
            devices.append(Device(name, model, *nodes))
    if not devices:
        raise StressError("the netlist holds no 3.3 V device")
    return devices


def circuit_nodes(text):
    """Every node of the expanded netlist but ground, in the order first met."""
    found = {}
    for _, _, nodes in elements(text):
        found.update((node, None) for node in nodes if node not in GROUND)
    return list(found)


# stress

def voltage(table, node):
    if node in GROUND:
        return np.zeros_like(table["time"])
    for name in (node, f"v({node})"):
        if name in table:
            return table[name]
    raise StressError(f"the run saved no voltage of node {node}")


def stress(devices, table):
    """{device name: {pair: largest |v| over the run}} for the pairs of PAIRS."""
    if "time" not in table or table["time"].size < 2:
        raise StressError("the run saved no time points")
    found = {}
    for device in devices:
        values = {terminal: voltage(table, getattr(device, terminal)) for terminal in "dgsb"}
        found[device.name] = {}
        for pair, (first, second) in PAIRS.items():
            largest = float(np.max(np.abs(values[first] - values[second])))
            if not np.isfinite(largest):
                raise StressError(f"{device.name}: {pair} is not finite")
            found[device.name][pair] = largest
    return found


def gate(values):
    return max(values[pair] for pair in GATE)


def ranked(found, key=gate):
    """Device names from the most stressed down."""
    return sorted(found, key=lambda name: (-key(found[name]), name))


def over(found, limit=RATING_V):
    return sum(1 for values in found.values() if gate(values) > limit)


def one_event(table, dvdd, stop):
    """Raises unless an event started after reset, its dump opened and closed, and precharge closed again."""
    clock, half = table["time"], dvdd / 2
    pre, dump = voltage(table, "xchannel.pre"), voltage(table, "xchannel.dump")
    starts = waveform.crossings(clock, pre, half, "fall")
    starts = starts[starts > event.RESET]
    if starts.size == 0:
        raise StressError(f"no event started before {stop * 1e6:g} us")
    closes = waveform.crossings(clock, dump, half, "fall")
    closes = closes[closes > starts[0]]
    ends = waveform.crossings(clock, pre, half, "rise")
    ends = ends[ends > starts[0]]
    if closes.size == 0 or ends.size == 0 or ends[0] < closes[0]:
        raise StressError(f"the event that started at {starts[0] * 1e6:.3f} us did not finish by "
                          f"{stop * 1e6:g} us")
    return float(starts[0])


# runs

def flat_text(body, cells):
    """Deck lines and cells with their includes replaced by the kit's stdcells, for flattening; the kit's model
    libraries are not needed."""
    parts = [body, cells, corners.STDCELLS.read_text()]
    return "\n".join(re.sub(r"(?im)^\s*\.(include|lib)\b.*$", "", part) for part in parts)


def deck(folder, crossing):
    """The stress deck at this crossing with every circuit node saved, and its 3.3 V devices."""
    header, cells = corners.header(crossing), corners.netlist(CELLS, corners.DRAWN)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    body = [spice.project_file(name, folder) for name in SUBCIRCUITS]
    lines = spice.project_file(DECK, folder).split("\n")
    kept = [line for line in lines[1:] if not re.match(r"\s*\.include\b|\s*\.end\s*$", line, re.IGNORECASE)]
    body.append("\n".join(kept))
    # the crossing's parameters must win over the deck's defaults
    parameters = [line for line in header.split("\n") if line.lower().startswith(".param")]
    parameters.append(f".param t_stop={STOP:g}")

    # the models' internal nodes are left out, since .save all writes 2000 columns
    flat = flat_text("\n".join(body), cells)
    devices, nodes = flatten(flat), circuit_nodes(flat)
    saves = [".save " + " ".join(f"v({node})" for node in nodes[index:index + 6]) for index in range(0, len(nodes), 6)]
    title = f"* rotiq stress run at {crossing.name}"
    parts = [title, ".include header.spice", ".include cells.spice", *body, *saves, *parameters, ".end"]
    return "\n".join(parts) + "\n", devices


def simulate(label, crossing):
    began = time.monotonic()
    folder = FOLDER / label
    shutil.rmtree(folder, ignore_errors=True)
    environment = corners.spiceinit(folder)
    text, devices = deck(folder, crossing)
    spice.run(text, folder, "stress", environment)
    table = spice.read_table(folder / "stress.txt")
    started = one_event(table, crossing.dvdd, STOP)
    found = stress(devices, table)
    write_table(devices, found, folder / "devices.csv")
    return devices, found, started, time.monotonic() - began


def write_table(devices, found, path):
    models = {device.name: device for device in devices}
    with open(path, "w") as table:
        table.write("device,model,drain,gate,source,bulk," + ",".join(PAIRS) + "\n")
        for name in ranked(found):
            device = models[name]
            values = ",".join(f"{found[name][pair]:.4f}" for pair in PAIRS)
            table.write(f"{name},{device.model},{device.d},{device.g},{device.s},{device.b},{values}\n")


def figures(label, devices, found, supply):
    models = {device.name: device for device in devices}
    # 10 mV above the supply keeps the devices that only swing rail to rail out of the second count
    lines = [f"{label}_devices = {len(found)}",
             f"{label}_gate_over_{RATING_V:g}v = {over(found)}",
             f"{label}_gate_over_avdd = {over(found, supply + 0.01)}"]
    for pair in PAIRS:
        name = ranked(found, key=lambda values: values[pair])[0]
        lines.append(f"{label}_{pair}_max_v = {found[name][pair]:.4f}")
        lines.append(f"* {label}: largest |{pair}| at {name} ({models[name].model})")
    for rank, name in enumerate(ranked(found)[:WORST], 1):
        values, device = found[name], models[name]
        lines.append(f"* {label} gate rank {rank}: {name} ({device.model}, gate {device.g}) "
                     + ", ".join(f"{pair} {values[pair]:.3f}" for pair in ("vgs", "vgd", "vgb", "vds")) + " V")
    return lines


def main():
    began = time.monotonic()
    with ThreadPoolExecutor(len(CONDITIONS)) as pool:
        futures = {label: pool.submit(simulate, label, crossing) for label, crossing in CONDITIONS.items()}
    print(f"* stress over reset and one removal event at 1 uA, channel with the removal and replica extracted, "
          f"{RATING_V:g} V rating, runs in {FOLDER.relative_to(spice.ROOT)}")
    failures = []
    for label, future in futures.items():
        crossing = CONDITIONS[label]
        try:
            devices, found, started, seconds = future.result()
        except (corners.CornerError, spice.SimulationError, waveform.MeasurementError, StressError, OSError) as error:
            failures.append(f"{label}: {error}")
            continue
        print(f"* {label}: {crossing.mos}, rppd {crossing.res}, MIM {crossing.cap}, {crossing.temp:g} C, "
              f"AVDD {crossing.vdd:g} V, DVDD {crossing.dvdd:g} V, event at {started * 1e6:.3f} us, {seconds:.0f} s")
        print("\n".join(figures(label, devices, found, crossing.vdd)))
    print(f"* wall time {time.monotonic() - began:.0f} s")
    if failures:
        sys.exit("stress failed:\n" + "\n".join(failures))


if __name__ == "__main__":
    main()
