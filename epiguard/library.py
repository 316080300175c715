"""The cells of the epiguard library as cells/library.toml lists them."""

import argparse
import sys
import tomllib
from pathlib import Path

LIBRARY = Path(__file__).resolve().parents[1] / "cells" / "library.toml"


DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")


class LibraryError(Exception):
    pass


def load(path=LIBRARY):
    """{cell: {"built": bool, "replaces": ((count, kit cell), ...), "note": str, "voter": bool,
    "directions": {port: INPUT, OUTPUT or INOUT}}} in the file's order; voter marks a cell whose kit
    reference is the smallest kit voter, and directions name the ports whose direction the LEF and
    CDL writers cannot take from the schematic."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LibraryError(f"the cell list {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"cannot read the cell list {path}: {error}") from None
    cells = {}
    for name, entry in table.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("built"), bool):
            raise LibraryError(f"{path}: [{name}] needs built = true or false")
        if unknown := set(entry) - {"built", "replaces", "note", "voter", "directions"}:
            raise LibraryError(f"{path}: [{name}] has unknown keys {', '.join(sorted(unknown))}")
        if not isinstance(entry.get("note", ""), str):
            raise LibraryError(f"{path}: [{name}] note is a string")
        if not isinstance(entry.get("voter", False), bool):
            raise LibraryError(f"{path}: [{name}] voter is true or false")
        directions = entry.get("directions", {})
        if not isinstance(directions, dict) or not all(isinstance(port, str) and port and value in DIRECTIONS
                                                       for port, value in directions.items()):
            raise LibraryError(f"{path}: [{name}] directions maps ports to {', '.join(DIRECTIONS)}")
        replaces = entry.get("replaces", [])
        if not all(isinstance(part, list) and len(part) == 2 and isinstance(part[0], int) and part[0] > 0
                   and isinstance(part[1], str) for part in replaces):
            raise LibraryError(f"{path}: [{name}] replaces is a list of [count, kit cell]")
        cells[name] = {"built": entry["built"], "replaces": tuple((count, cell) for count, cell in replaces),
                       "note": entry.get("note", ""), "voter": entry.get("voter", False), "directions": dict(directions)}
    if not cells:
        raise LibraryError(f"{path} lists no cell")
    return cells


def directions(name, path=LIBRARY):
    """{port: direction} that the cell list gives the cell, or {} for a cell it does not list."""
    entry = load(path).get(name)
    return dict(entry["directions"]) if entry else {}


def built(path=LIBRARY):
    return [name for name, entry in load(path).items() if entry["built"]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epiguard.library",
                                     description="Print the library's cells, one line of names.")
    parser.add_argument("--built", action="store_true", help="only the cells that are built")
    parser.add_argument("--file", default=str(LIBRARY), help=f"the cell list (default {LIBRARY})")
    args = parser.parse_args(argv)
    try:
        names = built(args.file) if args.built else list(load(args.file))
    except LibraryError as error:
        print(f"epiguard.library: error: {error}", file=sys.stderr)
        return 2
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
