"""Packet against the input node level, with the replica's input follower on in and with it on vref."""

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import corners, spice, waveform  # noqa: E402

DECK = "benches/fixed_precharge.sp"
CELLS = ("bias", "phases", "removal")
FOLDER = spice.ROOT / "build" / "fixed_precharge"
PLOT = spice.ROOT / "doc" / "plots" / "fixed_precharge.png"
CORNER = "tt"
CIRCUITS = ("extracted", "schematic", "fixed")

# the deck's eight levels, in the order that it steps through them
LEVELS = (-200e-3, -100e-3, -50e-3, 0.0, 2.3e-3, 50e-3, 100e-3, 200e-3)
DWELL = 8e-6
# precharge opens this long before each level ends, and the packet window closes before the next step
EVENT_BEFORE_END = 400e-9
WINDOW = 300e-9

# the held node settles through rppd onto 5 pF, so v_ls is read twice before each event.
# 0.5 mV of v_ls is about 0.14 fC of packet, so ripple of a few hundred microvolts from the bias
# block passes while a held node that has not settled does not.
SETTLE_SPAN = 1e-6
SETTLE_V = 0.5e-3
FLAT_PAIR = (0.0, 2.3e-3)

SUBCKT = re.compile(r"^\.subckt\s+replica\s+avdd avss in vpre vth ib_gm ib_flat[ \t]*$", re.IGNORECASE | re.MULTILINE)
ENDS = re.compile(r"^\.ends\s+replica[ \t]*$", re.IGNORECASE | re.MULTILINE)
FOLLOWER = re.compile(r"^(xfollow_in\s+avdd\s+)in(\s+shift_a\s)", re.IGNORECASE | re.MULTILINE)


class FixedPrechargeError(ValueError):
    pass


# replica under test

def _replace_once(pattern, replacement, text, what):
    result, count = pattern.subn(replacement, text)
    if count != 1:
        raise FixedPrechargeError(f"the replica netlist holds {count} {what}, not exactly one")
    return result


def fixed_replica(text):
    """The schematic replica as replica_under_test with a vref port and the input follower's gate on it."""
    text = _replace_once(SUBCKT, ".subckt replica_under_test avdd avss in vpre vth ib_gm ib_flat vref", text,
                         "replica subcircuit line")
    text = _replace_once(ENDS, ".ends replica_under_test", text, "end of the replica subcircuit")
    return _replace_once(FOLLOWER, r"\1vref\2", text, "xfollow_in line with its gate on in")


def wrapped_replica(text):
    """A replica netlist as it is, behind a replica_under_test that leaves its vref port open."""
    if len(SUBCKT.findall(text)) != 1:
        raise FixedPrechargeError("the replica netlist does not define the replica subcircuit exactly once")
    wrapper = [".subckt replica_under_test avdd avss in vpre vth ib_gm ib_flat vref",
               "xreplica avdd avss in vpre vth ib_gm ib_flat replica",
               ".ends replica_under_test"]
    return text.rstrip("\n") + "\n\n" + "\n".join(wrapper) + "\n"


def replica(circuit):
    if circuit == "extracted":
        path = corners.EXTRACTED / "replica.spice"
        if not path.is_file():
            raise corners.CornerError(f"{path} does not exist")
        return wrapped_replica(path.read_text())
    schematic = (spice.ROOT / "ip" / "replica.sp").read_text()
    if circuit == "schematic":
        return wrapped_replica(schematic)
    if circuit == "fixed":
        return fixed_replica(schematic)
    raise FixedPrechargeError(f"no circuit {circuit!r}")


def deck(circuit, crossing):
    text = (spice.ROOT / DECK).read_text()
    steps = set(re.findall(r"\{(level\d+)\}", text))
    if len(steps) != len(LEVELS):
        raise FixedPrechargeError(f"{DECK} steps through {len(steps)} levels, not {len(LEVELS)}")
    lines = text.split("\n")
    body = [line for line in lines[1:] if not re.match(r"\s*\.(include|lib)\b|\s*\.end\s*$", line, re.IGNORECASE)]
    header = corners.header(crossing)
    # the crossing's parameters must win over the deck's defaults
    parameters = [line for line in header.split("\n") if line.lower().startswith(".param")]
    levels = " ".join(f"level{index}={level:.6g}" for index, level in enumerate(LEVELS))
    parameters += [f".param dwell={DWELL:g} {levels}"]
    parts = [lines[0], header, corners.netlist(CELLS, corners.DRAWN), replica(circuit), *body, *parameters, ".end"]
    return "\n".join(parts) + "\n"


# measurement

def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoidal over the samples with both ends interpolated."""
    time, current = (np.asarray(values, dtype=float) for values in (time, current))
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise FixedPrechargeError("time and current must be one-dimensional and of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) < 0):
        raise FixedPrechargeError("time or current holds a value that is not finite, or time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise FixedPrechargeError(f"the window {start:g} to {stop:g} s is empty or outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def event_starts(count, dwell=DWELL):
    return [(index + 1) * dwell - EVENT_BEFORE_END for index in range(count)]


def measure(table, levels=LEVELS, dwell=DWELL):
    """One row for each level: in, v_ls before the event, its drift over SETTLE_SPAN, and the packet."""
    for name in ("time", "v(in)", "v(vpre)", "i(vmeasure)"):
        if name not in table:
            raise FixedPrechargeError(f"the run wrote no {name}")
    clock, level_in, shift = table["time"], table["v(in)"], table["v(in)"] - table["v(vpre)"]
    rows = []
    for offset, start in zip(levels, event_starts(len(levels), dwell)):
        v_ls = waveform.value_at(clock, shift, start - 10e-9)
        drift = v_ls - waveform.value_at(clock, shift, start - 10e-9 - SETTLE_SPAN)
        packet = charge(clock, table["i(vmeasure)"], start, start + WINDOW)
        rows.append({"offset_v": offset, "in_v": waveform.value_at(clock, level_in, start - 10e-9), "v_ls_v": v_ls,
                     "drift_v": drift, "packet_c": packet})
    return rows


def unsettled(rows, limit=SETTLE_V):
    """Offsets of the rows whose v_ls still moved more than limit over the span before the event."""
    return [row["offset_v"] for row in rows if not abs(row["drift_v"]) <= limit]


def change_per_100mv(offsets, packets):
    """Slope of a least-squares line through packet against offset, for 100 mV."""
    offsets, packets = (np.asarray(values, dtype=float) for values in (offsets, packets))
    if offsets.ndim != 1 or offsets.shape != packets.shape or np.unique(offsets).size < 2:
        raise FixedPrechargeError("offsets and packets must be one-dimensional, of equal length, at two levels or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(packets))):
        raise FixedPrechargeError("an offset or a packet is not finite")
    return float(np.polyfit(offsets, packets, 1)[0] * 0.1)


def flatness(rows, pair=FLAT_PAIR):
    """Flatness in percent between the packets at the two offsets of pair."""
    found = {row["offset_v"]: row["packet_c"] for row in rows}
    missing = [offset for offset in pair if offset not in found]
    if missing:
        raise FixedPrechargeError(f"no row at {', '.join(f'{offset * 1e3:g} mV' for offset in missing)}")
    return waveform.flatness_pct([found[offset] for offset in pair])


def label(offset):
    text = f"{abs(offset) * 1e3:g}".replace(".", "p")
    return f"m{text}" if offset < 0 else f"p{text}" if offset > 0 else text


# runs

def simulate(circuit, crossing):
    began = time.monotonic()
    folder = FOLDER / circuit
    shutil.rmtree(folder, ignore_errors=True)
    environment = corners.spiceinit(folder)
    spice.run(deck(circuit, crossing), folder, "fixed_precharge", environment)
    rows = measure(spice.read_table(folder / "fixed_precharge.txt"))
    late = unsettled(rows)
    if late:
        raise FixedPrechargeError(f"{circuit}: v_ls moved more than {SETTLE_V * 1e3:g} mV in the last "
                                  f"{SETTLE_SPAN * 1e6:g} us before the event at "
                                  f"{', '.join(f'{offset * 1e3:g}' for offset in late)} mV")
    return rows, time.monotonic() - began


def figures(circuit, rows):
    lines = [f"{circuit}_q_{label(row['offset_v'])}mv_fc = {row['packet_c'] * 1e15:.3f}" for row in rows]
    offsets, packets = [row["offset_v"] for row in rows], [row["packet_c"] for row in rows]
    change = change_per_100mv(offsets, packets)
    middle = next(row for row in rows if row["offset_v"] == 0.0)
    # the same flatness from the line through every level, which the ripple moves far less
    step = (FLAT_PAIR[1] - FLAT_PAIR[0]) / 0.1
    lines += [f"{circuit}_v_ls_v = {middle['v_ls_v']:.5f}",
              f"{circuit}_change_per_100mv_fc = {change * 1e15:.3f}",
              f"{circuit}_change_per_100mv_pct = {change / middle['packet_c'] * 100:.3f}",
              f"{circuit}_flatness_0_2p3mv_pct = {flatness(rows):.4f}",
              f"{circuit}_flatness_fit_pct = {abs(change) * step / middle['packet_c'] * 100:.4f}",
              f"{circuit}_drift_max_uv = {max(abs(row['drift_v']) for row in rows) * 1e6:.2f}"]
    return lines, change


def write_table(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as table:
        table.write("circuit,offset_mv,in_v,v_ls_v,drift_uv,packet_fc\n")
        for circuit, rows in results.items():
            for row in rows:
                table.write(f"{circuit},{row['offset_v'] * 1e3:g},{row['in_v']:.6f},{row['v_ls_v']:.6f},"
                            f"{row['drift_v'] * 1e6:.3f},{row['packet_c'] * 1e15:.4f}\n")


def plot(results, path):
    styles = {"schematic": ("o-", "follower on in (schematic)"),
              "fixed": ("s-", "follower on vref (schematic)"),
              "extracted": ("x--", "follower on in (extracted)")}
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for circuit, rows in results.items():
        marker, name = styles[circuit]
        axes.plot([row["offset_v"] * 1e3 for row in rows], [row["packet_c"] * 1e15 for row in rows], marker,
                  label=name, markersize=4)
    axes.set_xlabel("input node offset from vref (mV)")
    axes.set_ylabel("packet (fC)")
    axes.set_title("packet against input node level, tt, removal extracted")
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    began = time.monotonic()
    try:
        crossing = corners.sign_off_corner(CORNER)
    except corners.CornerError as error:
        sys.exit(f"fixed precharge failed: {error}")
    with ThreadPoolExecutor(len(CIRCUITS)) as pool:
        futures = {circuit: pool.submit(simulate, circuit, crossing) for circuit in CIRCUITS}

    print(f"* fixed precharge at {CORNER}, removal extracted, {len(LEVELS)} levels of {DWELL * 1e6:g} us each, "
          f"runs in {FOLDER.relative_to(spice.ROOT)}")
    print("* fixed is the schematic replica with xfollow_in on vref; xfollow_th stays on in, since vth does not "
          "enter the packet")
    print("* the reference runs as the extracted and as the schematic replica, and fixed compares with the schematic")
    results, changes, failures = {}, {}, []
    for circuit, future in futures.items():
        try:
            rows, seconds = future.result()
            lines, changes[circuit] = figures(circuit, rows)
        except (corners.CornerError, spice.SimulationError, waveform.MeasurementError, FixedPrechargeError) as error:
            failures.append(f"{circuit}: {error}")
            continue
        results[circuit] = rows
        print("\n".join(lines))
        print(f"* {circuit} ran in {seconds:.0f} s")
    if "schematic" in changes and "fixed" in changes and changes["schematic"] != 0:
        print(f"fixed_over_schematic_change = {changes['fixed'] / changes['schematic']:.2f}")
    if failures:
        sys.exit("fixed precharge failed:\n" + "\n".join(failures))

    write_table(results, FOLDER / "packets.csv")
    plot(results, PLOT)
    print(f"* table in {(FOLDER / 'packets.csv').relative_to(spice.ROOT)}, plot in {PLOT.relative_to(spice.ROOT)}")
    print(f"* wall time {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    main()
