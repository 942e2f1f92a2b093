"""Datasheet plots from the run folders of a signoff run: packet against sensor current, one event, the noise spectrum."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import event, spice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CURRENTS = ("10n", "25n", "63n", "158n", "398n", "1u")


def packets(folder):
    """{corner: [(current in A, packet in fC)]} from the packet bench's command logs."""
    found = {}
    for corner in CORNERS:
        log = folder / "packet" / corner / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing: run signoff first")
        values = spice.figures(log.read_text())
        scale = {"n": 1e-9, "u": 1e-6}
        found[corner] = [(float(label[:-1]) * scale[label[-1]], values[f"q_{label}_fc"]) for label in CURRENTS]
    return found


def packet_plot(folder, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, points in packets(folder).items():
        axes.semilogx([current for current, _ in points], [charge for _, charge in points], "o-", label=corner)
    axes.axhspan(495, 505, color="0.9", zorder=0)
    axes.set_xlabel("sensor current (A)")
    axes.set_ylabel("packet after trim (fC)")
    axes.set_title("packet bench, extracted core, one event per current")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def event_plot(folder, path, corner="tt"):
    table = spice.read_table(folder / "packet" / corner / "held_1u.txt")
    time = table["time"] * 1e9
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)
    axes[0].plot(time, table[event.OUT_FAST], label="out_fast")
    axes[0].plot(time, table[event.THRESHOLD], label="vth")
    axes[0].plot(time, table["v(out)"], label="out")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    axes[0].set_title(f"one event at 1 uA, {corner}, extracted core")
    axes[1].plot(time, table["v(xchannel.pre)"], label="pre")
    axes[1].plot(time, table["v(xchannel.dump)"], label="dump")
    axes[1].plot(time, table["v(xchannel.trip)"], label="trip")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def noise_plot(folder, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        table = spice.read_table(folder / "noise" / corner / "noise_out.txt")
        frequency = table["frequency"]
        axes.loglog(frequency, table["onoise_spectrum"] * 1e6, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at out (uV/rtHz)")
    axes.set_title("noise at out, zero current, .noise estimate")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rotiq/spec")
    target = Path("doc/plots")
    target.mkdir(parents=True, exist_ok=True)
    try:
        packet_plot(folder, target / "packet_current.png")
        event_plot(folder, target / "event_1u.png")
        noise_plot(folder, target / "noise_out.png")
    except (FileNotFoundError, KeyError, spice.SimulationError) as error:
        sys.exit(f"plots failed: {error}")


if __name__ == "__main__":
    main()
