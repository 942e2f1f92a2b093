"""Each block's shortest bench once at the crossings of the specification's ranges that the sign-off corners leave out."""

import argparse
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, spice

FOLDER = spice.ROOT / "build" / "crossings"
WORKERS = 4
SEED = 1

CROSSINGS = (
    corners.Crossing("ff", "typ", "typ", 85, 3.0, 1.08),
    corners.Crossing("ss", "typ", "typ", -20, 3.6, 1.08),
    corners.Crossing("ss", "bcs", "wcs", 27, 3.3, 1.2),
    corners.Crossing("ff", "wcs", "bcs", 27, 3.3, 1.2),
    corners.Crossing("tt", "bcs", "wcs", 27, 3.3, 1.2),
    corners.Crossing("tt", "wcs", "bcs", 27, 3.3, 1.2),
)

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
LIB = re.compile(r"^\s*\.lib\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
KIT_CELLS = "sg13g2_stdcell.spice"
FALLBACK = "Note: Transient op started"
# where Newton fails, the operating point comes from the supplies ramped from zero over 10 us and held to 60 us,
# as the chip starts; ngspice's own fallback stops after 10 us without a ramp, with the vref filter still moving
POWER_UP = "optran 1 1 1 100n 60u 10u"


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    shown: tuple
    # startup begins from a supply at 0 V, so its operating point carries nothing into the figures
    dc_point: bool = True


BENCHES = (
    Bench("channel", ("charge_error_pct", "code", "q_pretrim_fc", "q_trimmed_fc", "count", "residual_fc",
                      "out_fast_low_v")),
    Bench("settle", ("time_ns", "step_v", "out_fast_peak_v", "start_over_threshold_mv")),
    Bench("noise", ("enc_e", "amplifier_e", "removal_e", "replica_e", "cf_eff_ff", "csw_trimmed_ff")),
    Bench("sequence", ("dump_ns", "gap_ns", "gap2_ns", "events", "overflow")),
    Bench("stability", ("phase_margin_deg", "pm_idle_deg", "pm_dump_deg", "pm_reset_deg", "ugf_idle_mhz",
                        "ugf_dump_mhz", "ugf_reset_mhz")),
    Bench("comparator", ("delay_ns", "delay_slow_ns", "hysteresis_mv", "supply_ua", "dvdd_ua")),
    Bench("replica", ("v_ls", "v_in", "v_pre", "vth_shift")),
    Bench("startup", ("time_us", "ib_int_ua", "ib_flat_ua", "vref_v", "supply_ua"), dc_point=False),
)


@dataclass
class Result:
    bench: str
    crossing: corners.Crossing
    figures: dict = field(default_factory=dict)
    failure: str = None
    ramped: list = field(default_factory=list)
    seconds: float = 0.0


def label(crossing):
    return f"{crossing.name}_{crossing.dvdd:g}V"


# configuration

def configuration(path=corners.CONFIG):
    """(library cells, {bench name: its entry}) of the sign-off configuration."""
    data = tomllib.loads(Path(path).read_text())
    return data["library"]["cells"], {entry["name"]: entry for entry in data.get("bench", [])}


def limit_rows(text):
    """{figure: [row, ...]} of a limits file, leaving out the mismatch rows, which a single run cannot stand for."""
    rows = {}
    for row in tomllib.loads(text).get("spec", []):
        figure = row.get("figure", "")
        if not re.fullmatch(r"\w+\.\w+", figure):
            raise CrossingError(f"row {row.get('name')!r} has no figure of the form BENCH.NAME")
        for key in ("min", "max"):
            if key in row and not (isinstance(row[key], (int, float)) and math.isfinite(row[key])):
                raise CrossingError(f"row {row['name']!r} has a {key} that is not a number")
        if "samples" not in row:
            rows.setdefault(figure, []).append(row)
    return rows


# judging

def limited(row):
    return row.get("min") is not None or row.get("max") is not None


def margin(value, row):
    """Distance of value inside the row's limits, in the figure's unit; negative when a limit is missed."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{value!r} is not a finite number")
    if not limited(row):
        raise CrossingError(f"row {row.get('name')!r} has no limit")
    low, high = row.get("min"), row.get("max")
    distances = [value - low] if low is not None else []
    if high is not None:
        # a negative figure under a lone max is a broken measurement, not a margin
        distances.append(high - value if low is not None or value >= 0 else value)
    return min(distances)


def verdict(value, row):
    """met or missed against the row, with stretch ahead of it on a stretch row, and None for a row without a limit."""
    if not limited(row):
        return None
    word = "met" if margin(value, row) >= 0 else "missed"
    return f"stretch {word}" if row.get("stretch") else word


def worst(values, row):
    """(key, value) of the entry of {key: value} with the least margin against the row."""
    if not values:
        raise CrossingError(f"no values to judge against row {row.get('name')!r}")
    key = min(values, key=lambda name: margin(values[name], row))
    return key, values[key]


def bounds(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else ""]
    return " ".join(part for part in parts if part) + unit


def line(result, rows):
    """One printed line of a run: its figures, each with the verdict of its rows, or why it failed."""
    parts = []
    for name, value in result.figures.items():
        judged = [f"{row['name']} {bounds(row)}: {verdict(value, row)}"
                  for row in rows.get(f"{result.bench}.{name}", []) if verdict(value, row)]
        parts.append(f"{name} = {value:.5g}" + (f" ({'; '.join(judged)})" if judged else ""))
    if result.ramped:
        parts.insert(0, f"operating point from the supply ramp in {', '.join(result.ramped)}")
    if result.failure:
        parts.insert(0, f"FAILED, {result.failure}")
    return f"{result.bench} at {label(result.crossing)}: {', '.join(parts)} [{result.seconds:.0f} s]"


def summary(results, rows):
    """Closing lines: the worst crossing of each row, every miss of a finished run, and every failed run."""
    finished = [result for result in results if not result.failure]
    lines = []
    for figure, found in sorted(rows.items()):
        bench, name = figure.split(".")
        values = {label(result.crossing): result.figures[name] for result in finished
                  if result.bench == bench and name in result.figures}
        for row in found:
            if values and limited(row):
                where, value = worst(values, row)
                lines.append(f"* worst against {row['name']} ({bounds(row)}): {value:.5g} at {where}")
    for result in finished:
        for name, value in result.figures.items():
            for row in rows.get(f"{result.bench}.{name}", []):
                if verdict(value, row) == "missed":
                    lines.append(f"* missed: {result.bench} at {label(result.crossing)}, {name} = {value:.5g} "
                                 f"against {row['name']} ({bounds(row)})")
    lines += [f"* started from the supply ramp: {result.bench} at {label(result.crossing)}, in {', '.join(result.ramped)}"
              for result in results if result.ramped]
    lines += [f"* failed: {result.bench} at {label(result.crossing)}, {result.failure}"
              for result in results if result.failure]
    return lines


# decks

def expand(name, folder, cells, title=True):
    """Lines of a project file with its model and cell includes dropped and every other project include inlined."""
    path = spice.ROOT / name
    lines = spice.project_file(name, folder).split("\n")
    kept = []
    for text in lines[1:] if title else lines:
        if LIB.match(text) or END.match(text):
            continue
        found = INCLUDE.match(text)
        if not found:
            kept.append(text)
            continue
        target = (path.parent / found.group(1)).resolve()
        if target.name == KIT_CELLS or target in {spice.ROOT / "ip" / f"{cell}.sp" for cell in cells}:
            continue
        if not target.is_file() or spice.ROOT not in target.parents:
            raise CrossingError(f"{name} includes {found.group(1)}, which is neither a cell nor a project file")
        kept += expand(str(target.relative_to(spice.ROOT)), folder, cells, title=False)
    return kept


def deck(name, crossing, folder, cells):
    """A bench deck as signoff lays it out: the kit header, the cells, the deck, and the crossing's parameters last."""
    header = corners.header(crossing, SEED)
    title = (spice.ROOT / name).read_text().split("\n", 1)[0]
    parameters = [text for text in header.split("\n") if text.lower().startswith(".param")]
    return "\n".join([title, header, ".include cells.spice", *expand(name, folder, cells), *parameters, ".end"]) + "\n"


# runs

def variables(crossing, folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": label(crossing), "SIGNOFF_PROCESS": crossing.mos,
            "SIGNOFF_VDD": f"{crossing.vdd:g}", "SIGNOFF_TEMP": f"{crossing.temp:g}", "SIGNOFF_SEED": str(SEED),
            "SIGNOFF_DVDD": f"{crossing.dvdd:g}"}


def script(command, folder, environment, log):
    """Run a post step or a command bench from the project root; returns its output, which also goes to log."""
    done = subprocess.run(shlex.split(command), cwd=spice.ROOT, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        reason = (done.stderr.strip() or done.stdout.strip() or "no output").split("\n")[-1]
        raise CrossingError(f"{command} exited with {done.returncode}: {reason}")
    return done.stdout


def fallbacks(folder):
    return sorted(path.name for path in Path(folder).glob("*.log") if FALLBACK in path.read_text(errors="replace"))


def simulate(bench, entry, crossing, cells, needed):
    folder = FOLDER / bench.name / label(crossing)
    shutil.rmtree(folder, ignore_errors=True)
    environment = {**corners.spiceinit(folder, [POWER_UP]), **variables(crossing, folder)}
    if "command" in entry:
        header, netlist = folder / "header.spice", folder / "cells.spice"
        header.write_text(corners.header(crossing, SEED))
        netlist.write_text(corners.netlist(entry["cell"], corners.DRAWN))
        environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
        figures = spice.figures(script(entry["command"], folder, environment, "run.log"))
    else:
        (folder / "cells.spice").write_text(corners.netlist(cells, corners.DRAWN))
        figures = spice.figures(spice.run(deck(entry["deck"], crossing, folder, cells), folder, "run", environment))
        if "post" in entry:
            figures.update(spice.figures(script(entry["post"], folder, environment, "post.log")))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise CrossingError(f"no {', '.join(missing)} printed")
    return {name: figures[name] for name in needed}, fallbacks(folder)


def job(bench, entry, crossing, cells, rows):
    began = time.monotonic()
    result = Result(bench.name, crossing)
    judged = [figure.split(".")[1] for figure in rows if figure.split(".")[0] == bench.name]
    needed = list(dict.fromkeys([*bench.shown, *judged]))
    try:
        result.figures, fell_back = simulate(bench, entry, crossing, cells, needed)
        # judged as any other run, and named in the summary
        if bench.dc_point and fell_back:
            result.ramped = fell_back
    except (CrossingError, corners.CornerError, spice.SimulationError, OSError, ValueError) as error:
        result.failure = str(error)
    result.seconds = time.monotonic() - began
    return result


def chosen_crossings(labels):
    """The crossings whose labels are given, or every one when none is."""
    if not labels:
        return list(CROSSINGS)
    known = {label(crossing): crossing for crossing in CROSSINGS}
    unknown = [name for name in labels if name not in known]
    if unknown:
        raise CrossingError(f"no crossing {', '.join(unknown)}; the crossings are {', '.join(known)}")
    return [known[name] for name in labels]


def main(names=None, labels=None):
    cells, entries = configuration()
    rows = limit_rows(corners.LIMITS.read_text())
    chosen = [bench for bench in BENCHES if not names or bench.name in names]
    unknown = set(names or ()) - {bench.name for bench in BENCHES}
    absent = [bench.name for bench in chosen if bench.name not in entries]
    if unknown or absent:
        sys.exit(f"crossings: no bench {', '.join(sorted(unknown | set(absent)))} in the sign-off configuration")

    began = time.monotonic()
    # the longest benches go first, so that the workers finish together
    try:
        picked = chosen_crossings(labels)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    jobs = [(bench, crossing) for bench in chosen for crossing in picked]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda pair: job(pair[0], entries[pair[0].name], pair[1], cells, rows), jobs))

    print(f"* crossings outside the sign-off corners, the drawn core extracted and the other blocks schematic, seed {SEED}, runs in "
          f"{FOLDER.relative_to(spice.ROOT)}")
    order = {bench.name: index for index, bench in enumerate(sorted(chosen, key=lambda bench: bench.name))}
    results.sort(key=lambda result: (order[result.bench], CROSSINGS.index(result.crossing)))
    for result in results:
        print(line(result, rows))
    for text in summary(results, rows):
        print(text)
    failed = [result for result in results if result.failure]
    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(FOLDER / "values.csv", "w") as table:
        table.write("bench,crossing,dvdd,figure,value,failure\n")
        for result in results:
            for name, value in result.figures.items():
                table.write(f"{result.bench},{result.crossing.name},{result.crossing.dvdd:g},{name},{value:.6g},"
                            f"{'yes' if result.failure else 'no'}\n")
    print(f"* {len(results)} runs, {len(failed)} failed, {sum(result.seconds for result in results) / 60:.1f} CPU "
          f"minutes, {(time.monotonic() - began) / 60:.1f} minutes on {WORKERS} workers")
    if failed:
        sys.exit(f"crossings failed: {len(failed)} of {len(results)} runs")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--crossing", action="append", help="a crossing's label, such as ff_rtyp_ctyp_85C_3V_1.08V")
    arguments = parser.parse_args()
    main(arguments.benches, arguments.crossing)
