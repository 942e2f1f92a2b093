"""Kit corner headers for runs that signoff does not place: crossings of the corners, and long make targets."""

import itertools
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CONFIG = spice.ROOT / "signoff" / "rotiq.toml"
LIMITS = spice.ROOT / "signoff" / "rotiq.limits.toml"
PASSIVE = ("typ", "wcs", "bcs")
EXTRACTED = spice.ROOT / "build" / "extracted"
DRAWN = ("removal", "replica", "integrator")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    mos: str
    res: str
    cap: str
    temp: float
    vdd: float
    dvdd: float

    def __post_init__(self):
        if self.mos not in ("tt", "ss", "ff"):
            raise CornerError(f"MOS corner {self.mos!r} is none of tt, ss, ff")
        for name in ("res", "cap"):
            if getattr(self, name) not in PASSIVE:
                raise CornerError(f"{name} corner {getattr(self, name)!r} is none of {', '.join(PASSIVE)}")
        if not (-60 <= self.temp <= 150 and 0 < self.vdd < 5 and 0 < self.dvdd < 2):
            raise CornerError(f"temperature or supply out of range in {self}")

    @property
    def name(self):
        return f"{self.mos}_r{self.res}_c{self.cap}_{self.temp:g}C_{self.vdd:g}V"

    @property
    def diode(self):
        return {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[self.mos]


def sign_off_corner(name):
    """A corner of the locked limits, as a crossing."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if name not in corners:
        raise CornerError(f"no corner {name!r} in {LIMITS.name}")
    entry = corners[name]
    return Crossing(entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"), float(entry["temp"]),
                    float(entry["vdd"]), float(entry["params"]["dvdd"]))


def crossings(mos=("tt", "ss", "ff"), res=("wcs", "bcs"), cap=("wcs", "bcs"), temps=(-20, 85), supplies=((3.0, 1.08), (3.6, 1.32))):
    """Every combination of the given corners, with the typical point first."""
    found = [Crossing("tt", "typ", "typ", 27, 3.3, 1.2)]
    for parts in itertools.product(mos, res, cap, temps, supplies):
        process, resistor, capacitor, temp, (vdd, dvdd) = parts
        found.append(Crossing(process, resistor, capacitor, temp, vdd, dvdd))
    return found


def options():
    return tomllib.loads(CONFIG.read_text())["spice"]["options"]


def header(crossing, seed=1):
    """The lines that signoff puts ahead of a deck, for this crossing."""
    for path in (MODELS, STDCELLS):
        if not path.exists():
            raise CornerError(f"{path} is missing: PDK_ROOT must hold the ihp-sg13g2 kit")
    # the hbt corner follows the resistor corner, as in the sign-off corners; no block uses an hbt
    hbt = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}[crossing.res]
    lines = [f"* {crossing.name}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{crossing.mos}",
             f".lib {MODELS}/cornerMOShv.lib mos_{crossing.mos}",
             f".lib {MODELS}/cornerRES.lib res_{crossing.res}",
             f".lib {MODELS}/cornerCAP.lib cap_{crossing.cap}",
             f".lib {MODELS}/cornerHBT.lib {hbt}",
             f".lib {MODELS}/cornerDIO.lib {crossing.diode}",
             f".option seed={seed} {options()}",
             f".temp {crossing.temp:g}",
             f".param vdd={crossing.vdd:g}",
             f".param dvdd={crossing.dvdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder, commands=()):
    """Start-up file with the kit's compiled models, as signoff writes one for its own runs, and any further
    commands; returns the environment."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = sorted(MODELS.parent.joinpath("osdi").glob("*.osdi"))
    if not models:
        raise CornerError(f"no compiled models under {MODELS.parent / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in models]
    lines += list(commands)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def netlist(cells, drawn=()):
    """The subcircuits of these blocks with the kit's stdcells: schematics, and for the drawn cells the
    netlists that `signoff extract signoff/core.toml` leaves in build/extracted."""
    parts = [f".include {STDCELLS}"]
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice" if cell in drawn else spice.ROOT / "ip" / f"{cell}.sp"
        if not path.is_file():
            raise CornerError(f"{path} does not exist")
        parts.append(path.read_text())
    return "\n".join(parts)
