"""ngspice runs, each in its own folder with the kit's .spiceinit and one thread."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import corners
from .errors import CharacteriseError

# We take the options of signoff's arcs check, so that both simulate alike. The absolute current
# tolerance is added per deck.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open|^Too (few|many) parameters|Undefined parameter|"
                    r"could not find a valid modelname|unknown subckt|is not a valid .* line", re.M)


def header(title, corner, netlist_name):
    """A deck's first lines: title, the corner's transistors, the netlist, temperature."""
    return [f"* {title}", f".lib cornerMOSlv.lib {corner.models}", f'.include "{netlist_name}"', f".temp {corner.temp:g}"]


def prepare(folder):
    """An empty run folder with the kit's .spiceinit in it, and one thread a run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = corners.kit_root()
    text = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + "\n* added by the characteriser: one thread a run\nset num_threads=1\n")
    return folder


def environment():
    kit = corners.kit_root()
    return os.environ | {"PDK_ROOT": str(kit.parent), "PDK": corners.KIT, "OMP_NUM_THREADS": "1"}


def run(folder, deck, lines):
    """Write the deck into its folder and run ngspice there. Returns the log's text."""
    folder = Path(folder)
    path = folder / deck
    path.write_text("\n".join(lines) + "\n.end\n")
    log = path.with_suffix(".log")
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(), capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if found or done.returncode != 0:
        said = "; ".join(found[:2]) or f"exit code {done.returncode}"
        raise CharacteriseError(f"ngspice failed on {path}: {said}; see {log}")
    return text


def read_columns(path, count):
    """The columns of a wrdata file written with wr_singlescale: time, then count vectors."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1 or not np.isfinite(data).all():
        raise CharacteriseError(f"{path} does not hold {count} finite vectors")
    return data.T


def printed(text):
    """{name: value} of the 'name = number' lines of a log."""
    return {match[1].lower(): float(match[2]) for match in
            re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text)}
