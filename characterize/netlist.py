"""A cell's netlist (build/extracted/CELL.spice, or a hierarchical schematic), checked before ngspice sees it."""

import dataclasses
from pathlib import Path

from epiguard import kit, spice

from .errors import CharacteriseError

# models from cornerMOSlv.lib
MODELS = set(kit.MOS_MODELS)
# signoff raises resistors below this when it simulates a netlist, because micro-ohm
# resistors stall ngspice; we simulate the same circuit.
LEAST_OHMS = 0.05


@dataclasses.dataclass
class Netlist:
    path: Path
    name: str
    ports: list  # as the .subckt line spells them, in order
    devices: int
    text: str  # what is simulated, with resistors below LEAST_OHMS raised to it

    def port(self, pin):
        """The netlist's spelling of a pin."""
        return next(port for port in self.ports if port.lower() == pin.lower())


def element_value(element):
    """The value of an R or C line, as a float, or None."""
    words = element.positional[2:3] or [element.params.get(element.letter, "")]
    try:
        return float(spice.value(words[0]))
    except ValueError:
        return None


def read(path, cell):
    """The netlist of the cell (a describe.Cell) at path, checked."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the netlist {path} of {cell.name} is missing (make it with `signoff extract signoff/epiguard.toml {cell.name}`)")
    try:
        parsed = spice.read(path)
    except spice.SpiceError as error:
        raise CharacteriseError(f"the netlist {path} is garbled: {error}") from None
    top = parsed.subckts.get(cell.name.lower())
    if top is None:
        raise CharacteriseError(f"the netlist {path} is garbled: it holds no '.subckt {cell.name}'")
    if sorted(port.lower() for port in top.ports) != sorted(pin.lower() for pin in cell.ports):
        raise CharacteriseError(f"the netlist {path} is garbled: .subckt {cell.name} has the ports {' '.join(top.ports) or '(none)'}, "
                                f"and the cell has {' '.join(cell.ports)}")

    devices, raised = 0, {}

    def check(sub, depth):
        nonlocal devices
        if depth > 32:
            raise CharacteriseError(f"the netlist {path} is garbled: subcircuits nest deeper than 32 levels below {cell.name}")
        for element in sub.elements:
            if element.letter == "x":
                model = element.positional[-1] if element.positional else ""
                child = parsed.subckts.get(model.lower())
                if child is not None:
                    if len(element.positional) - 1 != len(child.ports):
                        raise CharacteriseError(f"the netlist {path} is garbled: {element.name} in {sub.name} has "
                                                f"{len(element.positional) - 1} nodes and {child.name} has {len(child.ports)} ports")
                    check(child, depth + 1)
                    continue
                if model.lower() not in MODELS:
                    raise CharacteriseError(f"the netlist {path}: {element.name} is a {model}; the characteriser loads only "
                                            f"{', '.join(sorted(MODELS))} and the file's own subcircuits")
                devices += 1
            elif element.letter in "rc":
                ohms_or_farads = element_value(element)
                if len(element.positional) < 2 or ohms_or_farads is None:
                    raise CharacteriseError(f"the netlist {path} is garbled: cannot read the value of {' '.join(element.words)[:80]!r}")
                if element.letter == "r" and ohms_or_farads < LEAST_OHMS:
                    raised[element.line] = " ".join(element.words[:3] + [f"{LEAST_OHMS}"] + element.words[4:])
            else:
                raise CharacteriseError(f"the netlist {path} is garbled: {' '.join(element.words)[:80]!r} is no transistor, resistor or capacitor")

    check(top, 0)
    if not devices:
        raise CharacteriseError(f"the netlist {path} is garbled: .subckt {cell.name} holds no transistor")

    simulated = "\n".join(raised.get(number, line) for number, line in parsed.lines) + "\n"
    return Netlist(path, cell.name, top.ports, devices, simulated)
