"""The filter bench of ep_tfilt_1 outside signoff: the deck that signoff runs as [[bench]] tfilt,
at one corner on a given netlist, one pulse of a given width in a deck of its own, and the
comparison with the smallest filter of kit gates in one run of the same deck."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, spice
from .errors import CharacteriseError

DECK = Path(__file__).parent / "benches" / "tfilt.sp"
KIT_FILTER = Path(__file__).parent / "benches" / "kit_tfilt.spice"
CELL = "ep_tfilt_1"
# the deck's load, pulse edge and reading: X within this share of the supply of its resting rail
LOAD_F = 23.4e-15
RAMP_S = 31e-12
WITHIN = 0.1
FIGURE = re.compile(r"^(reject_ps|delay_ps) = (\S+)\s*$", re.M)


def header(corner, netlist_name):
    """What signoff puts in front of the deck: models, the netlist, temperature and supply."""
    return [f".lib cornerMOSlv.lib {corner.models}", f'.include "{netlist_name}"', f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def _deck_lines(deck, cell):
    """The deck's lines after its title, with `cell` in place of ep_tfilt_1 in the instances."""
    path = Path(deck)
    if not path.is_file():
        raise CharacteriseError(f"the filter bench {path} is missing")
    lines = path.read_text().rstrip("\n").split("\n")
    if lines and lines[-1].strip().lower() == ".end":
        lines = lines[:-1]
    body = lines[1:]
    if cell != CELL:
        body = [re.sub(rf"\s{CELL}$", f" {cell}", line) if line.lower().startswith("x") else line for line in body]
    return body


def read_figures(text, where):
    """{"reject_ps": [rests low, rests high], "delay_ps": value} from a run's log; anything else fails."""
    found = {"reject_ps": [], "delay_ps": []}
    for name, value in FIGURE.findall(text):
        try:
            found[name].append(float(value))
        except ValueError:
            raise CharacteriseError(f"{where}: {name} = {value} is no number") from None
    if len(found["reject_ps"]) != 2 or len(found["delay_ps"]) != 1:
        said = [line.strip() for line in text.split("\n") if line.startswith("tfilt bench:")]
        raise CharacteriseError(f"{where}: the bench printed {len(found['reject_ps'])} reject_ps of 2 and "
                                f"{len(found['delay_ps'])} delay_ps of 1" + (f" ({'; '.join(said)})" if said else ""))
    return {"reject_ps": found["reject_ps"], "delay_ps": found["delay_ps"][0]}


def run_bench(netlist, corner, folder, cell=CELL, deck=DECK, extra=()):
    """Run the filter bench at `corner` on `netlist` (a file defining `cell`); returns its figures.
    `extra` are files that the netlist needs beside it (the kit's cells are found by .spiceinit)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"the netlist {netlist} does not exist")
    folder = spice.prepare(folder)
    (folder / netlist.name).write_text(netlist.read_text())
    includes = [f'.include "{Path(path).name}"' for path in extra]
    for path in extra:
        (folder / Path(path).name).write_text(Path(path).read_text())
    lines = [f"* filter bench on {cell} at {corner.name} ({corner.conditions})", *header(corner, netlist.name),
             *includes, *_deck_lines(deck, cell)]
    text = spice.run(folder, "tfilt.sp", lines)
    return read_figures(text, f"{folder / 'tfilt.sp'}")


def pulse_deck(corner, netlist_name, rest, width_s, cell=CELL):
    """One copy of the cell resting at `rest` (0 or 1), one pulse of `width_s` at 50% of the supply,
    the same edges and load as the bench; prints peak = the largest move of X from its rail, in V."""
    low, high = ("0", "{vdd}") if rest == 0 else ("{vdd}", "0")
    flat = width_s - RAMP_S
    if flat <= 0:
        raise CharacteriseError(f"a pulse of {width_s * 1e12:g} ps is shorter than its two half ramps")
    measure = "max" if rest == 0 else "min"
    return [f"* one pulse of {width_s * 1e12:.2f} ps on {cell} resting at A = {rest}, {corner.name} ({corner.conditions})",
            *header(corner, netlist_name), ".option method=gear",
            "vvdd vdd 0 {vdd}",
            f"va a 0 pulse({low} {high} 1n {RAMP_S:g} {RAMP_S:g} {flat:.6g} 100n)",
            f"xdut a x vdd 0 {cell}", f"cload x 0 {LOAD_F:g}",
            ".control", "tran 5p 5n",
            f"meas tran extreme {measure} v(x) from=0 to=5n",
            f"let peak = {'extreme' if rest == 0 else 'v(vdd)[0] - extreme'}",
            'echo "peak = $&peak"', "quit", ".endc"]


def pulse(netlist, corner, folder, rest, width_s, cell=CELL):
    """The largest move of X from its resting rail, as a share of the supply, for one pulse on A."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"the netlist {netlist} does not exist")
    folder = spice.prepare(folder)
    (folder / netlist.name).write_text(netlist.read_text())
    text = spice.run(folder, "pulse.sp", pulse_deck(corner, netlist.name, rest, width_s, cell))
    found = re.findall(r"^peak = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise CharacteriseError(f"the pulse deck in {folder} printed {len(found)} peaks, not one")
    return float(found[0]) / corner.vdd


def rejected(share):
    """Whether X stayed within the bench's band of its rail."""
    return share < WITHIN


def compare(netlists, work, limits, corner_name="tt"):
    """ep_tfilt_1 and the kit-gate filter of KIT_FILTER in one run of the bench each, side by side.
    Returns {name: figures}."""
    corner = corners.read(limits, corner_name)
    netlist = Path(netlists) / f"{CELL}.spice"
    jobs = {CELL: (netlist, CELL, ()), "kit_tfilt": (KIT_FILTER, "kit_tfilt", ())}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_bench, path, corner, Path(work) / name, cell, DECK, extra)
                   for name, (path, cell, extra) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}
