"""Long records on the channel model at the typical fit: linearity over current, single bursts and the count to ovf."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import channel, model, overload, spice, trim, waveform  # noqa: E402

ARGUMENTS = spice.ROOT / "model" / "typical.args"
FOLDER = spice.ROOT / "build" / "records"
PLOTS = spice.ROOT / "doc" / "plots"
WORKERS = min(8, os.cpu_count() or 1)
CODE = trim.MIDDLE
PACKET = trim.TARGET
START = channel.START
CLOCK = 20e-9
EVENT = 16 * CLOCK
# the bench prints an event 1 ns after dump falls, nine clocks after the clock that started it
LINE_AFTER_START = 9 * CLOCK + 1e-9
# out is read once it has settled within this of out_fast over the output's whole range
TOLERANCE = 1e-4
ATTEMPTS = 4

# linearity
CURRENTS = (10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 400e-9, 700e-9, 1e-6, 1.2e-6, 1.4e-6, 1.47e-6, 1.7e-6, 2e-6)
COLLECTED = 40 * PACKET

# bursts
BURSTS = (0.2e-12, 0.5e-12, 1e-12, 1.1e-12, 1.2e-12, 1.3e-12, 1.5e-12, 2e-12, 3e-12, 4e-12)
BURST_WIDTH = 60e-9
MARGIN = 5e-3
PLACEMENT_CURRENT = 250e-9

# count to ovf
OVF_CURRENT = 1.4e-6
FULL = 4095
AFTER = 20
BRACKET = 10e-9
DECIMATION = 64


def bench_time(seconds):
    """A time as the record bench reads it: whole ns, printed to six significant digits by run_model."""
    if not (math.isfinite(seconds) and seconds >= 0):
        raise model.ModelError(f"{seconds!r} is no time for the bench")
    return float(f"{round(seconds * 1e9):.6g}") * 1e-9


def settle_wait(values):
    """Time for out to follow out_fast within TOLERANCE after a step over the whole output range."""
    return values["tau_read"] * math.log((values["out_high"] - values["out_low"]) / TOLERANCE)


def trip_level(values):
    """out_fast at which the comparator trips with the integrator idle.

    vth follows the input node, which moves against out_fast by 1/gain of its swing, so the level is solved for.
    """
    share = values["tracking_th"]
    swing = ((values["vth_op"] + share * (values["v_ref"] - values["v_in_op"]) + values["offset"] - values["out_reset"])
             / (1 + share / values["gain"]))
    return values["out_reset"] + swing


def placement(values, margin=MARGIN):
    """Charge that takes out_fast from its reset level to margin above the trip level."""
    charge = values["c_f_eff"] * (values["out_reset"] - trip_level(values) - margin)
    if not charge > 0:
        raise model.ModelError(f"out_fast leaves reset {(values['out_reset'] - trip_level(values)) * 1e3:.1f} mV "
                               f"above the trip level, too little for a margin of {margin * 1e3:g} mV")
    return charge


def collected(figures, capacitance, full=FULL):
    """(count, charge) of a record read below full scale: whole packets plus the residual on out."""
    try:
        count, events, ovf = (figures[name] for name in ("count", "events", "ovf"))
        levels = figures["out_start"], figures["out_stop"]
    except (KeyError, TypeError):
        raise waveform.MeasurementError(f"a record figure is missing from {figures!r}") from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (count, events, ovf, *levels)):
        raise waveform.MeasurementError(f"a record figure is not a finite number: {figures!r}")
    if count != int(count) or not 0 <= count < full or ovf:
        raise waveform.MeasurementError(f"count {count:g} with ovf {ovf:g} is no reading below full scale")
    if events != count:
        raise waveform.MeasurementError(f"the record counted {count:g} but finished {events:g} events")
    return int(count), channel.reconstruct(int(count), *levels, capacitance, PACKET)


def reading(figures, capacitance, sensor):
    """(count, charge, error in percent) of a record against the charge that the sensor gave."""
    count, charge = collected(figures, capacitance)
    return count, charge, overload.error_pct(charge, sensor)


def burst_range(results):
    """Largest burst read within the limit, from the burst results."""
    try:
        errors = {result["charge"]: result["error"] for result in results}
    except (KeyError, TypeError):
        raise waveform.MeasurementError(f"burst results need a charge and an error each, not {results!r}") from None
    if len(errors) != len(results):
        raise waveform.MeasurementError("a burst charge appears twice")
    return overload.largest_within(errors)


def mean_packet(events):
    packets = np.array([packet for _, packet, _ in events], dtype=float)
    if not packets.size or not np.all(np.isfinite(packets)):
        raise waveform.MeasurementError("no finite packet to average")
    return float(packets.mean())


def ovf_rise(events, full=FULL):
    """Time at which ovf rose: the start of the event after the one that brought the count to full."""
    if len(events) <= full:
        raise waveform.MeasurementError(f"{len(events)} events do not reach ovf, which needs {full + 1}")
    times = np.array([moment for moment, _, _ in events[:full + 1]], dtype=float)
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise waveform.MeasurementError("the event times are not finite and rising")
    return float(times[-1] - LINE_AFTER_START)


def count_curve(events, full=FULL, every=DECIMATION):
    """(time, count) after every few events and at the last one, the count saturating at full."""
    if not events or every < 1:
        raise waveform.MeasurementError("no event to plot, or no decimation")
    chosen = sorted({0, min(full, len(events) - 1), len(events) - 1} | set(range(every - 1, len(events), every)))
    times = np.array([events[index][0] for index in chosen], dtype=float)
    return times, np.minimum(np.array(chosen) + 1, full)


# runs

def settled(values, current, on, off, until, sensor, read=None, extra=()):
    """A record read once the sequencer is idle and out has settled.

    The read is placed after the events expected to end at until. While events still run too close to it, the record
    is run again with the read moved out by the charge still to be removed.
    """
    wait = settle_wait(values)
    stop = bench_time(until + EVENT + wait)
    for _ in range(ATTEMPTS):
        record = model.run_model(values, CODE, current, on, off, stop, read, extra)
        last = record.events[-1][0] if record.events else on
        finished = record.figures.get("events") == len(record.events) == record.figures["count"]
        if finished and last + wait <= stop:
            unsettled = record.figures["out_stop"] - values["read_offset"] - record.figures["out_fast_stop"]
            if abs(unsettled) > TOLERANCE:
                raise model.ModelError(f"out is {unsettled * 1e3:.2f} mV from out_fast at the read")
            return record, stop
        left = sensor - channel.reconstruct(int(record.figures["count"]), record.figures["out_start"],
                                            record.figures["out_stop"], values["c_f_eff"], PACKET)
        stop = bench_time(max(last, stop) + (max(left, 0) / PACKET + 1) * EVENT + wait)
    raise model.ModelError(f"at {current * 1e9:g} nA the sequencer was still busy at {stop * 1e6:.2f} us "
                           f"after {ATTEMPTS} runs")


def linearity(values, current):
    off = bench_time(START + COLLECTED / current)
    sensor = current * (off - START)
    # above what back-to-back events remove, charge piles up on the node and is removed after the current stops
    backlog = max(0.0, current * EVENT / PACKET - 1) * (off - START)
    record, stop = settled(values, current, START, off, off + backlog, sensor)
    count, charge, error = reading(record.figures, values["c_f_eff"], sensor)
    return {"current": current, "sensor": sensor, "stop": stop, "count": count, "charge": charge,
            "error": error, "packet": mean_packet(record.events),
            "packet_max": max(packet for _, packet, _ in record.events),
            "out_fast_low": min(level for _, _, level in record.events), "last": record.events[-1][0]}


def placement_current(values, margin=MARGIN):
    """(current, off) of a current from START that leaves out_fast margin above the trip level."""
    charge = placement(values, margin)
    off = bench_time(START + charge / PLACEMENT_CURRENT)
    return charge / (off - START), off


def placed(values, margin):
    current, off = placement_current(values, margin)
    return model.run_model(values, CODE, current, START, off, bench_time(off + settle_wait(values)))


def baseline(values):
    """Room left to the trip level after the placement, and a check that a placement past it makes one event."""
    record = placed(values, MARGIN)
    if record.events:
        raise model.ModelError(f"the placement {MARGIN * 1e3:g} mV above the trip level made an event")
    room = record.figures["out_fast_stop"] - trip_level(values)
    if not 0 < room < 2 * MARGIN:
        raise model.ModelError(f"out_fast sits {room * 1e3:.2f} mV from the trip level after the placement")
    past = placed(values, -MARGIN)
    if len(past.events) != 1:
        raise model.ModelError(f"a placement {MARGIN * 1e3:g} mV past the trip level made {len(past.events)} events")
    return room


def burst(values, charge):
    """One burst at zero current, with out_fast placed just above the trip level and out settled before it."""
    current, off = placement_current(values)
    at = bench_time(off + settle_wait(values))
    read = bench_time(at - 10e-9)
    # the bench sets the sensor current to zero at off, so the burst must come after it
    extra = ("+bursts=1", f"+burst_charge={charge:.9g}", f"+burst_ns={at * 1e9:.6g}",
             f"+burst_width_ns={BURST_WIDTH * 1e9:g}", f"+burst_every_ns={BURST_WIDTH * 1e9:g}")
    until = at + BURST_WIDTH + (math.ceil(charge / PACKET) + 1) * EVENT
    record, stop = settled(values, current, START, off, until, charge, read, extra)
    early = [moment for moment, _, _ in record.events if moment < at]
    if early:
        raise model.ModelError(f"an event ended at {early[0] * 1e9:.0f} ns, before the burst")
    count, reconstructed, error = reading(record.figures, values["c_f_eff"], charge)
    return {"charge": charge, "count": count, "reconstructed": reconstructed, "stop": stop,
            "error": error, "packet": mean_packet(record.events),
            "packet_max": max(packet for _, packet, _ in record.events)}


def start_offset(values, current=1e-6):
    """Checks LINE_AFTER_START on a short record: the count must step between reads either side of the first start."""
    stop = bench_time(START + 2 * placement(values, 0.0) / current)
    record = model.run_model(values, CODE, current, START, stop, stop)
    if not record.events:
        raise model.ModelError(f"no event at {current * 1e9:g} nA by {stop * 1e6:.2f} us")
    start = record.events[0][0] - LINE_AFTER_START
    counts = []
    for side in (-BRACKET, BRACKET):
        read = bench_time(start + side)
        counts.append(model.run_model(values, CODE, current, START, read, read).figures["count"])
    if counts != [0, 1]:
        raise model.ModelError(f"the count reads {counts} either side of the first event's start at "
                               f"{start * 1e9:.0f} ns, not 0 then 1")
    return start


def to_ovf(values):
    """Counts at OVF_CURRENT from reset until AFTER events past ovf."""
    stop = bench_time(START + (placement(values, 0.0) + (FULL + 1 + AFTER) * PACKET) / OVF_CURRENT)
    record = model.run_model(values, CODE, OVF_CURRENT, START, stop, stop)
    if record.figures["ovf"] != 1 or record.figures["count"] != FULL:
        raise model.ModelError(f"count {record.figures['count']:g} and ovf {record.figures['ovf']:g} at "
                               f"{stop * 1e6:.1f} us, not {FULL} and 1")
    rise = ovf_rise(record.events)
    after = record.events[FULL + 1:]
    if not after:
        raise model.ModelError("no removal after ovf rose")
    return {"rise": rise, "stop": stop, "count": int(record.figures["count"]), "events": record.events,
            "after": len(after), "packet_after": mean_packet(after),
            "out_fast_low_after": min(level for _, _, level in after), "curve": count_curve(record.events)}


# tables and plots

def write_table(name, columns, rows):
    np.savetxt(FOLDER / name, np.array(rows, dtype=float), fmt="%.9g", header=" ".join(columns), comments="")


def linearity_plot(results, path):
    current = np.array([result["current"] for result in results])
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)
    axes[0].semilogx(current, [result["error"] for result in results], "o-")
    axes[0].set_yscale("symlog", linthresh=0.01)
    axes[0].axhline(0, color="0.6", lw=0.8)
    axes[0].set_ylabel("charge error (%)")
    for panel in axes:
        panel.axvline(PACKET / EVENT, color="0.5", ls=":")
        panel.grid(True, which="major", color="0.9")
    axes[0].set_title(f"linearity on the model, code {CODE}, {COLLECTED * 1e12:g} pC per current")
    axes[1].semilogx(current, [result["packet"] * 1e15 for result in results], "o-", label="mean")
    axes[1].semilogx(current, [result["packet_max"] * 1e15 for result in results], "s--", ms=4, label="largest")
    axes[1].set_ylabel("packet (fC)")
    axes[1].set_xlabel("sensor current (A)")
    axes[1].legend(fontsize=8, title="dotted: back-to-back events", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def burst_plot(results, largest, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axes.plot([result["charge"] * 1e12 for result in results], [result["error"] for result in results], "o-")
    axes.axhspan(-overload.LIMIT_PCT, overload.LIMIT_PCT, color="0.9", zorder=0)
    axes.axvline(largest * 1e12, color="0.5", ls=":")
    axes.set_xlabel("burst charge (pC)")
    axes.set_ylabel("reconstruction error (%)")
    axes.set_title(f"one {BURST_WIDTH * 1e9:g} ns burst at zero current, {MARGIN * 1e3:g} mV of room, model")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ovf_plot(result, path, around=40):
    times, counts = result["curve"]
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110)
    axes[0].plot(times * 1e3, counts)
    axes[0].axvline(result["rise"] * 1e3, color="0.5", ls=":")
    axes[0].set_xlabel("time (ms)")
    axes[0].set_ylabel("count")
    axes[0].set_title(f"count at {OVF_CURRENT * 1e6:g} uA to ovf, model")
    late = range(max(0, FULL - around), len(result["events"]))
    moments = np.array([result["events"][index][0] for index in late]) * 1e6
    axes[1].step(moments, [index + 1 for index in late], where="post", label="events")
    axes[1].step(moments, [min(index + 1, FULL) for index in late], where="post", label="count")
    axes[1].axvline(result["rise"] * 1e6, color="0.5", ls=":")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# figures

def label(current):
    return f"{current * 1e9:g}na"


def linearity_lines(results):
    lines = []
    for result in results:
        key = f"linearity_{label(result['current'])}"
        lines += [f"{key}_count = {result['count']}",
                  f"{key}_packet_fc = {result['packet'] * 1e15:.3f}",
                  f"{key}_out_fast_low_v = {result['out_fast_low']:.4f}",
                  f"{key}_error_pct = {result['error']:.4f}"]
    return lines


def burst_lines(room, results):
    lines = [f"burst_room_mv = {room * 1e3:.2f}"]
    for result in results:
        key = f"burst_{overload.label(result['charge'])}pc"
        lines += [f"{key}_count = {result['count']}",
                  f"{key}_packet_max_fc = {result['packet_max'] * 1e15:.2f}",
                  f"{key}_error_pct = {result['error']:.4f}"]
    return lines


def main():
    began = time.monotonic()
    try:
        values = model.load(ARGUMENTS)
        model.build_model()
    except (model.ModelError, OSError) as error:
        sys.exit(f"records failed: {error}")
    FOLDER.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)

    # longest runs first
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {"ovf": pool.submit(to_ovf, values)}
        jobs.update({("linearity", current): pool.submit(linearity, values, current) for current in CURRENTS})
        jobs["offset"] = pool.submit(start_offset, values)
        jobs["baseline"] = pool.submit(baseline, values)
        jobs.update({("burst", charge): pool.submit(burst, values, charge) for charge in BURSTS})

    failures, results = [], {}
    for key, job in jobs.items():
        try:
            results[key] = job.result()
        except (model.ModelError, waveform.MeasurementError, KeyError) as error:
            name = " ".join(f"{part:g}" if isinstance(part, float) else part for part in
                            (key if isinstance(key, tuple) else (key,)))
            reason = f"the record printed no {error}" if isinstance(error, KeyError) else str(error)
            failures.append(f"{name}: {reason}")

    print(f"* records on the channel model (model/*.sv around rtl/sequencer.sv in Icarus), "
          f"typical parameters of {ARGUMENTS.relative_to(spice.ROOT)}, code {CODE}")

    # linearity
    done = [results[("linearity", current)] for current in CURRENTS if ("linearity", current) in results]
    print(f"* linearity: {COLLECTED * 1e12:g} pC per current from {START * 1e9:.0f} ns, read "
          f"{settle_wait(values) * 1e6:.1f} us after the last event, a negative error reads low")
    if done:
        print("\n".join(linearity_lines(done)))
        write_table("linearity.txt", ("current_a", "sensor_c", "charge_c", "count", "packet_c", "packet_max_c",
                                      "out_fast_low_v", "error_pct", "stop_s"),
                    [[result[name] for name in ("current", "sensor", "charge", "count", "packet", "packet_max",
                                                "out_fast_low", "error", "stop")] for result in done])
    saturated = [result["current"] for result in done if result["out_fast_low"] < values["out_low"] + 10e-3]
    if saturated:
        print(f"* out_fast reaches its low limit at {min(saturated) * 1e6:g} uA and above")
    if len(done) == len(CURRENTS):
        linearity_plot(done, PLOTS / "records_linearity.png")

    # bursts
    done = [results[("burst", charge)] for charge in BURSTS if ("burst", charge) in results]
    print(f"* bursts: one of {BURST_WIDTH * 1e9:g} ns at zero current, out_fast placed {MARGIN * 1e3:g} mV above "
          f"the trip level, read {settle_wait(values) * 1e6:.1f} us after the last event")
    # without the baseline the placement is not known to be just above the trip level, so no burst is reported
    if "baseline" in results:
        print("\n".join(burst_lines(results["baseline"], done)))
    if "baseline" in results and done:
        write_table("bursts.txt", ("charge_c", "reconstructed_c", "count", "packet_max_c", "error_pct", "stop_s"),
                    [[result[name] for name in ("charge", "reconstructed", "count", "packet_max", "error", "stop")]
                     for result in done])
    if "baseline" in results and len(done) == len(BURSTS):
        try:
            largest = burst_range(done)
        except waveform.MeasurementError as error:
            failures.append(f"bursts: {error}")
        else:
            print(f"burst_1pct_pc = {largest * 1e12:g}")
            burst_plot(done, largest, PLOTS / "records_bursts.png")

    # count to ovf
    if "ovf" in results and "offset" in results:
        result = results["ovf"]
        print(f"* count to ovf: {OVF_CURRENT * 1e6:g} uA from {START * 1e9:.0f} ns to {result['stop'] * 1e6:.1f} us, "
              f"ovf timed at the start of event {FULL + 1}")
        print(f"ovf_time_us = {result['rise'] * 1e6:.4f}")
        print(f"ovf_count = {result['count']}")
        print(f"ovf_events_after = {result['after']}")
        print(f"ovf_packet_after_fc = {result['packet_after'] * 1e15:.3f}")
        print(f"ovf_out_fast_low_after_v = {result['out_fast_low_after']:.4f}")
        write_table("ovf.txt", ("time_s", "count", "packet_c", "out_fast_v"),
                    [[moment, min(index + 1, FULL), packet, level]
                     for index, (moment, packet, level) in enumerate(result["events"])])
        ovf_plot(result, PLOTS / "records_ovf.png")

    print(f"* wall time {time.monotonic() - began:.0f} s on {WORKERS} workers")
    if failures:
        sys.exit("records failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
