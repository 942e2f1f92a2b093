"""Overload bench: bursts that saturate the integrator at zero current, and a held current with en low."""

import math
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass

from . import channel, corners, event, spice, trim, waveform

CORNERS = ("tt", "ss_cold")
CELLS = ("bias", "integrator", "replica", "removal", "phases", "comparator")
FOLDER = spice.ROOT / "build" / "overload"
WORKERS = 4
LIMIT_PCT = 1.0
FIXED_CODE = trim.MIDDLE

# bursts
BURSTS = (0.2e-12, 0.5e-12, 1e-12, 1.5e-12, 2e-12, 3e-12, 4e-12)
BURST_WIDTH = 60e-9
BURST_AT = 650e-9
ROOM_MAX = 50e-3

# readout filter settling
# the filter's time constant is measured on the baseline run and sets how long each later run waits.
# the baseline itself waits long enough for a filter of up to about 1 us.
STEP = 1.0
TOLERANCE = 1e-3
BASELINE_WAIT = 8e-6
FILTER_SPACING = 300e-9
# below this, what out moves between the last samples is simulator noise, not a tail
FLOOR = 20e-6

# en low at a held current
CURRENT = 1e-6
START = event.RESET + 500e-9
DURATION = 5e-6
# en falls just before the first event would start, where out_fast has the least room
EN_LOW = START + 500e-9
EN_HIGH = EN_LOW + 3e-6
RECOVERY = 1.5e-6


@dataclass
class Corner:
    name: str
    netlist: str
    dvdd: float = None
    calibration: event.Calibration = None
    code: int = None
    searched: str = None
    pretrim: float = None
    filter_constant: float = None

    @property
    def settle(self):
        """Wait after the last event for out to come within TOLERANCE of a STEP."""
        return self.filter_constant * math.log(STEP / TOLERANCE)


def label(charge):
    return f"{charge * 1e12:g}".replace(".", "p")


def prepare(corner, job):
    """An empty run folder of its own for one job, with the corner's header, the cells and the start-up file."""
    folder = FOLDER / corner.name / job
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    crossing = corners.sign_off_corner(corner.name)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(corners.header(crossing))
    netlist.write_text(corner.netlist)
    return folder, event.Setup(header, netlist, corners.spiceinit(folder)), crossing.dvdd


def placement(calibration, margin=event.MARGIN_VOLTS):
    """Charge that takes out_fast from its zero-current level after reset to margin above the threshold."""
    level = calibration.open_level + event.CALIBRATION_CURRENT * calibration.reset_resistance
    charge = calibration.capacitance * (level - calibration.threshold - margin)
    if not charge > 0:
        raise event.EventError(f"out_fast sits {(level - calibration.threshold) * 1e3:.1f} mV above the threshold "
                               "after reset, too little to place a burst")
    return charge


def error_pct(charge, sensor):
    """Reconstructed charge against the sensor charge, in percent (positive reads high)."""
    if not (math.isfinite(charge) and math.isfinite(sensor)) or sensor <= 0:
        raise waveform.MeasurementError(f"no charge error for {charge!r} against a sensor charge of {sensor!r}")
    return (charge - sensor) / sensor * 100


def collected(run, start_level, when, capacitance):
    """(count, charge) read at when: whole packets plus the fall of out from start_level."""
    count = run.count(when)
    end_level = waveform.value_at(run.time, run.table["v(out)"], when)
    return count, channel.reconstruct(count, start_level, end_level, capacitance)


def largest_within(errors, limit=LIMIT_PCT):
    """Largest burst that is reconstructed within limit percent, from {charge: error_pct}."""
    try:
        pairs = sorted((float(charge), float(error)) for charge, error in errors.items())
    except (AttributeError, TypeError, ValueError):
        raise waveform.MeasurementError(f"burst errors must map charges to numbers, not {errors!r}") from None
    if not pairs:
        raise waveform.MeasurementError("no burst to judge")
    if not all(math.isfinite(charge) and charge > 0 and math.isfinite(error) for charge, error in pairs):
        raise waveform.MeasurementError(f"a burst charge or error is not a positive finite number: {pairs}")
    within = [charge for charge, error in pairs if abs(error) <= limit]
    if not within:
        raise waveform.MeasurementError(f"no burst from {pairs[0][0] * 1e12:g} to {pairs[-1][0] * 1e12:g} pC "
                                        f"is reconstructed within {limit:g} %")
    return within[-1]


def narrowest(ranges):
    """(corner, range) of the corner with the smallest burst range, from {corner: charge}."""
    if not ranges or not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in ranges.values()):
        raise waveform.MeasurementError(f"burst ranges must be positive numbers, not {ranges!r}")
    corner = min(ranges, key=ranges.get)
    return corner, ranges[corner]


def same_start(run, reference, tolerance=1e-3):
    """Raises unless out_fast at the burst is where the baseline run has it, so its settled out applies."""
    levels = [waveform.value_at(each.time, each.out_fast, BURST_AT) for each in (run, reference)]
    if abs(levels[0] - levels[1]) > tolerance:
        raise event.EventError(f"{run.name}: out_fast is {levels[0]:.4f} V at the burst, the baseline has {levels[1]:.4f} V")


def read_time(run, stop):
    """The last sample, which the written table can put a rounding step before stop."""
    if abs(run.time[-1] - stop) > 1e-9:
        raise event.EventError(f"{run.name} ends at {run.time[-1] * 1e6:.4f} us, not at {stop * 1e6:.4f} us")
    return float(run.time[-1])


def time_constant(time, value, start, spacing=FILTER_SPACING):
    """Time constant of an exponential through value at start, start + spacing and start + 2 spacing."""
    first, middle, last = (waveform.value_at(time, value, start + index * spacing) for index in range(3))
    ratio = (last - middle) / (middle - first) if middle != first else math.nan
    # a ratio near one is a ramp or a tail far longer than the spacing, and no time constant can be read
    if not 0 < ratio < 0.95:
        raise waveform.MeasurementError(f"the waveform does not settle along one exponential from {start:g} s")
    return -spacing / math.log(ratio)


def unsettled(time, value, when, spacing):
    """What an exponential tail through value at when - 2 spacing, when - spacing and when has still to move."""
    first, middle, last = (waveform.value_at(time, value, when - index * spacing) for index in (2, 1, 0))
    if abs(last - middle) < FLOOR:
        return abs(last - middle)
    ratio = (last - middle) / (middle - first) if middle != first else math.nan
    if not 0 < ratio < 1:
        raise waveform.MeasurementError(f"the waveform is not settling along one exponential at {when:g} s")
    return abs(last - middle) * ratio / (1 - ratio)


def idle_at(run, when, spacing):
    """Raises unless the sequencer is idle over the last two spacings before when and out has settled."""
    if run.starts.size and run.starts[-1] + event.EVENT_LENGTH > when - 2 * spacing:
        raise event.EventError(f"{run.name}: an event started at {run.starts[-1] * 1e6:.3f} us, too close to the "
                               f"read at {when * 1e6:.3f} us")
    left = unsettled(run.time, run.table["v(out)"], when, spacing)
    if left > TOLERANCE:
        raise event.EventError(f"{run.name}: out has {left * 1e3:.2f} mV still to settle at the read")


def trim_corner(corner):
    """Calibration and trim search, as the channel bench does, with a fixed code if the search fails."""
    folder, setup, corner.dvdd = prepare(corner, "trim")
    corner.calibration, first = event.calibrate(folder, corner.dvdd, trim.MIDDLE, setup)
    try:
        corner.code, corner.pretrim = trim.search(folder, corner.dvdd, corner.calibration, CURRENT, first)
        corner.searched = "searched"
    except (trim.TrimError, event.EventError, waveform.MeasurementError) as error:
        corner.code, corner.searched = FIXED_CODE, f"fixed, the search failed: {error}"
    return corner


def placed(corner, job, wait, charge=0.0, events=0):
    """A run at zero current, placed just above the threshold, with a burst of charge at BURST_AT."""
    folder, setup, _ = prepare(corner, job)
    stop = BURST_AT + BURST_WIDTH + events * event.EVENT_LENGTH + wait
    run = event.simulate(folder, job, 0.0, corner.code, stop, corner.dvdd, setup,
                         i_sense=placement(corner.calibration) / event.X_RAY_WIDTH, t_on=event.X_RAY_AT,
                         t_off=event.X_RAY_AT + event.X_RAY_WIDTH, q_xray=charge, t_xray=BURST_AT, x_width=BURST_WIDTH)
    early = run.starts[run.starts < BURST_AT]
    if early.size:
        raise event.EventError(f"{job} at {corner.name}: the placement started an event at {early[0] * 1e9:.0f} ns")
    return run, read_time(run, stop)


def baseline(corner):
    """The placement alone: out_fast's room at the burst, the filter's time constant, and out once settled."""
    run, stop = placed(corner, "baseline", BASELINE_WAIT)
    room = (waveform.value_at(run.time, run.out_fast, BURST_AT)
            - waveform.value_at(run.time, run.table[event.THRESHOLD], BURST_AT))
    if not 0 < room < ROOM_MAX:
        raise event.EventError(f"baseline at {corner.name}: out_fast is {room * 1e3:.1f} mV from the threshold "
                               "at the burst, not just above it")
    corner.filter_constant = time_constant(run.time, run.table["v(out)"], BURST_AT)
    idle_at(run, stop, corner.filter_constant)
    return room, waveform.value_at(run.time, run.table["v(out)"], stop), run


def trim_and_place(corner):
    """The trim, then the baseline, which checks the placement before the bursts spend their time on it."""
    return baseline(trim_corner(corner))


def burst(corner, charge):
    events = math.ceil(charge / trim.TARGET) + 1
    return placed(corner, f"burst_{label(charge)}", corner.settle, charge, events)


def enable(corner):
    """1 uA held for 5 us with en low for 3 us of it, read after the recovery."""
    folder, setup, _ = prepare(corner, "enable")
    stop = START + DURATION + RECOVERY + event.EVENT_LENGTH + corner.settle
    run = event.simulate(folder, "enable", CURRENT, corner.code, stop, corner.dvdd, setup, t_on=START,
                         t_off=START + DURATION, t_en_low=EN_LOW, t_en_high=EN_HIGH)
    return run, read_time(run, stop)


def simulate_all():
    """Every run of the bench on WORKERS threads; returns the corners and the finished runs by job."""
    # the blocks are read once, so that every run of the bench sees the same circuit
    netlist = corners.netlist(CELLS)
    found = {name: Corner(name, netlist) for name in CORNERS}
    with ThreadPoolExecutor(WORKERS) as pool:
        first = {name: pool.submit(trim_and_place, corner) for name, corner in found.items()}
        jobs = {}
        try:
            for name, future in first.items():
                jobs[(name, "baseline")] = future
                future.result()
                if name == "tt":
                    jobs[(name, "enable")] = pool.submit(enable, found[name])
                for charge in sorted(BURSTS, reverse=True):
                    jobs[(name, charge)] = pool.submit(burst, found[name], charge)
            done, _ = wait(jobs.values(), return_when=FIRST_EXCEPTION)
            for future in done:
                future.result()
        except BaseException:
            for future in jobs.values():
                future.cancel()
            raise
    return found, {key: future.result() for key, future in jobs.items()}


def burst_figures(corner, results):
    """Figure lines of one corner's bursts, and the reasons of the figures that could not be measured."""
    room, start_level, reference = results[(corner.name, "baseline")]
    lines = [f"* {corner.name}: trim code {corner.code} ({corner.searched})",
             f"{corner.name}_code = {corner.code}",
             f"{corner.name}_room_mv = {room * 1e3:.2f}",
             f"{corner.name}_out_offset_mv = {(start_level - reference.out_fast[-1]) * 1e3:.2f}",
             f"{corner.name}_filter_ns = {corner.filter_constant * 1e9:.1f}"]
    if corner.pretrim is not None:
        lines.append(f"{corner.name}_q_pretrim_fc = {corner.pretrim * 1e15:.2f}")
    errors, failures = {}, []
    for charge in BURSTS:
        run, stop = results[(corner.name, charge)]
        key = f"{corner.name}_burst_{label(charge)}"
        try:
            idle_at(run, stop, corner.filter_constant)
            same_start(run, reference)
            count, reconstructed = collected(run, start_level, stop, corner.calibration.capacitance)
            errors[charge] = error_pct(reconstructed, charge)
        except (event.EventError, waveform.MeasurementError) as error:
            failures.append(str(error))
            continue
        lines += [f"{key}_count = {count}",
                  f"{key}_in_max_v = {run.table['v(in)'].max():.4f}",
                  f"{key}_error_pct = {errors[charge]:.3f}"]
    if failures:
        return lines, failures, None
    try:
        largest = largest_within(errors)
    except waveform.MeasurementError as error:
        return lines, [f"{corner.name}: {error}"], None
    lines.append(f"{corner.name}_burst_1pct_pc = {largest * 1e12:g}")
    # one packet's trim error is a larger share of a small burst, so a small burst can miss the limit alone
    below = [charge for charge in BURSTS if charge < largest and abs(errors[charge]) > LIMIT_PCT]
    if below:
        lines.append(f"* {corner.name}: {', '.join(f'{charge * 1e12:g}' for charge in below)} pC below the range "
                     f"read outside {LIMIT_PCT:g} %")
    return lines, [], largest


def enable_figures(corner, run, stop):
    """Figure lines of the run with en low, and the reasons of the figures that could not be measured."""
    lines = [f"* {corner.name}: {CURRENT * 1e6:g} uA for {DURATION * 1e6:g} us, en low from {EN_LOW * 1e6:.2f} to "
             f"{EN_HIGH * 1e6:.2f} us, read at {stop * 1e6:.2f} us"]
    try:
        idle_at(run, stop, corner.filter_constant)
        during = run.starts[(run.starts > EN_LOW + event.EVENT_LENGTH) & (run.starts < EN_HIGH)]
        if during.size:
            raise event.EventError(f"enable: an event started at {during[0] * 1e6:.3f} us with en low")
        start_level = waveform.value_at(run.time, run.table["v(out)"], START)
        count, reconstructed = collected(run, start_level, stop, corner.calibration.capacitance)
        sensor = CURRENT * DURATION
        error = error_pct(reconstructed, sensor)
    except (event.EventError, waveform.MeasurementError) as failure:
        return lines, [str(failure)]
    lines += [f"enable_count = {count}",
              f"enable_in_max_v = {run.table['v(in)'].max():.4f}",
              f"enable_lost_fc = {(sensor - reconstructed) * 1e15:.2f}",
              f"enable_error_pct = {error:.3f}"]
    return lines, []


def main():
    began = time.monotonic()
    try:
        found, results = simulate_all()
    except (trim.TrimError, event.EventError, spice.SimulationError, waveform.MeasurementError,
            corners.CornerError) as error:
        sys.exit(f"overload bench failed: {error}")
    print(f"* overload bench, transistors on the schematic netlists, runs in {FOLDER.relative_to(spice.ROOT)}")
    failures, ranges = [], {}
    for name, corner in found.items():
        lines, missed, largest = burst_figures(corner, results)
        print("\n".join(lines))
        failures += missed
        if largest is not None:
            ranges[name] = largest
    if len(ranges) == len(found):
        worst, smallest = narrowest(ranges)
        print(f"burst_1pct_pc = {smallest * 1e12:g}")
        print(f"* the narrowest burst range is at {worst}")
    lines, missed = enable_figures(found["tt"], *results[("tt", "enable")])
    print("\n".join(lines))
    failures += missed
    print(f"* wall time {time.monotonic() - began:.0f} s on {WORKERS} workers")
    if failures:
        sys.exit("overload bench failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
