"""Packet bench: trim at 100 nA, then one event at each held current, and sustained events at 2 uA."""

import sys

import numpy as np

from . import event, spice, trim, waveform

CURRENTS = (10e-9, 25e-9, 63e-9, 158e-9, 398e-9, 1e-6)
SUSTAINED = 2e-6
SUSTAINED_EVENTS = (1, 2, 3)


def label(current):
    return f"{current * 1e9:.0f}n" if current < 1e-6 else f"{current * 1e6:.0f}u"


def held_currents(folder, dvdd, calibration, code):
    """Packet of one event at each held current; the 1 uA run starts from reset and gives the capacitance."""
    runs = {}
    for current in CURRENTS:
        if current >= 1e-6:
            stop = event.RESET + 1.3e-6
            runs[current] = event.simulate(folder, f"held_{label(current)}", current, code, stop, dvdd)
        else:
            runs[current] = event.one_event(folder, f"held_{label(current)}", current, code, calibration, dvdd)
    capacitance = runs[CURRENTS[-1]].ramp_capacitance()
    return {current: run.packet(0, capacitance) for current, run in runs.items()}, capacitance, list(runs.values())


def out_fast_peak(runs):
    """Highest out_fast after the reset opens, over the runs."""
    if not runs:
        raise event.EventError("no runs to take the out_fast peak from")
    peaks = []
    for run in runs:
        opens = run.reset_opens()
        first = waveform.value_at(run.time, run.out_fast, opens)
        peaks.append(float(np.max(run.out_fast[run.time > opens], initial=first)))
    return max(peaks)


def sustained(folder, dvdd, code, capacitance):
    stop = event.RESET + 300e-9 + (max(SUSTAINED_EVENTS) + 1) * event.EVENT_LENGTH + 200e-9
    run = event.simulate(folder, f"sustained_{label(SUSTAINED)}", SUSTAINED, code, stop, dvdd)
    return [run.packet(index, capacitance) for index in SUSTAINED_EVENTS], run


def main():
    try:
        _, _, folder = spice.environment()
        dvdd = trim.dvdd()
        calibration, _ = event.calibrate(folder, dvdd, trim.MIDDLE)
        code, before = trim.search(folder, dvdd, calibration)
        packets, capacitance, runs = held_currents(folder, dvdd, calibration, code)
        after = float(np.mean(list(packets.values())))
        flatness = waveform.flatness_pct(list(packets.values()))
        peak = out_fast_peak(runs)
    except (trim.TrimError, event.EventError, spice.SimulationError, waveform.MeasurementError) as error:
        sys.exit(f"packet bench failed: {error}")

    print(f"* packet bench at {spice.corner()}, transistors, trimmed at {trim.TRIM_CURRENT * 1e9:.0f} nA")
    print(f"code = {code}")
    print(f"q_pretrim_fc = {before * 1e15:.4f}")
    print(f"q_trimmed_fc = {after * 1e15:.4f}")
    print(f"cf_eff_ff = {capacitance * 1e15:.4f}")
    for current, value in packets.items():
        print(f"q_{label(current)}_fc = {value * 1e15:.4f}")
    print(f"flatness_pct = {flatness:.4f}")
    print(f"out_fast_peak_v = {peak:.4f}")

    # the 2 uA point is a stretch row; a run that cannot hold the events is reported, not fatal
    try:
        extra, run = sustained(folder, dvdd, code, capacitance)
        lowest = float(np.min(run.out_fast[run.time > run.reset_opens()]))
    except (event.EventError, spice.SimulationError, waveform.MeasurementError) as error:
        (folder / "sustained_failure.txt").write_text(f"{error}\n")
        print(f"* sustained {label(SUSTAINED)} run gave no packets, see sustained_failure.txt")
        return
    for index, value in zip(SUSTAINED_EVENTS, extra):
        print(f"q_{label(SUSTAINED)}_{index}_fc = {value * 1e15:.4f}")
    print(f"out_fast_low_2u_v = {lowest:.4f}")
    print(f"flatness_2u_pct = {waveform.flatness_pct(list(packets.values()) + extra):.4f}")


if __name__ == "__main__":
    main()
