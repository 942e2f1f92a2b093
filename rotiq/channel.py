"""Channel bench: the whole channel trimmed at its corner, 1 uA for 5 us, charge from the count and residual."""

import sys

from . import event, spice, trim, waveform

CURRENT = 1e-6
DURATION = 5e-6
START = event.RESET + 500e-9
# long enough for the last event to finish and the 800 ns readout filter to settle within 0.1 %
IDLE = 4.4e-6


def reconstruct(count, start_level, end_level, capacitance, packet=trim.TARGET):
    """Collected charge: whole packets plus the residual that the output fell by."""
    if count < 0 or capacitance <= 0:
        raise waveform.MeasurementError("count and capacitance must be positive")
    return count * packet + capacitance * (start_level - end_level)


def main():
    try:
        _, _, folder = spice.environment()
        dvdd = trim.dvdd()
        # trimmed at its own 1 uA, where the calibration event is the one at the typical code
        calibration, first = event.calibrate(folder, dvdd, trim.MIDDLE)
        code, before = trim.search(folder, dvdd, calibration, CURRENT, first)
        stop = START + DURATION + IDLE
        # the run goes a little past the read, so that the read time lies inside the waveform
        run = event.simulate(folder, "channel", CURRENT, code, stop + 20e-9, dvdd, t_on=START, t_off=START + DURATION)
        after = run.packet(0, calibration.capacitance)
        late = run.starts[run.starts > stop - 700e-9]
        if late.size:
            raise event.EventError("an event started less than 700 ns before the read, so the sequencer was not idle")
        start_level = waveform.value_at(run.time, run.table["v(out)"], START)
        end_level = waveform.value_at(run.time, run.table["v(out)"], stop)
        count = run.count(stop)
        charge = reconstruct(count, start_level, end_level, calibration.capacitance)
    except (trim.TrimError, event.EventError, spice.SimulationError, waveform.MeasurementError) as error:
        sys.exit(f"channel bench failed: {error}")
    sensor = CURRENT * DURATION
    print(f"* channel bench at {spice.corner()}, transistors, trim code {code}")
    print(f"code = {code}")
    print(f"q_pretrim_fc = {before * 1e15:.4f}")
    print(f"q_trimmed_fc = {after * 1e15:.4f}")
    print(f"count = {count}")
    print(f"events = {run.starts.size}")
    print(f"residual_fc = {(charge - count * trim.TARGET) * 1e15:.3f}")
    print(f"charge_pc = {charge * 1e12:.5f}")
    print(f"out_fast_low_v = {run.out_fast[run.time > START].min():.4f}")
    print(f"charge_error_pct = {abs(charge - sensor) / sensor * 100:.4f}")


if __name__ == "__main__":
    main()
