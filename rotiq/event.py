"""Transistor runs of the whole channel around removal events, for the packet, trim and channel benches."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice, waveform

DECK = "benches/event.sp"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SUBCIRCUITS = ("ip/frontend.sp", "ip/channel.sp", "ip/sequencer_cosim.sp")
CLOCK = 20e-9
RESET = 200e-9
OUT_FAST = "v(xchannel.xfrontend.out_fast)"
THRESHOLD = "v(xchannel.xfrontend.vth)"
COUNT = [f"v(count{bit})" for bit in range(12)]

# the packet window closes this long after dump opens, once the dump switch's charge has settled
AFTER_DUMP = 100e-9
EVENT_LENGTH = 19 * CLOCK

# event placement
CALIBRATION_CURRENT = 1e-6
SETTLE = 100e-9
MARGIN_VOLTS = 10e-3
X_RAY_AT = 350e-9
X_RAY_WIDTH = 60e-9


class EventError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """Header, cell netlist and ngspice environment of a run that signoff does not place."""

    header: Path
    netlist: Path
    environment: dict = field(default=None, repr=False)


@dataclass
class Run:
    """One transient of the channel: its waveforms and the times of its events."""

    name: str
    current: float
    table: dict
    dvdd: float
    starts: np.ndarray = field(default=None)
    dump_opens: np.ndarray = field(default=None)

    def __post_init__(self):
        time, half = self.table["time"], self.dvdd / 2
        self.starts = waveform.crossings(time, self.table["v(xchannel.pre)"], half, "fall")
        self.dump_opens = waveform.crossings(time, self.table["v(xchannel.dump)"], half, "fall")
        self.starts = self.starts[self.starts > RESET]

    @property
    def time(self):
        return self.table["time"]

    @property
    def out_fast(self):
        return self.table[OUT_FAST]

    def reset_opens(self):
        found = waveform.crossings(self.time, self.table["v(xchannel.rst)"], self.dvdd / 2, "fall")
        if found.size == 0:
            raise EventError(f"{self.name}: the integrator reset never opened")
        return float(found[0])

    def packet(self, index, capacitance):
        """Charge of event index (0 is the first after reset), from the output step and the sensor charge."""
        if index >= len(self.dump_opens):
            raise EventError(f"{self.name}: event {index + 1} never finished ({len(self.dump_opens)} did)")
        start = self.starts[self.starts < self.dump_opens[index]][-1]
        stop = self.dump_opens[index] + AFTER_DUMP
        return waveform.packet(self.time, self.out_fast, self.current, capacitance, start - 2e-9, stop)

    def ramp_capacitance(self):
        """I / |dV/dt| of the ramp from reset to the first event."""
        opens = self.reset_opens()
        if self.starts.size == 0:
            raise EventError(f"{self.name}: no event, so there is no ramp to the threshold")
        return waveform.ramp_capacitance(self.time, self.out_fast, self.current, opens + 100e-9, self.starts[0] - 60e-9)

    def count(self, when):
        bits = [waveform.value_at(self.time, self.table[name], when) > self.dvdd / 2 for name in COUNT]
        return sum(int(bit) << position for position, bit in enumerate(bits))


def trim_bits(code):
    if not 0 <= code <= 31:
        raise EventError(f"trim code {code} is outside 0 to 31")
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}


def deck(folder, parameters, header=None, netlist=None):
    """The event deck with a header and cells (signoff's unless given), the channel's levels and these parameter values."""
    if header is None and netlist is None:
        header, netlist, _ = spice.environment()
        title = f"* rotiq event run at {spice.corner()}"
    elif header is None or netlist is None:
        raise EventError("a header and a netlist are given together or not at all")
    else:
        header, netlist = Path(header), Path(netlist)
        for path in (header, netlist):
            if not path.is_file():
                raise EventError(f"{path} does not exist")
        title = f"* rotiq event run with {header.name}"
    return assemble(title, DECK, folder, header, netlist, SUBCIRCUITS, parameters)


def assemble(title, source, folder, header, netlist, includes=(), parameters=None):
    """A project deck with this header and these cells in place of its own includes, and parameter values last."""
    parts = [title, f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
    parts += [spice.project_file(name, folder) for name in includes]
    body = spice.project_file(source, folder).split("\n")
    body = [line for line in body[1:] if not re.match(r"\s*\.include\b|\s*\.end\s*$", line, re.IGNORECASE)]
    parts.append("\n".join(body))
    # the corner's own parameters must win over the deck's defaults
    parts += [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    if parameters:
        parts.append(" ".join([".param"] + [f"{name}={value:.9g}" for name, value in parameters.items()]))
    parts.append(".end")
    return "\n".join(parts) + "\n"


def simulate(folder, name, current, code, stop, dvdd, setup=None, **parameters):
    values = {"i_sense": current, "t_stop": stop, **trim_bits(code), **parameters}
    if setup is None:
        spice.run(deck(folder, values), folder, name)
    else:
        spice.run(deck(folder, values, setup.header, setup.netlist), folder, name, setup.environment)
    table = spice.read_table(folder / "event.txt")
    (folder / "event.txt").rename(folder / f"{name}.txt")
    return Run(name, current, table, dvdd)


@dataclass
class Calibration:
    """What a 1 uA run from reset tells of the channel at this corner."""

    capacitance: float
    open_time: float
    open_level: float
    threshold: float
    reset_resistance: float
    # the later runs of the same corner go through the same setup
    setup: Setup = None


def calibrate(folder, dvdd, code, setup=None):
    current = CALIBRATION_CURRENT
    stop = RESET + 1.3e-6
    run = simulate(folder, "calibration", current, code, stop, dvdd, setup)
    capacitance = run.ramp_capacitance()
    opens = run.reset_opens()
    start = opens + 100e-9
    level = waveform.value_at(run.time, run.out_fast, start) + current * (start - opens) / capacitance
    trips = waveform.crossings(run.time, run.table["v(xchannel.trip)"], dvdd / 2, "rise")
    trips = trips[trips > opens]
    if trips.size == 0:
        raise EventError("the comparator never tripped in the 1 uA calibration run")
    threshold = waveform.value_at(run.time, run.table[THRESHOLD], trips[0])
    # the sensor current flows through the closed reset switch, so the start level depends on the current
    during = opens - 10e-9
    drop = waveform.value_at(run.time, run.table["v(in)"], during) - waveform.value_at(run.time, run.out_fast, during)
    return Calibration(capacitance, opens, level, threshold, drop / current, setup), run


def one_event(folder, name, current, code, calibration, dvdd):
    """A held current started just below the threshold by an x-ray pulse; returns the run."""
    level = (calibration.open_level + (CALIBRATION_CURRENT - current) * calibration.reset_resistance
             - current * (X_RAY_AT + X_RAY_WIDTH / 2 - calibration.open_time) / calibration.capacitance)
    margin = MARGIN_VOLTS * calibration.capacitance + current * SETTLE
    charge = calibration.capacitance * (level - calibration.threshold) - margin
    if charge < 0:
        raise EventError(f"{name}: the held current alone reaches the threshold before the x-ray pulse")
    wait = margin / current
    # half as much again as the expected wait, for the error of the predicted start level
    stop = X_RAY_AT + X_RAY_WIDTH + 1.5 * wait + EVENT_LENGTH + AFTER_DUMP + 100e-9
    run = simulate(folder, name, current, code, stop, dvdd, calibration.setup, q_xray=charge, t_xray=X_RAY_AT,
                   x_width=X_RAY_WIDTH)
    after = run.starts[run.starts > X_RAY_AT]
    if after.size == 0:
        raise EventError(f"{name}: no event after the x-ray pulse")
    if after[0] < X_RAY_AT + X_RAY_WIDTH + 50e-9:
        raise EventError(f"{name}: the event started {(after[0] - X_RAY_AT) * 1e9:.0f} ns into the pulse, before the loop settled")
    return run


def event_at(folder, name, current, code, calibration, dvdd):
    """One event at this current: from reset at the calibration current and above, else after an x-ray."""
    if current >= CALIBRATION_CURRENT:
        return simulate(folder, name, current, code, RESET + 1.3e-6, dvdd, calibration.setup)
    return one_event(folder, name, current, code, calibration, dvdd)
