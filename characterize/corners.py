"""Corners by name from the limits file's [[corner]] tables, and the kit's ngspice set-up."""

import dataclasses
import tomllib
from pathlib import Path

from epiguard import kit

from .errors import CharacteriseError

KIT = kit.NAME
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# kit condition names
PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast", "sf": "sf", "fs": "fs"}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def models(self):
        """The section of cornerMOSlv.lib that holds this corner's transistors."""
        return f"mos_{self.process}"

    @property
    def conditions(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"{PROCESS_WORDS[self.process]}_{volts}V_{temp}C"


def read(limits, name):
    """The named corner of the limits file, after checking that the file names this kit."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"the limits file {path} is missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the limits file {path}: {error}") from None
    kit = table.get("kit")
    if kit != KIT:
        raise CharacteriseError(f"{path} names the kit {kit!r}; this characteriser serves {KIT} only")
    entries = [entry for entry in table.get("corner", []) if isinstance(entry, dict)]
    found = [entry for entry in entries if entry.get("name") == name]
    if not found:
        names = ", ".join(str(entry.get("name")) for entry in entries) or "none"
        raise CharacteriseError(f"{path} has no [[corner]] named {name!r} (it has: {names})")
    entry = found[0]
    process = entry.get("process", name)
    if process not in PROCESSES:
        raise CharacteriseError(f"corner {name}: process is one of {', '.join(PROCESSES)}, not {process!r}")
    try:
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError(f"corner {name} in {path} needs vdd (volts) and temp (Celsius) as numbers") from None
    return Corner(name, process, vdd, temp)


def kit_root():
    """$PDK_ROOT/ihp-sg13g2, which must hold the ngspice set-up and models."""
    try:
        root = kit.root()
    except kit.KitError as error:
        raise CharacteriseError(str(error)) from None
    for part in ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib"):
        if not (root / part).is_file():
            raise CharacteriseError(f"the kit's {part} is not under {root}")
    return root
