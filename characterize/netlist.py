"""Reads a cell's flat SPICE netlist (build/extracted/CELL.spice from `signoff extract`, or a
schematic) far enough to check it before ngspice sees it: one .subckt of the cell, whose ports
are the cell's pins and supplies, made of devices whose models the characteriser loads."""

import dataclasses
import re
from pathlib import Path

from .errors import CharacteriseError

# The transistors of cornerMOSlv.lib, the only models the characteriser loads.
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
# signoff raises resistors below this to it when it simulates a netlist, since micro-ohm resistors stall
# ngspice; the characteriser simulates the same circuit.
LEAST_OHMS = 0.05
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1}


@dataclasses.dataclass
class Netlist:
    path: Path
    name: str
    ports: list  # as the .subckt line spells them, in order
    devices: int
    text: str  # what is simulated: the file, with resistors below LEAST_OHMS raised to it

    def port(self, pin):
        """The netlist's spelling of a pin."""
        return next(port for port in self.ports if port.lower() == pin.lower())


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    return float(match[1]) * SCALES[match[2]] if match else None


def _lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read(path, cell):
    """The netlist of the cell (a describe.Cell) at path, checked."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the netlist {path} of {cell.name} is missing (make it with `signoff extract signoff/epiguard.toml {cell.name}`)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CharacteriseError(f"the netlist {path} is not text: it is no SPICE netlist of {cell.name}") from None
    lines = _lines(text)
    heads = [line for line in lines if re.match(rf"(?i)\.subckt\s+{re.escape(cell.name)}(\s|$)", line)]
    if len(heads) != 1:
        raise CharacteriseError(f"the netlist {path} is garbled: it holds {len(heads)} '.subckt {cell.name}' lines where one belongs")
    start = lines.index(heads[0])
    ends = [at for at in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[at])]
    if not ends:
        raise CharacteriseError(f"the netlist {path} is garbled: .subckt {cell.name} has no .ends")
    ports = [word for word in heads[0].split()[2:] if "=" not in word]
    wanted = {pin.lower() for pin in cell.ports}
    if sorted(port.lower() for port in ports) != sorted(wanted):
        raise CharacteriseError(f"the netlist {path} is garbled: .subckt {cell.name} has the ports {' '.join(ports) or '(none)'}, "
                                f"and the cell has {' '.join(cell.ports)}")
    devices = 0
    for line in lines[start + 1:ends[0]]:
        words = line.split()
        letter = words[0][0].upper()
        if letter == "X":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.lower() not in MODELS:
                raise CharacteriseError(f"the netlist {path}: {words[0]} is a {model}; the characteriser loads only {', '.join(sorted(MODELS))}")
            devices += 1
        elif letter in "RC":
            if len(words) < 4 or number(words[3].split("=")[-1]) is None:
                raise CharacteriseError(f"the netlist {path} is garbled: cannot read the value of {line[:80]!r}")
        elif line.startswith("."):
            raise CharacteriseError(f"the netlist {path}: {words[0]} inside .subckt {cell.name} is not read here")
        else:
            raise CharacteriseError(f"the netlist {path} is garbled: {line[:80]!r} is no transistor, resistor or capacitor")
    if not devices:
        raise CharacteriseError(f"the netlist {path} is garbled: .subckt {cell.name} holds no transistor")

    def raise_ohms(match):
        ohms = number(match[2])
        return f"{match[1]}{LEAST_OHMS}" if ohms is not None and ohms < LEAST_OHMS else match[0]

    simulated = re.sub(r"(?im)^(r\S* +\S+ +\S+ +)(\S+)", raise_ohms, text)
    return Netlist(path, cell.name, ports, devices, simulated)
