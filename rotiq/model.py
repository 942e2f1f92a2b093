"""Model bench: block runs at the corner, the real-number model fitted to them and trimmed, against the trimmed channel on transistors."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import channel, event, spice, trim, waveform

FRONTEND_DECK = "benches/model_frontend.sp"
CORE_DECK = "benches/model_core.sp"
COMPARATOR_DECK = "benches/comparator.sp"
MODEL = ("model/parameters.sv", "model/integrator.sv", "model/replica.sv", "model/removal.sv", "model/comparator.sv",
         "model/channel.sv", "rtl/sequencer.sv", "rtl/sim/sg13g2_lgcp_1.sv")
BUILT = spice.ROOT / "build" / "model" / "channel_tb.vvp"

# frontend run
QUIET = (390e-9, 950e-9)
RAMP = (500e-9, 880e-9, 1e-6)
STEP_UP = (995e-9, 1195e-9, -50e-6, 1001e-9, 1010e-9)
STEP_DOWN = (1195e-9, 1395e-9, 50e-6, 1201e-9, 1210e-9)
SATURATED_LOW = (2700e-9, 2790e-9, 2e-6)
SATURATED_HIGH = (4040e-9, 4090e-9, -2e-6)
# the output stages leave their range softly, so saturation allows this much creep over its window
SATURATION_FLAT = 20e-3
READ_FIT = (400e-9, 2000e-9)

# core run: event times, codes and input steps
EVENTS = tuple(time * 1e-6 for time in (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 17, 22))
CODES = (0, 1, 2, 4, 8, 16, 17, 18, 20, 24, 31, 14, 14, 14)
EVENT_WINDOW = 400e-9
# code 31 checks the fit and does not enter it
CHECKS = (31,)
INPUT_STEP = (12.5e-6, 16.95e-6)

# comparator deck's slope on its fast fall, V/s
COMPARATOR_SLOPE = 2e6

# the plate settles through its switch and the replica's 2 kohm output in about this time
TAU_SWITCH = 10e-9
STEP_NS = 0.5
TRIM_CURRENT = 100e-9


class ModelError(RuntimeError):
    pass


@dataclass
class Fit:
    integrator: dict
    replica: dict
    removal: dict
    comparator: dict

    @property
    def values(self):
        return {**self.integrator, **self.replica, **self.removal, **self.comparator}

    def plusargs(self):
        return plusargs(self.values)


def plusargs(values):
    return [f"+{name}={value:.9g}" for name, value in values.items()]


def load(path):
    """Model parameters from a file of '+name=value' lines, as model/typical.args holds them."""
    values = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, equals, value = line.partition("=")
        try:
            if not (name.startswith("+") and equals and name[1:].isidentifier()):
                raise ValueError
            values[name[1:]] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {line!r} is no '+name=number'") from None
    if not values:
        raise ModelError(f"{path} holds no parameter")
    return values


# block runs

def compose(deck, folder, header, netlist, parameters=None, includes=()):
    """A bench deck with signoff's header and cells in place of its own includes."""
    title = f"* {spice.project_file(deck, folder).splitlines()[0]} at {spice.corner()}"
    return event.assemble(title, deck, folder, header, netlist, includes, parameters)


def block_run(folder, name, deck, header, netlist, table=None, parameters=None, includes=()):
    run_folder = Path(folder) / name
    log = spice.run(compose(deck, run_folder, header, netlist, parameters, includes), run_folder, name)
    if table is None:
        return spice.figures(log)
    return spice.read_table(run_folder / table)


# fits

def _window(time, start, stop):
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 10:
        raise ModelError(f"the run holds under 10 points between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return chosen


def _slope(time, values, start, stop):
    chosen = _window(time, start, stop)
    return float(np.polyfit(time[chosen], values[chosen], 1)[0])


def integrator_response(time, current, c_f_eff, tau, slew_up, slew_down, swing=0.0):
    """Swing of out_fast from its start, the model's integrator equations on this time grid."""
    charge, result = -swing * c_f_eff, np.empty_like(time)
    for index in range(time.size):
        if index:
            step = time[index] - time[index - 1]
            charge += current[index - 1] * step
            change = (-charge / c_f_eff - swing) * (1 - np.exp(-step / tau))
            swing += min(max(change, -slew_down * step), slew_up * step)
        result[index] = swing
    return result


def pulse(time, amplitude, start, stop):
    """The deck's trapezoid current pulse: 1 ns edges, flat from start to stop."""
    rise = np.clip((time - (start - 1e-9)) / 1e-9, 0, 1)
    fall = np.clip(((stop + 1e-9) - time) / 1e-9, 0, 1)
    return amplitude * np.minimum(rise, fall)


def first_order(time, values, tau, initial=None):
    result, state = np.empty_like(values), values[0] if initial is None else initial
    for index in range(values.size):
        if index:
            state += (values[index] - state) * (1 - np.exp(-(time[index] - time[index - 1]) / tau))
        result[index] = state
    return result


def fit_integrator(table):
    time, v_in, out_fast, out = table["time"], table["v(in)"], table["v(xfrontend.out_fast)"], table["v(out)"]
    # against vref, so that a slow move of the reference reads as neither gain nor capacitance
    swing = out_fast - table["v(xfrontend.vref)"]
    error = v_in - table["v(xfrontend.vref)"]
    found = {}
    found["out_reset"] = waveform.value_at(time, out_fast, QUIET[0])
    found["v_ref"] = waveform.value_at(time, v_in, QUIET[0])

    # ramp: effective feedback capacitance, and the node's move between the quiet points around it
    start, stop, current = RAMP
    slope = _slope(time, swing, start, stop)
    if slope >= 0:
        raise ModelError("out_fast does not fall on the 1 uA ramp")
    found["c_f_eff"] = current / -slope
    moved = [waveform.value_at(time, values, QUIET[1]) - waveform.value_at(time, values, QUIET[0]) for values in (swing, error)]
    if moved[1] * moved[0] >= 0:
        raise ModelError(f"the input node moved {moved[1] * 1e3:.3f} mV with the output {moved[0]:.3f} V, so no gain can be read")
    found["gain"] = -moved[0] / moved[1]
    if not 100 < found["gain"] < 1e7:
        raise ModelError(f"the gain read from the ramp, {found['gain']:.3g}, is no amplifier's")

    # saturation: out_fast's limits and the node's capacitance with the loop open
    start, stop, current = SATURATED_LOW
    chosen = _window(time, start, stop)
    if np.ptp(out_fast[chosen]) > SATURATION_FLAT:
        raise ModelError("out_fast is not saturated low at the end of the 2 uA ramp")
    found["out_low"] = float(out_fast[chosen].mean())
    found["c_total"] = current / _slope(time, error, start, stop)
    start, stop, _ = SATURATED_HIGH
    chosen = _window(time, start, stop)
    if np.ptp(out_fast[chosen]) > SATURATION_FLAT:
        raise ModelError("out_fast is not saturated high at the end of the -2 uA ramp")
    found["out_high"] = float(out_fast[chosen].mean())
    if not (found["out_low"] < found["out_reset"] < found["out_high"] and found["c_total"] > found["c_f_eff"]):
        raise ModelError(f"the output range or node capacitance makes no sense: {found}")

    # removal-sized steps: closed-loop time constant and slew each way
    def residual(values, start, stop, amplitude, pulse_start, pulse_stop):
        chosen = _window(time, start, stop)
        grid = time[chosen]
        tau, slew_up, slew_down = values * np.array([1e-9, 1e7, 1e7])
        model = integrator_response(grid, pulse(grid, amplitude, pulse_start, pulse_stop), found["c_f_eff"], tau, slew_up, slew_down)
        return (model + out_fast[chosen][0]) - out_fast[chosen]

    def both(values):
        return np.concatenate([residual(values, *STEP_UP), residual(values, *STEP_DOWN)])

    solved = optimize.least_squares(both, x0=[10, 5, 5], bounds=([0.5, 0.1, 0.1], [200, 1000, 1000]))
    if not solved.success:
        raise ModelError(f"the step fit failed: {solved.message}")
    found["tau"], found["slew_up"], found["slew_down"] = solved.x * np.array([1e-9, 1e7, 1e7])

    # readout filter
    chosen = _window(time, *READ_FIT)

    def read_residual(values):
        tau_read, offset = values[0] * 1e-9, values[1] * 1e-3
        return first_order(time[chosen], out_fast[chosen], tau_read) + offset - out[chosen]

    solved = optimize.least_squares(read_residual, x0=[800, 0], bounds=([10, -500], [10000, 500]))
    if not solved.success:
        raise ModelError(f"the readout fit failed: {solved.message}")
    found["tau_read"], found["read_offset"] = solved.x[0] * 1e-9, solved.x[1] * 1e-3
    return {name: float(value) for name, value in found.items()}


def event_packets(table):
    """(packet, V_ls) of each event of the core run."""
    time, current = table["time"], table["i(vmeasure)"]
    shift = table["v(in)"] - table["v(vpre)"]
    packets, shifts = [], []
    for start in EVENTS:
        chosen = _window(time, start - 5e-9, start + EVENT_WINDOW)
        packets.append(float(np.trapezoid(current[chosen], time[chosen])))
        shifts.append(waveform.value_at(time, shift, start - 5e-9))
    return np.array(packets), np.array(shifts)


def fit_removal(packets, shifts, codes=CODES, checks=CHECKS):
    """C_sw at code 0, each trim bit's capacitance, what each lower bit adds with bit 4 set, and the charge
    injected, by least squares on packet = V_ls * C_sw(code) + Q_inject over every event but the check codes."""
    packets, shifts = np.asarray(packets, dtype=float), np.asarray(shifts, dtype=float)
    if packets.shape != shifts.shape or packets.size != len(codes):
        raise ModelError(f"{len(codes)} codes need as many packets and level shifts")
    if not (np.all(np.isfinite(packets)) and np.all(np.isfinite(shifts)) and np.all(shifts > 0)):
        raise ModelError("a packet or level shift is not a finite positive number")
    used = np.array([code not in checks for code in codes])
    rows = [[shift * weight for weight in terms(code)] + [1.0] for shift, code, keep in zip(shifts, codes, used) if keep]
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ModelError("the codes and levels do not separate every trim bit, bit 4's pairs and the injected charge")
    solution, *_ = np.linalg.lstsq(matrix, packets[used], rcond=None)
    found = dict(zip(TERMS, solution[:-1]))
    found["q_inject"] = solution[-1]
    if found["c_zero"] <= 0 or any(found[f"c_bit{bit}"] <= 0 for bit in range(5)):
        raise ModelError(f"a fitted capacitance is not positive: {found}")
    found["tau_switch"] = TAU_SWITCH
    return {name: float(value) for name, value in found.items()}


# C_sw(code) = c_zero + the set bits + c_pairN for each lower bit N set together with bit 4, because an open
# bit 4 unit changes what its neighbours add
TERMS = ("c_zero", *(f"c_bit{bit}" for bit in range(5)), *(f"c_pair{bit}" for bit in range(4)))


def terms(code):
    bits = [(code >> bit) & 1 for bit in range(5)]
    return [1, *bits, *(bits[4] * bits[bit] for bit in range(4))]


def removal_packets(removal, shifts, codes=CODES):
    """Packets that the fitted removal parameters give at these level shifts and codes."""
    return np.array([shift * capacitance(removal, code) + removal["q_inject"] for shift, code in zip(shifts, codes)])


def fit_replica(table):
    time, v_in, vpre, vth = table["time"], table["v(in)"], table["v(vpre)"], table["v(vth)"]
    step, settled = INPUT_STEP
    before = step - 50e-9
    found = {"v_in_op": waveform.value_at(time, v_in, before), "vpre_op": waveform.value_at(time, vpre, before),
             "vth_op": waveform.value_at(time, vth, before)}
    moved = waveform.value_at(time, v_in, settled) - found["v_in_op"]
    if abs(moved) < 0.1:
        raise ModelError("the input step of the core run did not reach the input node")
    found["tracking"] = (waveform.value_at(time, vpre, settled) - found["vpre_op"]) / moved
    found["tracking_th"] = (waveform.value_at(time, vth, settled) - found["vth_op"]) / moved
    if not (0 < found["tracking"] < 1.2 and 0 < found["tracking_th"] < 1.2):
        raise ModelError(f"a tracking gain is out of range: {found}")

    # held node's lag, fitted to vpre after the step
    chosen = _window(time, step + 15e-9, settled)
    target = found["vpre_op"] + found["tracking"] * (v_in[chosen] - found["v_in_op"])

    def residual(values):
        return first_order(time[chosen], target, values[0] * 1e-9, vpre[chosen][0]) - vpre[chosen]

    solved = optimize.least_squares(residual, x0=[300], bounds=([1], [1e5]))
    if not solved.success:
        raise ModelError(f"the replica lag fit failed: {solved.message}")
    found["tau_held"] = solved.x[0] * 1e-9
    return {name: float(value) for name, value in found.items()}


def fit_comparator(figures):
    for name in ("delay_ns", "hysteresis_mv"):
        if name not in figures:
            raise ModelError(f"the comparator run printed no {name}")
    if "vtrip" not in figures:
        raise ModelError("the comparator run printed no trip level")
    offset = figures["vtrip"]
    # the deck times its delay from the zero crossing, so the offset's share is taken out
    delay = figures["delay_ns"] - max(0.0, -offset) / COMPARATOR_SLOPE * 1e9
    if not (0 < delay < 1000 and 0 <= figures["hysteresis_mv"] < 200):
        raise ModelError(f"comparator figures out of range: {figures}")
    return {"offset": offset, "hysteresis": figures["hysteresis_mv"] * 1e-3, "delay_ns": delay}


# model runs

def compile_bench(top, bench, built):
    """Icarus image of a bench around the channel model; any warning fails it."""
    built = Path(built)
    built.parent.mkdir(parents=True, exist_ok=True)
    sources = [str(spice.ROOT / name) for name in (*MODEL, bench)]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(spice.ROOT / "model"), "-s", top, "-o", str(built),
                           *sources], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"iverilog failed on {top}: {done.stderr.strip()}")
    return built


def build_model(built=BUILT):
    """The record bench's image; a bench run builds its own in its run folder, as the corners run at once."""
    return compile_bench("channel_tb", "model/channel_tb.sv", built)


@dataclass
class Record:
    events: list
    figures: dict


def run_model(values, code, current, on, off, stop, read=None, extra=(), built=BUILT):
    """One run of the model's record bench with these parameters; times in s."""
    if not 0 <= on <= off or (read is not None and not 0 <= read <= stop):
        raise ModelError(f"record times out of order: on {on}, off {off}, read {read}, stop {stop}")
    arguments = plusargs(values) + [f"+code={code}", f"+current={current:.9g}", f"+on_ns={on * 1e9:.6g}",
                                  f"+off_ns={off * 1e9:.6g}", f"+stop_ns={stop * 1e9:.6g}"]
    if read is not None:
        arguments.append(f"+read_ns={read * 1e9:.6g}")
    done = subprocess.run(["vvp", "-n", str(built), *arguments, *extra], capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "fatal" in output.lower() or "error" in output.lower():
        raise ModelError(f"the model run failed: {output.strip()[-400:]}")
    events = []
    for line in output.split("\n"):
        if line.startswith("event "):
            parts = line.split()
            events.append((float(parts[2]) * 1e-9, float(parts[3]), float(parts[4])))
    figures = spice.figures(output)
    for name in ("count", "out_start", "out_stop"):
        if name not in figures:
            raise ModelError(f"the model run printed no {name}")
    return Record(events, figures)


def model_packet(values, code, built=BUILT):
    """Packet of the first event from reset at the trim current."""
    span = (values["out_reset"] - values["vth_op"]) * values["c_f_eff"] / TRIM_CURRENT
    stop = event.RESET + 500e-9 + 1.5 * span + 1e-6
    record = run_model(values, code, TRIM_CURRENT, event.RESET + 500e-9, stop, stop, built=built)
    if not record.events:
        raise ModelError(f"the model made no event at code {code} in {stop * 1e6:.1f} us")
    return record.events[0][1]


def predicted_code(values, target=trim.TARGET):
    """Code whose fitted C_sw times the operating V_ls plus the injection is nearest the target."""
    shift = values["v_in_op"] - values["vpre_op"]
    packets = [shift * capacitance(values, code) + values["q_inject"] for code in range(32)]
    return int(np.argmin(np.abs(np.array(packets) - target)))


def capacitance(removal, code):
    return sum(removal[name] * weight for name, weight in zip(TERMS, terms(code)))


def trim_search(packet_at, start, target=trim.TARGET):
    """(code, packet) nearest the target: from a start code, walk on the model while a neighbour is nearer."""
    if not 0 <= start <= 31:
        raise ModelError(f"start code {start} is outside 0 to 31")
    seen = {start: packet_at(start)}
    code = start
    while True:
        for neighbour in (code - 1, code + 1):
            if 0 <= neighbour <= 31 and neighbour not in seen:
                seen[neighbour] = packet_at(neighbour)
        best = min((candidate for candidate in seen if abs(candidate - code) <= 1),
                   key=lambda candidate: abs(seen[candidate] - target))
        if best == code:
            return code, seen[code]
        code = best


def agreement_pct(model_charge, transistor_charge):
    if not (np.isfinite(model_charge) and np.isfinite(transistor_charge)) or transistor_charge <= 0:
        raise ModelError("the reconstructed charges must be finite and the transistors' positive")
    return abs(model_charge - transistor_charge) / transistor_charge * 100


def main():
    try:
        header, netlist, folder = spice.environment()
        dvdd = trim.dvdd()
        built = build_model(Path(folder) / "channel_tb.vvp")

        # block runs
        with ThreadPoolExecutor(2) as pool:
            frontend = pool.submit(block_run, folder, "frontend", FRONTEND_DECK, header, netlist, "frontend.txt",
                                   includes=("ip/frontend.sp",))
            core = pool.submit(block_run, folder, "core", CORE_DECK, header, netlist, "core.txt")
            frontend, core = frontend.result(), core.result()
        replica = fit_replica(core)
        comparator_figures = block_run(folder, "comparator", COMPARATOR_DECK, header, netlist,
                                       parameters={"vth": replica["vth_op"]})
        packets, shifts = event_packets(core)
        fit = Fit(fit_integrator(frontend), replica, fit_removal(packets, shifts), fit_comparator(comparator_figures))
        misfit = removal_packets(fit.removal, shifts) - packets
        kept = [code not in CHECKS for code in CODES]

        # trim search on the model
        pretrim = model_packet(fit.values, trim.MIDDLE, built)
        code, trimmed = trim_search(lambda value: model_packet(fit.values, value, built),
                                    predicted_code(fit.values))

        # the trimmed channel, model and transistors, 1 uA for 5 us
        start, stop = channel.START, channel.START + channel.DURATION + channel.IDLE
        record = run_model(fit.values, code, channel.CURRENT, start, start + channel.DURATION, stop, read=start,
                           built=built)
        capacitance_eff = fit.integrator["c_f_eff"]
        model_charge = channel.reconstruct(int(record.figures["count"]), record.figures["out_start"],
                                           record.figures["out_stop"], capacitance_eff)
        run = event.simulate(folder, "channel", channel.CURRENT, code, stop + 20e-9, dvdd, t_on=start,
                             t_off=start + channel.DURATION)
        count = run.count(stop)
        transistor_charge = channel.reconstruct(count, waveform.value_at(run.time, run.table["v(out)"], start),
                                                waveform.value_at(run.time, run.table["v(out)"], stop), capacitance_eff)
        agreement = agreement_pct(model_charge, transistor_charge)
    except (ModelError, trim.TrimError, event.EventError, spice.SimulationError, waveform.MeasurementError) as error:
        sys.exit(f"model bench failed: {error}")

    (Path(folder) / "parameters.txt").write_text("\n".join(fit.plusargs()) + "\n")
    print(f"* model bench at {spice.corner()}: real-number model fitted to block runs, against the channel on transistors")
    for group in (fit.integrator, fit.replica, fit.removal, fit.comparator):
        print("* " + " ".join(f"{name}={value:.5g}" for name, value in group.items()))
    print(f"code = {code}")
    print(f"packet_pretrim_fc = {pretrim * 1e15:.4f}")
    print(f"packet_trimmed_fc = {trimmed * 1e15:.4f}")
    print(f"fit_misfit_fc = {np.abs(misfit[kept]).max() * 1e15:.3f}")
    print(f"check_code31_fc = {misfit[CODES.index(31)] * 1e15:.3f}")
    print(f"c_f_eff_ff = {fit.integrator['c_f_eff'] * 1e15:.4f}")
    print(f"v_ls_v = {fit.replica['v_in_op'] - fit.replica['vpre_op']:.5f}")
    print(f"count_model = {int(record.figures['count'])}")
    print(f"count_transistors = {count}")
    print(f"charge_model_pc = {model_charge * 1e12:.5f}")
    print(f"charge_transistors_pc = {transistor_charge * 1e12:.5f}")
    print(f"agreement_pct = {agreement:.4f}")


if __name__ == "__main__":
    main()
