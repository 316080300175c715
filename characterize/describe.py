"""Cell descriptions for the characteriser (cells.toml) and the side states of each arc."""

import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

from .errors import CharacteriseError

DESCRIPTIONS = Path(__file__).with_name("cells.toml")
KINDS = ("combinational", "latch", "flip_flop")
STATE_KEYS = {"latch": ("names", "enable", "data_in", "clear", "preset"),
              "flip_flop": ("names", "clocked_on", "next_state", "clear", "preset")}


# Liberty Boolean expressions

def parse(text):
    """A tree: a pin name, 0 or 1, ("!", a), or (op, a, b) with op one of & | ^."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'*&+|^()]|\S", text)
    tokens.reverse()

    def peek():
        return tokens[-1] if tokens else ""

    def atom():
        if not tokens:
            raise CharacteriseError(f"the function {text!r} ends too early")
        token = tokens.pop()
        if token == "!":
            value = ("!", atom())
        elif token == "(":
            value = either()
            if peek() != ")":
                raise CharacteriseError(f"the function {text!r} lacks a closing parenthesis")
            tokens.pop()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            value = token
        else:
            raise CharacteriseError(f"the function {text!r} holds {token!r} where a pin belongs")
        while peek() == "'":
            tokens.pop()
            value = ("!", value)
        return value

    def unequal():
        value = atom()
        while peek() == "^":
            tokens.pop()
            value = ("^", value, atom())
        return value

    def both():
        value = unequal()
        while peek() not in ("", ")", "|", "+"):
            if peek() in ("&", "*"):
                tokens.pop()
            value = ("&", value, unequal())
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            tokens.pop()
            value = ("|", value, both())
        return value

    tree = either()
    if tokens:
        raise CharacteriseError(f"the function {text!r} has {tokens[-1]!r} left over")
    return tree


def evaluate(tree, levels):
    if isinstance(tree, tuple):
        parts = [evaluate(part, levels) for part in tree[1:]]
        if tree[0] == "!":
            return 1 - parts[0]
        return {"&": min(parts), "|": max(parts), "^": sum(parts) % 2}[tree[0]]
    if isinstance(tree, int):
        return tree
    return levels[tree]


def names_in(tree):
    if isinstance(tree, tuple):
        return set().union(*map(names_in, tree[1:]))
    return {tree} if isinstance(tree, str) else set()


def when_text(levels):
    """A Liberty `when` for these input levels, as the kit writes it: !A&B&!C."""
    return "&".join(("" if level else "!") + pin for pin, level in levels.items())


# Cells

@dataclasses.dataclass(frozen=True)
class SideState:
    """One setting of the other inputs under which `pin` moves `output`."""

    pin: str
    output: str
    levels: tuple  # ((other input, level), ...), in input order
    rising_output_on_rising_input: bool

    @property
    def text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels)


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    inputs: tuple
    outputs: dict  # {pin: Liberty function}
    power: str = "VDD"
    ground: str = "VSS"
    footprint: str = ""
    states: tuple = ()  # one dict per latch or ff group
    legal: str = ""

    @property
    def pins(self):
        return list(self.outputs) + list(self.inputs)

    @property
    def ports(self):
        return self.pins + [self.power, self.ground]

    def tree(self, output):
        return parse(self.outputs[output])

    def value(self, output, levels):
        return evaluate(self.tree(output), levels)

    def vectors(self):
        """Every input vector, as {pin: level}, in counting order with the first input as the high bit."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def side_states(self, pin, output):
        """Each setting of the other inputs under which an edge on pin moves output."""
        others = [other for other in self.inputs if other != pin]
        found = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, bits))
            low, high = (self.value(output, levels | {pin: level}) for level in (0, 1))
            if low != high:
                found.append(SideState(pin, output, tuple(levels.items()), bool(high)))
        return found

    def timing_sense(self, pin, output):
        senses = {state.rising_output_on_rising_input for state in self.side_states(pin, output)}
        return {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(frozenset(senses), "non_unate")


def load(name, path=DESCRIPTIONS):
    """The named cell's description."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the cell descriptions {path}: {error}") from None
    if name not in table:
        raise CharacteriseError(f"{name} has no description in {path} (described: {', '.join(sorted(table)) or 'none'})")
    entry = dict(table[name])
    kind = entry.pop("kind", None)
    if kind not in KINDS:
        raise CharacteriseError(f"{name}: kind is one of {', '.join(KINDS)}, not {kind!r}")
    inputs, outputs = entry.pop("inputs", None), entry.pop("outputs", None)
    if not inputs or not isinstance(inputs, list) or not outputs or not isinstance(outputs, dict):
        raise CharacteriseError(f"{name}: give inputs (a list) and outputs (a table of functions)")
    states = tuple(entry.pop("state", []))
    for state in states:
        if unknown := set(state) - set(STATE_KEYS.get(kind, ())):
            raise CharacteriseError(f"{name}: a {kind} state takes {', '.join(STATE_KEYS.get(kind, ()))}, not {', '.join(sorted(unknown))}")
    if (kind == "combinational") == bool(states):
        raise CharacteriseError(f"{name}: a combinational cell has no state, and a {kind} has at least one")
    footprint = entry.pop("footprint", re.sub(r"^ep_|_\d+$", "", name))
    known = {"power", "ground", "legal"}
    if unknown := set(entry) - known:
        raise CharacteriseError(f"{name}: unknown keys {', '.join(sorted(unknown))}")
    cell = Cell(name, kind, tuple(inputs), dict(outputs), entry.get("power", "VDD"), entry.get("ground", "VSS"),
                footprint, states, entry.get("legal", ""))
    stored = {name for state in states for name in state.get("names", [])}
    for output in cell.outputs:
        if stray := names_in(cell.tree(output)) - set(cell.inputs) - stored:
            raise CharacteriseError(f"{name}: the function of {output} names {', '.join(sorted(stray))}, which is no input or state")
    return cell
