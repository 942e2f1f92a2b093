"""Trim reach: the core with the bias at every crossing, the packet at three codes and the code each crossing needs."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import corners, spice, trim

DECK = "benches/core.sp"
CODES = (0, trim.MIDDLE, 31)
NEIGHBOURS = (7, 8, trim.MIDDLE - 1, trim.MIDDLE + 1, 15, 16)
WORKERS = 6


class ReachError(ValueError):
    pass


def needed_code(packets, target=trim.TARGET):
    """Code that brings the packet to target, from {code: packet}, interpolated and extrapolated linearly."""
    if len(packets) < 2:
        raise ReachError("the code search needs the packet at two codes at least")
    codes = np.array(sorted(packets), dtype=float)
    values = np.array([packets[int(code)] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ReachError(f"a packet is not a positive number: {dict(zip(codes, values))}")
    if np.any(np.diff(values) <= 0):
        raise ReachError(f"the packet does not grow with the code: {dict(zip(codes.astype(int), values))}")
    if target <= values[0]:
        low, high = 0, 1
    elif target >= values[-1]:
        low, high = len(codes) - 2, len(codes) - 1
    else:
        high = int(np.searchsorted(values, target))
        low = high - 1
    slope = (values[high] - values[low]) / (codes[high] - codes[low])
    return float(codes[low] + (target - values[low]) / slope)


def margin(code, top=31):
    """Distance of a needed code inside the reach 0 to top, in codes; negative outside it."""
    return float(min(code, top - code))


def spread_pct(values):
    """Half the peak-to-peak of values, in percent of their mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ReachError("the spread needs two positive values at least")
    return float((values.max() - values.min()) / 2 / values.mean() * 100)


def step_ratios(packets):
    """Each step between neighbouring codes in packets, over the mean step from code 0 to 31."""
    if 0 not in packets or 31 not in packets:
        raise ReachError("the mean step needs the packet at codes 0 and 31")
    mean = (packets[31] - packets[0]) / 31
    if mean <= 0:
        raise ReachError("the packet does not grow from code 0 to 31")
    return {code: (packets[code + 1] - packets[code]) / mean for code in sorted(packets) if code + 1 in packets}


def body():
    """The core deck without its title, includes, code and control section."""
    text = (spice.ROOT / DECK).read_text()
    text = re.sub(r"(?is)^\.control.*?^\.endc\s*$", "", text, flags=re.MULTILINE)
    lines = text.split("\n")[1:]
    # the crossing's header sets vdd and dvdd
    keep = [line for line in lines if not re.match(r"\s*(\.include\b|\.end\s*$|\.param\s+(code|vdd)=)", line, re.IGNORECASE)]
    return "\n".join(keep)


def deck(crossing, netlist, code):
    return "\n".join([
        f"* rotiq trim reach at {crossing.name}, code {code}",
        corners.header(crossing),
        f".include {netlist}",
        body(),
        f".param code={code} spacing=50u in_offset=0 t_first=1u",
        ".tran 0.5n 1.35u",
        ".control",
        "run",
        "meas tran charge integ i(vmeasure) from=1.0u to=1.3u",
        "let shift = v(in)-v(vpre)",
        "meas tran level_shift find shift at=0.99u",
        "let q_fc = charge*1e15",
        "let v_ls = level_shift",
        "print q_fc v_ls",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, crossing, netlist, code):
    """(packet in C, V_ls in V) of one event at this crossing and code."""
    run_folder = Path(folder) / crossing.name / f"code{code}"
    environment = corners.spiceinit(run_folder)
    log = spice.run(deck(crossing, netlist, code), run_folder, "reach", environment)
    values = spice.figures(log)
    if "q_fc" not in values or "v_ls" not in values:
        raise spice.SimulationError(f"{run_folder}: the run printed no packet or level shift")
    return values["q_fc"] * 1e-15, values["v_ls"]


def main():
    try:
        _, netlist, folder = spice.environment()
        crossings = corners.crossings()
        sign_off = [corners.sign_off_corner(name) for name in ("tt", "ss_cold", "ss_hot", "ff_hot")]
        jobs = [(crossing, code) for crossing in crossings for code in CODES]
        jobs += [(crossing, code) for crossing in sign_off for code in NEIGHBOURS]
        with ThreadPoolExecutor(min(WORKERS, os.cpu_count() or 1)) as pool:
            results = list(pool.map(lambda job: simulate(folder, job[0], netlist, job[1]), jobs))
        table = {}
        for (crossing, code), (packet, shift) in zip(jobs, results):
            table.setdefault(crossing, {})[code] = (packet, shift)

        rows = []
        for crossing in crossings:
            packets = {code: table[crossing][code][0] for code in CODES}
            code = needed_code(packets)
            rows.append((crossing, packets[trim.MIDDLE], table[crossing][trim.MIDDLE][1], code, margin(code)))
        worst = min(rows, key=lambda row: row[4])
        ratios = {}
        for crossing in sign_off:
            packets = {code: value[0] for code, value in table[crossing].items()}
            ratios[crossing] = step_ratios(packets)
    except (ReachError, corners.CornerError, spice.SimulationError) as error:
        sys.exit(f"trim reach failed: {error}")

    (Path(folder) / "trim_reach.txt").write_text("crossing q_typical_fc v_ls_v needed_code margin_lsb\n" + "".join(
        f"{row[0].name} {row[1] * 1e15:.3f} {row[2]:.4f} {row[3]:.2f} {row[4]:.2f}\n" for row in rows))
    print(f"* trim reach over {len(crossings)} crossings of the core with the bias, typical code {trim.MIDDLE}")
    packets = [row[1] for row in rows]
    shifts = [row[2] for row in rows]
    typical = rows[0]
    print(f"q_typical_fc = {typical[1] * 1e15:.3f}")
    print(f"code_typical = {typical[3]:.2f}")
    print(f"q_min_fc = {min(packets) * 1e15:.3f}")
    print(f"q_max_fc = {max(packets) * 1e15:.3f}")
    print(f"spread_pct = {spread_pct(packets):.3f}")
    print(f"v_ls_min_v = {min(shifts):.4f}")
    print(f"v_ls_max_v = {max(shifts):.4f}")
    print(f"v_ls_spread_pct = {spread_pct(shifts):.3f}")
    print(f"* worst crossing {worst[0].name}: needs code {worst[3]:.2f}")
    print(f"margin_lsb = {worst[4]:.3f}")
    for crossing, steps in ratios.items():
        text = ", ".join(f"{code}-{code + 1}: {value:.3f}" for code, value in steps.items())
        print(f"* steps over the mean step at {crossing.name}: {text}")
    every = [value for steps in ratios.values() for value in steps.values()]
    print(f"step_ratio_min = {min(every):.3f}")
    print(f"step_ratio_max = {max(every):.3f}")


if __name__ == "__main__":
    main()
