"""CLK to Q of ep_tmr_dfrbp_1 against three sg13g2_dfrbp_1 and the smallest kit-gate voter, in one run.
The kit cells are the kit's sg13g2_stdcell.spice, which has no wiring, or their netlists extracted
by `signoff extract` like ours."""

import re
from pathlib import Path

from . import corners, spice
from .errors import CharacteriseError
from .filter import header

DECK = Path(__file__).parent / "benches" / "tmr_vs_kit.sp"
CELL = "ep_tmr_dfrbp_1"
FIGURES = ("tmr_rise_ps", "tmr_fall_ps", "kit_rise_ps", "kit_fall_ps")
KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_a22oi_1")


def run(netlists, work, limits, corner_name="tt", deck=DECK, kit_netlists=None):
    """{figure: ps} of the bench on netlists/ep_tmr_dfrbp_1.spice at the corner; the kit cells from
    kit_netlists/CELL.spice where that is given, else from the kit's sg13g2_stdcell.spice."""
    corner = corners.read(limits, corner_name)
    netlist = Path(netlists) / f"{CELL}.spice"
    kit = [Path(kit_netlists) / f"{name}.spice" for name in KIT_CELLS] if kit_netlists else []
    for path in [netlist, *kit]:
        if not path.is_file():
            raise CharacteriseError(f"the netlist {path} does not exist")
    if not Path(deck).is_file():
        raise CharacteriseError(f"the bench {deck} is missing")
    folder = spice.prepare(work)
    for path in [netlist, *kit]:
        (folder / path.name).write_text(path.read_text())
    body = Path(deck).read_text().rstrip("\n").split("\n")
    if body[-1].strip().lower() == ".end":
        body = body[:-1]
    includes = [f'.include "{path.name}"' for path in kit] or [".include sg13g2_stdcell.spice"]
    lines = [body[0], *header(corner, netlist.name), *includes, *body[1:]]
    text = spice.run(folder, "tmr_vs_kit.sp", lines)
    found = dict(re.findall(r"^(\w+_ps) = (\S+)\s*$", text, re.M))
    if set(found) != set(FIGURES):
        raise CharacteriseError(f"the bench in {folder} printed {', '.join(sorted(found)) or 'nothing'}, "
                                f"not {', '.join(FIGURES)}")
    return {name: float(found[name]) for name in FIGURES}
