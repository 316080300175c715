"""Node-group files: which nets a cell stores on, how they pair, and how its copies split."""

import re
import tomllib
from pathlib import Path

from epiguard.netlist import DeckError

KINDS = ("logic", "dice", "tmr", "reference")
_TOP_KEYS = {"kind", "pair", "copies", "ring", "storage"}
_PAIR_KEYS = {"nodes", "interlocked", "states"}
_COPY_KEYS = {"a", "b", "c", "nodes", "inputs"}
_RING_KEYS = {"devices", "tap"}
_STATE = re.compile(r"[01]+")


def schematic_name(name):
    """A net or instance path as KLayout's SPICE reader spells it: upper case, instances without their X."""
    parts = name.split(".")
    instances = [part[1:] if part[:1] in "xX" and len(part) > 1 else part for part in parts[:-1]]
    return ".".join(instances + [parts[-1]]).upper()


def device_name(name):
    """A device as the reader spells it: upper case, without its element letter (mn1 is N1, xa.xp0 is A.P0)."""
    parts = name.split(".")
    instances = [part[1:] if part[:1] in "xX" and len(part) > 1 else part for part in parts[:-1]]
    return ".".join(instances + [parts[-1][1:]]).upper()


def prefix_name(prefix):
    """An instance prefix such as xa. as the reader spells it (A.)."""
    return schematic_name(prefix.rstrip(".") + ".x")[:-1]


class Pair:
    def __init__(self, nodes, interlocked, states):
        self.nodes = nodes
        self.interlocked = interlocked
        self.states = states


class Groups:
    """A validated group file; node names are kept as written and mapped on use."""

    def __init__(self, path, kind):
        self.path = path
        self.kind = kind
        self.pairs = []
        self.copies = None
        self.rings = []
        self.storage = {}

    def nodes(self):
        """Every storage or sensitive node the file names, as written, in file order."""
        found = []
        for pair in self.pairs:
            found += pair.nodes
        for nodes in self.storage.values():
            found += nodes
        for nodes in copy_nodes(self).values():
            found += nodes
        return list(dict.fromkeys(found))


def _strings(value, where, path, allow_empty=False):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise DeckError(f"group file {path}: {where} must be a list of names")
    if not value and not allow_empty:
        raise DeckError(f"group file {path}: {where} is empty")
    if len(set(value)) != len(value):
        raise DeckError(f"group file {path}: {where} names a node twice")
    return value


def _keys(table, allowed, where, path):
    if not isinstance(table, dict):
        raise DeckError(f"group file {path}: {where} must be a table")
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise DeckError(f"group file {path}: unknown key {', '.join(unknown)} in {where}")


def read_toml(path, what):
    """A deck input in TOML; DeckError when it is missing or does not parse."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise DeckError(f"{what} {path} does not parse: {err}") from None


def load(path):
    """Read and check the file's own shape; names are checked against the schematic by `resolve`."""
    path = Path(path)
    data = read_toml(path, "group file")
    _keys(data, _TOP_KEYS, "the file", path)
    kind = data.get("kind")
    if kind not in KINDS:
        raise DeckError(f"group file {path}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    groups = Groups(path, kind)

    # pairs
    for number, pair in enumerate(data.get("pair", []), 1):
        where = f"pair {number}"
        _keys(pair, _PAIR_KEYS, where, path)
        nodes = _strings(pair.get("nodes"), f"{where} nodes", path)
        if len(nodes) != 2:
            raise DeckError(f"group file {path}: {where} must name two nodes, not {len(nodes)}")
        interlocked = pair.get("interlocked", False)
        if not isinstance(interlocked, bool):
            raise DeckError(f"group file {path}: {where} interlocked must be true or false")
        states = _strings(pair.get("states", []), f"{where} states", path, allow_empty=True)
        if any(not _STATE.fullmatch(state) for state in states):
            raise DeckError(f"group file {path}: {where} states are written as 0 and 1, such as 0101")
        if not interlocked and not states:
            raise DeckError(f"group file {path}: {where} is not interlocked and names no state in which it upsets")
        groups.pairs.append(Pair(nodes, interlocked, states))

    # copies
    if "copies" in data:
        copies = data["copies"]
        _keys(copies, _COPY_KEYS, "[copies]", path)
        for key in ("a", "b", "c", "nodes"):
            if key not in copies:
                raise DeckError(f"group file {path}: [copies] has no {key}")
            _strings(copies[key], f"[copies] {key}", path)
        _strings(copies.get("inputs", []), "[copies] inputs", path, allow_empty=True)
        groups.copies = {key: copies.get(key, []) for key in _COPY_KEYS}

    # guard rings
    for number, ring in enumerate(data.get("ring", []), 1):
        _keys(ring, _RING_KEYS, f"ring {number}", path)
        _strings(ring.get("devices"), f"ring {number} devices", path)
        if not isinstance(ring.get("tap"), str):
            raise DeckError(f"group file {path}: ring {number} has no tap net")
        groups.rings.append(ring)

    # storage groups
    if "storage" in data:
        _keys(data["storage"], set(data["storage"]), "[storage]", path)
        for name, nodes in data["storage"].items():
            _strings(nodes, f"[storage] {name}", path)
        groups.storage = dict(data["storage"])

    # sections each kind needs
    if kind == "dice" and not any(pair.interlocked for pair in groups.pairs):
        raise DeckError(f"group file {path}: a dice cell needs at least one interlocked [[pair]]")
    if kind == "tmr" and groups.copies is None:
        raise DeckError(f"group file {path}: a tmr cell needs a [copies] section")
    if kind == "reference" and not groups.storage:
        raise DeckError(f"group file {path}: a reference cell needs a [storage] section")
    if kind in ("logic", "reference") and (groups.pairs or groups.copies):
        raise DeckError(f"group file {path}: a {kind} cell has no [[pair]] or [copies]")
    if kind != "reference" and groups.storage:
        raise DeckError(f"group file {path}: [storage] is for reference cells only")
    return groups


def resolve(groups, extraction):
    """Check every name against the cross-referenced schematic; returns {node as written: layout net}."""
    path = groups.path
    schematic_nets = set(extraction.nets)
    schematic_devices = set(extraction.devices)

    # copies and their inputs
    if groups.copies:
        counts = {}
        for copy in ("a", "b", "c"):
            for prefix in groups.copies[copy]:
                mapped = prefix_name(prefix)
                members = [name for name in schematic_devices if name.startswith(mapped)]
                if not members:
                    raise DeckError(f"group file {path}: prefix {prefix} of copy {copy} matches no device "
                                    f"of the schematic (read as {mapped})")
                counts[copy] = counts.get(copy, 0) + len(members)
        if len(set(counts.values())) != 1:
            sizes = ", ".join(f"{copy} {count}" for copy, count in sorted(counts.items()))
            raise DeckError(f"group file {path}: copies of unequal size ({sizes} devices)")
        for node in groups.copies.get("inputs", []):
            if schematic_name(node) not in schematic_nets:
                raise DeckError(f"group file {path}: input {node} is not a net of the schematic")

    # ring devices and taps
    for ring in groups.rings:
        for device in ring["devices"]:
            if device_name(device) not in schematic_devices:
                raise DeckError(f"group file {path}: ring device {device} is not in the schematic "
                                f"(read as {device_name(device)})")
        if schematic_name(ring["tap"]) not in schematic_nets:
            raise DeckError(f"group file {path}: ring tap {ring['tap']} is not a net of the schematic")

    # nodes
    nets = {}
    for node in groups.nodes():
        mapped = schematic_name(node)
        if mapped not in schematic_nets:
            raise DeckError(f"group file {path}: node {node} is not a net of the schematic (read as {mapped})")
        nets[node] = extraction.nets[mapped]
    return nets


def copy_nodes(groups):
    """{copy: [node as written]} over every prefix of each copy."""
    if not groups.copies:
        return {}
    return {copy: [prefix + node for prefix in groups.copies[copy] for node in groups.copies["nodes"]]
            for copy in ("a", "b", "c")}
