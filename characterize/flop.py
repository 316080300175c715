"""Characterisation of a positive-edge flip-flop with an active-low clear at one corner. A triple
flop has one ff state per clock, and its clocks switch together."""

import concurrent.futures
import dataclasses
import itertools
import re
import time
from pathlib import Path

import numpy as np

from . import combinational, grid, latch, measure, spice
from .combinational import Arc, Result, abstol, copies, node
from .describe import evaluate, names_in, parse, when_text
from .errors import CharacteriseError
from .latch import Trial

# The walk: one unloaded copy a rest state, from the DC point of a cleared flop, through quick
# edges into the state.
PRELUDE_SLEW_S = latch.PRELUDE_SLEW_S
RELEASE_S = 0.3e-9  # RESET_B rises
CAPTURE_S = 0.6e-9  # the clocks rise and store D
# The clocks fall where the copy idles low. At ss a 0.3 ns clock pulse left ep_tmr_dfrbp_1's
# slaves short of the stored value, so the pulse is 1.2 ns.
IDLE_S = 1.8e-9
DATA_S = 2.4e-9  # D takes its own level
WALK_S = 5e-9  # the walk ends, and ngspice writes every node's voltage
# Every measured copy then starts at the DC point of its rest state: its inputs at their rest
# levels from time 0, and a .nodeset of each of its nodes at the walk's voltage, which picks the
# stored state of every copy of a triple flop. An operating point is checked against the walk
# before each transient: a node that the walk left within RAIL_SHARE of a rail must be there.
# Starting at DC rather than after the walk halves the time steps of a transient, because no
# prelude edge and no 0.3 pF output on its way to its rail is simulated.
RAIL_SHARE = 0.1
LEAD_S = 0.2e-9  # the measured edge, or a search's first edge, begins here
# An edge that moves no output has no load to wait for: its transient ends this long after the
# input ramp, or after the next if an output is then off its rail.
QUIET_SETTLE_S = (2e-9, 10e-9, 40e-9)

# constraint searches
SLEWS_NS = (grid.CONSTRAINT_SLEWS_NS[0], grid.CONSTRAINT_SLEWS_NS[-1])
SLEWS_S = tuple(slew * 1e-9 for slew in SLEWS_NS)
TEMPLATE = "CONSTRAINT_2x2"
PAIRS = {"hold": "setup", "removal": "recovery"}
CHECK_S, STORED, GLITCH = latch.CHECK_S, latch.STORED, latch.GLITCH
GUESS_SHARE, GUESS_STEPS, REACH_S = latch.GUESS_SHARE, latch.GUESS_STEPS, latch.REACH_S


@dataclasses.dataclass(frozen=True)
class Roles:
    clocks: tuple
    data: str
    reset: str
    outputs: tuple  # ((pin, 1 for the stored value or 0 for its inverse), ...)

    @property
    def output(self):
        return next(pin for pin, polarity in self.outputs if polarity)

    def inputs(self, clock, data, reset):
        return {pin: clock for pin in self.clocks} | {self.data: data, self.reset: reset}


def roles(cell):
    """The clocks, data, clear and outputs of a positive-edge flip-flop, or a clear refusal."""
    refused = (f"{cell.name} is a flip_flop: the characteriser builds only combinational cells and latches so far, besides "
               f"positive-edge flip-flops whose ff states share next_state (one input) and an active-low clear (\"!RESET_B\"), "
               f"each clocked on an input of its own, whose clocks switch together by legal, and whose outputs are "
               f"the stored value or its inverse")
    if cell.kind != "flip_flop" or not cell.states:
        raise CharacteriseError(refused)
    for state in cell.states:
        if missing := [key for key in ("names", "clocked_on", "next_state") if not state.get(key)]:
            raise CharacteriseError(f"{cell.name}: the ff state {state.get('names', '(unnamed)')} has no {' or '.join(missing)}")
    clocks = tuple(str(state["clocked_on"]).strip() for state in cell.states)
    data = {str(state["next_state"]).strip() for state in cell.states}
    clears = {str(state.get("clear", "")).replace(" ", "") for state in cell.states}
    reset = next(iter(clears)).removeprefix("!") if len(clears) == 1 else ""
    if (len(data) != 1 or len(set(clocks)) != len(clocks) or not reset or not next(iter(clears)).startswith("!")
            or any(state.get("preset") or len(state["names"]) != 2 for state in cell.states)
            or sorted(cell.inputs) != sorted([*clocks, *data, reset])):
        raise CharacteriseError(refused)
    if len(clocks) > 1:
        legal = parse(cell.legal) if cell.legal else None
        if legal is not None and not names_in(legal) <= set(cell.inputs):
            raise CharacteriseError(f"{cell.name}: the legal {cell.legal!r} names a pin that is no input")
        for vector in cell.vectors():
            together = len({vector[clock] for clock in clocks}) == 1
            if legal is None or bool(evaluate(legal, vector)) != together:
                raise CharacteriseError(f"{refused}; the legal of {cell.name} must allow exactly the vectors in which "
                                        f"{', '.join(clocks)} are equal")
    stored = [state["names"][0] for state in cell.states]
    outputs = []
    for pin in cell.outputs:
        tree = cell.tree(pin)
        values = {level: evaluate(tree, dict.fromkeys(stored, level)) for level in (0, 1)}
        if not names_in(tree) <= set(stored) or values[0] == values[1]:
            raise CharacteriseError(refused)
        outputs.append((pin, values[1]))
    if not any(polarity for _, polarity in outputs):
        raise CharacteriseError(refused)
    return Roles(clocks, data.pop(), reset, tuple(outputs))


# the states a copy rests in

@dataclasses.dataclass(frozen=True)
class Rest:
    clock: int
    data: int
    reset: int
    stored: int

    def text(self):
        return f"clocks={self.clock} data={self.data} clear input={self.reset} stored={self.stored}"

    def levels(self, roles):
        """{pin: level} of the inputs and outputs, for a `when`."""
        return roles.inputs(self.clock, self.data, self.reset) | {pin: int(self.stored == polarity) for pin, polarity in roles.outputs}


def rests():
    """Every (clock, D, RESET_B, stored) that the flip-flop can rest in: RESET_B low holds 0."""
    return [Rest(*bits) for bits in itertools.product((0, 1), repeat=4) if bits[2] or not bits[3]]


def clock_edges(roles, at, slew):
    return [(pin, at, slew) for pin in roles.clocks]


def prelude(roles, rest):
    """(start, edges) that walk a copy from the DC point of a cleared flop (RESET_B and the clocks
    low, D at the level to store) to rest. The clear makes that DC point unique."""
    start = tuple(roles.inputs(0, rest.stored, 0).items())
    edges = [(roles.reset, RELEASE_S, PRELUDE_SLEW_S)] if rest.reset else []
    if rest.stored or rest.clock:
        edges += clock_edges(roles, CAPTURE_S, PRELUDE_SLEW_S)
        if not rest.clock:
            edges += clock_edges(roles, IDLE_S, PRELUDE_SLEW_S)
    if rest.data != rest.stored:
        edges.append((roles.data, DATA_S, PRELUDE_SLEW_S))
    return start, edges


# edges on the grid

@dataclasses.dataclass(frozen=True)
class Edge:
    """A measured edge of the clocks, D or RESET_B that begins at LEAD_S from the DC point of its rest. An edge that
    moves the outputs has a copy for each load, on every output at once; the others have one copy
    with no load, for pin capacitance and the energy of the input alone."""

    mover: str  # "clock", or the pin
    rising: bool
    rest: Rest
    load: int = -1  # index into grid.LOADS_PF, or -1 for none

    def pins(self, roles):
        return roles.clocks if self.mover == "clock" else (self.mover,)

    def after(self, roles):
        rest, level = self.rest, int(self.rising)
        if self.mover == "clock":
            return dataclasses.replace(rest, clock=level, stored=rest.data if level and rest.reset else rest.stored)
        if self.mover == roles.data:
            return dataclasses.replace(rest, data=level)
        return dataclasses.replace(rest, reset=level, stored=rest.stored if level else 0)

    def moves(self, roles):
        return self.after(roles).stored != self.rest.stored

    def text(self, roles):
        """The side state: the other inputs and the stored value before the edge."""
        levels = {"clocks": self.rest.clock, roles.data: self.rest.data, roles.reset: self.rest.reset, roles.output: self.rest.stored}
        return " ".join(f"{pin}={level}" for pin, level in levels.items() if pin != ("clocks" if self.mover == "clock" else self.mover))


def edges(roles):
    """Every edge of the clocks, D and RESET_B from every state that the flip-flop can rest in, but
    the clear from a state in which D differs from the stored value. With the clocks high the
    master's transmission gate cuts D off; with them low the clear's delay is 40 ps or more
    shorter than with them high, and its transition the same, at every table point of
    ep_tmr_dfrbp_1 at tt whatever D (doc/results.rst). So the clear is measured with D at the
    stored value alone, which with the clocks low was the slower of the two."""
    found = []
    for rest in rests():
        for mover, level in (("clock", rest.clock), (roles.data, rest.data), (roles.reset, rest.reset)):
            edge = Edge(mover, not level, rest)
            if edge.moves(roles):
                if mover != roles.reset or rest.data == rest.stored:
                    found += [dataclasses.replace(edge, load=load) for load in range(len(grid.LOADS_PF))]
            else:
                found.append(edge)
    return found


def resting(roles, rest):
    """The start of a copy at the DC point of rest: every input at its rest level."""
    return tuple(roles.inputs(rest.clock, rest.data, rest.reset).items())


def edge_trials(roles, plan, slew_s):
    return [Trial(resting(roles, edge.rest), tuple((pin, LEAD_S + grid.ramp_s(slew_s) / 2, slew_s) for pin in edge.pins(roles)),
                  grid.LOADS_PF[edge.load] * 1e-12 if edge.load >= 0 else 0.0) for edge in plan]


# the walk into each rest state, and the DC points that start from it

NODE = re.compile(r"(?m)^\.ic v\(([^)\s]+)\) = (\S+)$")


def walk(cell, netlist, corner, roles, folder, slots):
    """{rest: {(inside, name): volts}} of every state that the flip-flop can rest in, at the end of a
    walk of one unloaded copy into each: inside is True for a node of the cell (x0.NAME in ngspice)
    and False for an output pin. The walk's deck and nodes.txt stay in folder."""
    states = rests()
    trials = [Trial(*map(tuple, prelude(roles, rest)), 0.0) for rest in states]
    latch.simulate(cell, netlist, corner, trials, folder, "walk.sp", "a walk of one copy into each state",
                   WALK_S, (2 * grid.ramp_s(PRELUDE_SLEW_S) + combinational.SETUP_GAP_S) / 20, nodes=True, slots=slots)
    path = Path(folder) / "nodes.txt"
    found = {rest: {} for rest in states}
    outputs = {output.lower() for output in cell.outputs}
    for name, volts in NODE.findall(path.read_text() if path.is_file() else ""):
        inside = re.fullmatch(r"x(\d+)\.(.+)", name)
        pin = re.fullmatch(r"(.+)_(\d+)", name)
        if inside and int(inside[1]) < len(states):
            found[states[int(inside[1])]][(True, inside[2])] = float(volts)
        elif pin and pin[1] in outputs and int(pin[2]) < len(states):
            found[states[int(pin[2])]][(False, pin[1])] = float(volts)
    empty = [rest for rest, nodes in found.items() if not any(inside for inside, _ in nodes)]
    if empty:
        raise CharacteriseError(f"{cell.name} at {corner.name}: the walk wrote no node voltages of the copy that rests at "
                                f"{when_text(empty[0].levels(roles))}; see {folder}")
    for rest, nodes in found.items():
        for pin, polarity in roles.outputs:
            wanted = int(rest.stored == polarity) * corner.vdd
            seen = nodes.get((False, pin.lower()))
            if seen is None or abs(seen - wanted) > combinational.SETTLED * corner.vdd:
                raise CharacteriseError(f"{cell.name} at {corner.name}: the walk into {when_text(rest.levels(roles))} left {pin} "
                                        f"at {seen} V, not {wanted:g} V, at {WALK_S * 1e9:g} ns; see {folder}")
    return found


def nodename(key, copy):
    inside, name = key
    return f"x{copy}.{name}" if inside else f"{name}_{copy}"


def nodesets(walked, rests_of):
    """The .nodeset lines of the copies, copy k resting at rests_of[k]."""
    return [f".nodeset v({nodename(key, copy)})={volts:.6g}" for copy, rest in enumerate(rests_of) for key, volts in walked[rest].items()]


def dc_problem(walked, rests_of, path, vdd):
    """The first node of a copy that the operating point in path (ngspice's wrnodev) puts off the
    rail at which the walk left it, or None. A node the walk left between the rails is free."""
    seen = dict(NODE.findall(path.read_text())) if Path(path).is_file() else {}
    if not seen:
        return f"ngspice wrote no operating point into {path}"
    for copy, rest in enumerate(rests_of):
        for key, volts in walked[rest].items():
            if min(abs(volts), abs(vdd - volts)) > RAIL_SHARE * vdd:
                continue
            name = nodename(key, copy)
            if name not in seen:
                return f"the operating point has no node {name}"
            if abs(float(seen[name]) - volts) > RAIL_SHARE * vdd:
                return (f"{name} is at {float(seen[name]):.4g} V at the DC point, where the walk into "
                        f"{rest.text()} left it at {volts:.4g} V")
    return None


def simulate(cell, netlist, corner, trials, folder, title, end, longest, currents, slots, walked, rests_of):
    """Run the copies in one transient from their DC points, every output of a copy on the load of
    its trial; returns (time, {name: values}) with v(OUTPUT_K) of every output of every copy."""
    folder = spice.prepare(folder)
    (folder / f"{cell.name}.spice").write_text(netlist.text)
    lines = spice.header(f"{cell.name} at {corner.name}: {title} (written by python -m characterize)", corner, f"{cell.name}.spice")
    lines += [f".option {spice.OPTIONS} abstol={abstol(corner):.3g}"]

    def source(pin, copy):
        trial = trials[copy]
        return latch.waveform(dict(trial.start)[pin], [(at, slew) for moved, at, slew in trial.edges if moved == pin], corner.vdd)

    lines += copies(cell, netlist, corner, [None] * len(trials), source)
    lines += [f"cload_{node(output, copy)} {node(output, copy)} 0 {trial.load:.6g}" for copy, trial in enumerate(trials) if trial.load
              for output in cell.outputs]
    lines += nodesets(walked, rests_of)
    names = [f"v({node(output, copy)})" for copy in range(len(trials)) for output in cell.outputs] + list(currents)
    lines += [".control", "set wr_singlescale", "set numdgt=10", "op", "wrnodev op.txt", f"save {' '.join(names)}",
              f"tran {longest / 10:.6g} {end:.12g} 0 {longest:.6g}", f"wrdata waves.txt {' '.join(names)}", "quit", ".endc"]
    with slots.held():
        spice.run(folder, "transient.sp", lines)
    if problem := dc_problem(walked, rests_of, folder / "op.txt", corner.vdd):
        raise CharacteriseError(f"{cell.name} at {corner.name}: {problem}; see {folder}")
    columns = spice.read_columns(folder / "waves.txt", len(names))
    return columns[0], dict(zip(names, columns[1:]))


def unsettled(roles, plan, time, waves, vdd, start, end):
    """(the first copy whose outputs are off their rails before the measured edge, or else at the
    end, and whether that is before the edge), or (None, False)."""
    for until, before in ((start, True), (end, False)):
        for copy, edge in enumerate(plan):
            rest = edge.rest if before else edge.after(roles)
            for pin, polarity in roles.outputs:
                wanted = int(rest.stored == polarity) * vdd
                seen = float(np.interp(until, time, waves[f"v({node(pin, copy)})"]))
                if abs(seen - wanted) > combinational.SETTLED * vdd:
                    return (f"{pin} of the copy in which {edge.mover} {'rises' if edge.rising else 'falls'} from {edge.text(roles)} "
                            f"is at {seen:.4g} V, not {wanted:g} V, at {until * 1e9:.4g} ns"), before
    return None, False


def run_group(cell, netlist, corner, roles, plan, slew_s, folder, slots, walked, settles, what):
    """(time, waves, start, end, transients) of one transient of the edges in plan, from the first of
    settles after which every output has settled; the copies whose load is at most the lightest also
    give their input pins' currents."""
    trials = edge_trials(roles, plan, slew_s)
    currents = [f"i(vvdd_{copy})" for copy in range(len(plan))]
    currents += [f"i(v{node(pin, copy)})" for copy, edge in enumerate(plan) if edge.load <= 0 for pin in edge.pins(roles)]
    ramp = grid.ramp_s(slew_s)
    for runs, settle_s in enumerate(settles, 1):
        start, end = LEAD_S, LEAD_S + ramp + settle_s
        time, waves = simulate(cell, netlist, corner, trials, folder, f"one transient at input slew {slew_s * 1e9:g} ns; {what}", end,
                               (2 * ramp + combinational.SETUP_GAP_S) / 20, currents, slots, walked, [edge.rest for edge in plan])
        problem, before = unsettled(roles, plan, time, waves, corner.vdd, start, end)
        if problem is None:
            return time, waves, start, end, runs
        if before:
            raise CharacteriseError(f"{cell.name} at {corner.name}, slew {slew_s * 1e9:g} ns: a copy is not in its state at the "
                                    f"measured edge: {problem}; see {folder}")
    raise CharacteriseError(f"{cell.name} at {corner.name}, slew {slew_s * 1e9:g} ns: the outputs do not settle within "
                            f"{settles[-1] * 1e9:g} ns of an edge: {problem}")


def measure_slew(cell, netlist, corner, roles, index, folder, slots, walked):
    """({(mover, output, output edge, side text): {"delay", "slew", "energy"}: [per load]},
    {(mover, input edge, side text): joules} of the edges that leave the outputs alone,
    {(pin, input edge): [farads]} from the unloaded and lightest copies, transients run).
    The edges that move the outputs run in one transient and the others in a second, shorter one
    (QUIET_SETTLE_S), because no output of theirs moves on a load."""
    slew_s = grid.SLEWS_NS[index] * 1e-9
    plan = edges(roles)
    groups = [([edge for edge in plan if edge.load >= 0], Path(folder) / "moving", combinational.SETTLE_S,
               "each edge of the clocks and RESET_B that moves the outputs, on a copy per load"),
              ([edge for edge in plan if edge.load < 0], Path(folder) / "quiet", QUIET_SETTLE_S,
               "each edge of the clocks, D and RESET_B that leaves the outputs alone, unloaded")]
    thresholds = (grid.SLEW_LOWER_PCT / 100, grid.OUTPUT_PCT / 100, grid.SLEW_UPPER_PCT / 100)
    moving, quiet, capacitance, runs = {}, {}, {}, 0
    for group, where, settles, what in groups:
        time, waves, start, end, count = run_group(cell, netlist, corner, roles, group, slew_s, where, slots, walked, settles, what)
        runs += count
        middle = start + grid.ramp_s(slew_s) * grid.INPUT_PCT / 100
        for copy, edge in enumerate(group):
            energy = corner.vdd * measure.charge(time, waves[f"i(vvdd_{copy})"], start, end)
            if edge.load <= 0:
                for pin in edge.pins(roles):
                    farads = abs(measure.charge(time, waves[f"i(v{node(pin, copy)})"], start, end)) / corner.vdd
                    capacitance.setdefault((pin, "rise" if edge.rising else "fall"), []).append(farads)
            if edge.load < 0:
                quiet[(edge.mover, "rise" if edge.rising else "fall", edge.text(roles))] = energy
                continue
            load_f = grid.LOADS_PF[edge.load] * 1e-12
            for output, polarity in roles.outputs:
                rising = int(edge.after(roles).stored == polarity)
                key = (edge.mover, output, "rise" if rising else "fall", edge.text(roles))
                found = moving.setdefault(key, {kind: [None] * len(grid.LOADS_PF) for kind in ("delay", "slew", "energy")})
                crossing = measure.edge(time, waves[f"v({node(output, copy)})"], start, end, (0.0, corner.vdd), bool(rising), thresholds, grid.SLEW_DERATE)
                if crossing is None:
                    raise CharacteriseError(f"{cell.name} at {corner.name}: {output} does not cross its thresholds when {edge.mover} "
                                            f"{'rises' if edge.rising else 'falls'} from {edge.text(roles)} (slew {slew_s * 1e9:g} ns, "
                                            f"load {grid.LOADS_PF[edge.load]} pF); see {where}")
                found["delay"][edge.load] = crossing[0] - middle
                found["slew"][edge.load] = crossing[1]
                # The other output rises when this one falls, and its load's C*V^2 is taken out here;
                # assemble takes out a rising output's own.
                others = sum(int(edge.after(roles).stored == other) for pin, other in roles.outputs if pin != output) if not rising else 0
                found["energy"][edge.load] = energy - others * load_f * corner.vdd ** 2
    return moving, quiet, capacitance, runs


# leakage

def leakage(cell, netlist, corner, roles, folder, slots, walked):
    """{when text: watts} of each state that the flip-flop can rest in, at the operating point that
    starts from the walk's nodes."""
    states = rests()
    folder = spice.prepare(Path(folder) / "op")
    (folder / f"{cell.name}.spice").write_text(netlist.text)
    lines = spice.header(f"{cell.name} at {corner.name}: leakage of every state (written by python -m characterize)",
                         corner, f"{cell.name}.spice")
    lines += [".option klu gmin=1e-15"]
    levels = [rest.levels(roles) for rest in states]
    lines += copies(cell, netlist, corner, [None] * len(states), lambda pin, copy: f"{levels[copy][pin] * corner.vdd:g}")
    lines += nodesets(walked, states) + [".control", "op"]
    for copy in range(len(states)):
        lines += [f"let leak{copy} = {-corner.vdd:g} * i(vvdd_{copy})", f"print leak{copy}"]
        lines += [f"let out{copy}_{k} = v({node(pin, copy)})" for k, (pin, _) in enumerate(roles.outputs)]
        lines += [f"print out{copy}_{k}" for k in range(len(roles.outputs))]
    lines += ["quit", ".endc"]
    with slots.held():
        values = spice.printed(spice.run(folder, "leakage.sp", lines))
    found = {}
    for copy, rest in enumerate(states):
        text = when_text(levels[copy])
        for k, (pin, _) in enumerate(roles.outputs):
            seen = values.get(f"out{copy}_{k}")
            if seen is None or abs(seen - levels[copy][pin] * corner.vdd) > 0.1 * corner.vdd:
                raise CharacteriseError(f"{cell.name} at {corner.name}: at {text} the operating point puts {pin} "
                                        f"at {seen} V, not {levels[copy][pin] * corner.vdd:g} V; see {folder}")
        watts = values.get(f"leak{copy}")
        if watts is None or not np.isfinite(watts):
            raise CharacteriseError(f"{cell.name} at {corner.name}: ngspice printed no leakage for {text}; see {folder}")
        found[text] = watts
    return found


# setup, hold, recovery and removal

@dataclasses.dataclass(frozen=True)
class Search:
    """One measured case of a constraint table entry, against the clocks rising. gap is how long the
    constrained edge (D, or RESET_B rising) leads the clocks (setup, recovery) or lags them (hold,
    removal), between 50% crossings. level is the level that D takes, and stored the flop's value
    before the clock edge; recovery and removal start cleared with D high.

    The criterion is stated on Q at CHECK_S after the copy's last edge:
      setup, recovery: the new value is stored, so Q is within STORED of its rail;
      hold, removal: the old value is kept, so Q is within STORED of its rail, and from the time it
      first came there after the measured edges began, it never went GLITCH towards the other.
    Each passes for every gap above its limit."""

    kind: str
    level: int
    stored: int
    data_slew: float
    clock_slew: float

    @property
    def text(self):
        what = (f"{self.kind} of RESET_B rising" if self.kind in ("recovery", "removal")
                else f"{self.kind} of D {'rising' if self.level else 'falling'} with Q={self.stored} before the clocks rise")
        return f"{what} ({'RESET_B' if self.kind in ('recovery', 'removal') else 'D'} slew {self.data_slew * 1e9:g} ns, clock slew {self.clock_slew * 1e9:g} ns)"

    @property
    def table(self):
        return self.kind, self.level, self.stored

    def resolution(self):
        return max(latch.RESOLUTION_S, latch.RESOLUTION_SHARE * grid.ramp_s(max(self.data_slew, self.clock_slew)))

    def ends(self):
        """(a gap that fails, one that passes), which the search checks first. Setup and recovery
        reach REACH_S past the ramps on the failing side too, because the clock buffers inside the
        cell can make either limit negative (RESET_B released after the clocks still lets the
        edge store)."""
        ramps = (grid.ramp_s(self.data_slew) + grid.ramp_s(self.clock_slew)) / 2
        if self.kind in PAIRS:
            return -ramps - REACH_S, ramps + REACH_S / 2
        return -ramps - REACH_S, ramps + REACH_S

    def earliest(self, gap):
        """The earliest time for the clocks' reference edge, so that the first measured edge begins at LEAD_S."""
        data, clock = grid.ramp_s(self.data_slew) / 2, grid.ramp_s(self.clock_slew) / 2
        return LEAD_S + max(clock, data + (-gap if self.kind in PAIRS else gap))

    @property
    def rest(self):
        """Where the copy starts: cleared with D high for recovery and removal, else holding the
        stored value with D at its other level."""
        return Rest(0, 1, 0, 0) if self.kind in ("recovery", "removal") else Rest(0, 1 - self.level, 1, self.stored)

    def trial(self, roles, gap, at):
        """The copy for gap, from the DC point of its rest, with the clocks' reference edge at `at`."""
        mover = roles.reset if self.kind in ("recovery", "removal") else roles.data
        steps = clock_edges(roles, at, self.clock_slew) + [(mover, at + (gap if self.kind in PAIRS else -gap), self.data_slew)]
        return Trial(resting(roles, self.rest), tuple(steps), grid.LOADS_PF[0] * 1e-12)

    def wanted(self):
        if self.kind in ("recovery", "removal"):
            return int(self.kind == "recovery")
        return 1 - self.level if self.kind == "hold" else self.level

    def passes(self, time, volts, vdd, check):
        wanted = self.wanted() * vdd
        ended = abs(float(np.interp(check, time, volts)) - wanted) <= STORED * vdd
        if not ended or self.kind not in PAIRS:
            return ended
        since = volts[time >= LEAD_S]
        near = np.flatnonzero(np.abs(since - wanted) <= STORED * vdd)
        return bool(near.size) and bool(np.max(np.abs(since[near[0]:] - wanted)) < GLITCH * vdd)


def primary(kind, level):
    """The stored value of the first case searched for an entry: Q moves for setup and keeps for hold."""
    return 1 - level if kind in ("setup", "hold") else 0


def searches():
    """Every case of every table entry, each after the cases that its guess reads."""
    cells = sorted(itertools.product(range(len(SLEWS_S)), repeat=2), key=lambda entry: (sum(entry), entry))
    tables = [(kind, level) for kind in ("setup", "hold") for level in (1, 0)] + [("recovery", 1), ("removal", 1)]
    found = []
    for data, clock in cells:
        for kind, level in tables:
            first = primary(kind, level)
            found.append(Search(kind, level, first, SLEWS_S[data], SLEWS_S[clock]))
            if kind in ("setup", "hold"):
                found.append(Search(kind, level, 1 - first, SLEWS_S[data], SLEWS_S[clock]))
    return found


def index(search):
    return SLEWS_S.index(search.data_slew), SLEWS_S.index(search.clock_slew)


def at(search, entry, **changes):
    return dataclasses.replace(search, data_slew=SLEWS_S[entry[0]], clock_slew=SLEWS_S[entry[1]], **changes)


def around(search):
    """The entries of the same table that the guess of a first case reads."""
    data, clock = index(search)
    if data and clock:
        return [(data, clock - 1), (data - 1, clock), (data - 1, clock - 1)]
    return [(0, 0)] if data or clock else []


def paired(search):
    """The setup or recovery case that a hold or removal case reads for its window, or None."""
    return dataclasses.replace(search, kind=PAIRS[search.kind]) if search.kind in PAIRS else None


def needs(search):
    """The cases whose limits the guess reads. The other stored value of an entry reads its first
    case, because the two differ by little. A hold or removal also reads its setup or recovery, as
    the window (setup plus hold) changes less over the table than either."""
    if search.stored != primary(search.kind, search.level):
        return [dataclasses.replace(search, stored=primary(search.kind, search.level))]
    found = [at(search, entry) for entry in around(search)]
    if pair := paired(search):
        found += [at(pair, entry) for entry in around(search)] + [pair]
    return found


def guess(search, found):
    """(failing, passing) around the limit that the cases in found predict, as in latch.guess: the
    bilinear step inside the table, a quarter of the ramp change past the one value next to it, and
    for a hold or removal the window so predicted less its own setup or recovery. The other stored
    value starts from its first case. None for a first entry that has nothing to go by."""
    far_failing, far_passing = search.ends()
    sense = 1 if far_passing > far_failing else -1
    steps = GUESS_STEPS * search.resolution()
    if search.stored != primary(search.kind, search.level):
        centre = found[dataclasses.replace(search, stored=primary(search.kind, search.level))]
        return centre - sense * steps, centre + sense * steps
    pair, entries = paired(search), around(search)

    def value(entry):
        return found[at(search, entry)] + (found[at(pair, entry)] if pair else 0.0)

    ramps = [grid.ramp_s(slew) for slew in SLEWS_S]
    if entries:
        here = index(search)
        change = max(abs(ramps[entry[axis]] - ramps[here[axis]]) for entry in entries for axis in (0, 1))
        if len(entries) == 3:
            centre = value(entries[0]) + value(entries[1]) - value(entries[2])
        else:
            centre = value(entries[0]) + (0.0 if pair else sense * GUESS_SHARE[1] * change)
        share = GUESS_SHARE["window" if pair else (3 if len(entries) == 3 else 1)]
    elif pair:
        centre, share, change = 0.0, GUESS_SHARE[1], grid.ramp_s(max(search.data_slew, search.clock_slew))
    else:
        return None
    centre -= found[pair] if pair else 0.0
    half = max(share * change, steps)
    return centre - sense * half, centre + sense * half


class Session(latch.Session):
    """latch.Session, judged on the flop's true output rather than the first one listed."""

    def run(self, trial, end, longest, output=None):
        commands = [f"alter @v{node(pin, 0)}[pwl] = [ {latch.pairs_text(self.source(trial, pin))} ]" for pin in self.cell.inputs]
        commands += [f"tran {longest / 10:.6g} {end:.12g} 0 {longest:.6g}", f"wrdata waves.txt {' '.join(self.output)}"]
        waves = self.folder / "waves.txt"
        waves.unlink(missing_ok=True)
        with self.slots.held(urgent=True):
            self.send(commands)
        columns = spice.read_columns(waves, len(self.output))
        return columns[0], columns[1 + list(self.cell.outputs).index(output)] if output else columns[1]


def constraints(cell, netlist, corner, roles, folder, slots, walked):
    """{search: seconds} and {search: (transients, CPU seconds of its ngspice)}. Each case waits for
    the cases its guess reads, each in its own ngspice process."""
    plan = searches()
    counts = {}

    def find(search, earlier):
        found = {other: future.result() for other, future in earlier.items()}
        name = f"{search.kind}{search.level}_q{search.stored}_{'_'.join(map(str, index(search)))}"
        sessions, trials = [], []
        longest = (2 * grid.ramp_s(min(search.data_slew, search.clock_slew)) + combinational.SETUP_GAP_S) / 20

        def judge(gap):
            trial = search.trial(roles, gap, search.earliest(gap))
            if not sessions:
                sessions.append(Session(cell, netlist, corner, Path(folder) / name, search.text, trial, slots,
                                        nodesets(walked, [search.rest])))
                with slots.held(urgent=True):
                    sessions[0].send(["op", "wrnodev op.txt"])
                if problem := dc_problem(walked, [search.rest], sessions[0].folder / "op.txt", corner.vdd):
                    raise CharacteriseError(f"{cell.name} at {corner.name}, {search.text}: {problem}; see {sessions[0].folder}")
            last = max(moment + grid.ramp_s(slew) / 2 for _, moment, slew in trial.edges) + CHECK_S
            times, volts = sessions[0].run(trial, last, longest, roles.output)
            trials.append(gap)
            return search.passes(times, volts, corner.vdd, last)

        seconds = 0.0
        try:
            value, _ = latch.settle(search, judge, guess(search, found))
        finally:
            if sessions:
                seconds = sessions[0].close()
        counts[search] = (len(trials), seconds)
        return value

    futures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(plan)) as pool:
        for search in plan:
            futures[search] = pool.submit(find, search, {other: futures[other] for other in needs(search)})
        values = {search: future.result() for search, future in futures.items()}
    return values, counts


def worst(limits):
    """(case, seconds) of the largest of the limits that measure one table entry: a design must meet
    the largest setup, hold, recovery or removal over the cases."""
    return measure.slowest(limits)


def constraint_tables(roles, found):
    """Liberty's constraint groups under every clock, each entry the worst over the stored values,
    constrained slew by clock slew."""
    groups = [(roles.data, "setup_rising", "setup", ((1, "rise_constraint"), (0, "fall_constraint"))),
              (roles.data, "hold_rising", "hold", ((1, "rise_constraint"), (0, "fall_constraint"))),
              (roles.reset, "recovery_rising", "recovery", ((1, "rise_constraint"),)),
              (roles.reset, "removal_rising", "removal", ((1, "rise_constraint"),))]
    limits = []
    for pin, timing_type, kind, tables in groups:
        built = {}
        for level, name in tables:
            built[name] = np.array([[worst({search.stored: value for search, value in found.items()
                                            if (search.kind, search.level, search.data_slew, search.clock_slew) == (kind, level, data, clock)})[1]
                                     for clock in SLEWS_S] for data in SLEWS_S])
        limits += [latch.Constraint(pin, clock, timing_type, built) for clock in roles.clocks]
    return limits


# the cell

def assemble(roles, per_slew, loads_f, vdd):
    """The arcs of the outputs, each table point the largest over the states that make that edge;
    the clocks' arcs are written under every clock."""
    arcs, record = [], {}
    for mover in ("clock", roles.reset):
        for output, polarity in roles.outputs:
            tables, chosen, texts = {}, {}, set()
            for edge in ("rise", "fall"):
                for kind, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition"), ("energy", f"{edge}_power")):
                    values, picks = np.zeros((len(per_slew), len(loads_f))), []
                    for slew, (moving, _, _, _) in enumerate(per_slew):
                        options = {text: found[kind] for (moved, pin, way, text), found in moving.items() if (moved, pin, way) == (mover, output, edge)}
                        if not options:
                            break
                        texts.update(options)
                        row = []
                        for load in range(len(loads_f)):
                            text, values[slew, load] = measure.slowest({text: found[load] for text, found in options.items()})
                            row.append(text)
                        picks.append(row)
                        label = "+".join(roles.clocks) if mover == "clock" else mover
                        for text, found in options.items():
                            record[f"{label}->{output} {name} {text} slew{slew}"] = [float(value) for value in found]
                    else:
                        if kind == "energy" and edge == "rise":
                            values = values - np.array(loads_f)[None, :] * vdd ** 2
                        tables[name], chosen[name] = values, picks
            if mover == "clock":
                arcs += [Arc(clock, output, "non_unate", tables, chosen, sorted(texts), "rising_edge") for clock in roles.clocks]
            else:
                # Liberty's clear arc is an output falling, and the inverted output rises on a preset arc.
                arcs.append(Arc(mover, output, "positive_unate" if polarity else "negative_unate", tables, chosen, sorted(texts),
                                "clear" if polarity else "preset"))
    return arcs, record


def passive(roles, per_slew, record):
    """{pin: (when, {"rise_power" ...: [joules per slew]})} of the edges that leave the outputs alone. A
    clock edge moves every clock, and each clock pin carries the whole energy of that edge, as each
    clock's arcs to the outputs do: signoff's arcs check reads every pin's figure so. A power tool
    that adds the three clock pins' internal power counts such an edge three times."""
    output = roles.output
    whens = {"clock": f"!{roles.reset}+({roles.data}*{output})+(!{roles.data}*!{output})", roles.data: "", roles.reset: f"!{output}"}
    found = {}
    for mover, when in whens.items():
        tables = {}
        for edge in ("rise", "fall"):
            row = []
            for slew, (_, quiet, _, _) in enumerate(per_slew):
                options = {text: joules for (moved, way, text), joules in quiet.items() if (moved, way) == (mover, edge)}
                row.append(measure.slowest(options)[1])
                label = "+".join(roles.clocks) if mover == "clock" else mover
                record |= {f"{label} alone {edge}_power {text} slew{slew}": float(joules) for text, joules in options.items()}
            tables[f"{edge}_power"] = np.array(row)
        for pin in (roles.clocks if mover == "clock" else (mover,)):
            found[pin] = (when, tables)
    return found


def characterise(cell, netlist, corner, area_um2, work, jobs):
    """The Result of a flip-flop at a corner; runs go to work/CELL/."""
    started = time.monotonic()
    pins = roles(cell)
    folder = Path(work) / cell.name
    loads_f = [load * 1e-12 for load in grid.LOADS_PF]
    slots = latch.Slots(max(1, jobs))
    walked = walk(cell, netlist, corner, pins, folder / "walk", slots)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(grid.SLEWS_NS) + 2) as pool:
        limits = pool.submit(constraints, cell, netlist, corner, pins, folder / "search", slots, walked)
        slews = [pool.submit(measure_slew, cell, netlist, corner, pins, index, folder / f"slew{index}", slots, walked)
                 for index in range(len(grid.SLEWS_NS))]
        leak = pool.submit(leakage, cell, netlist, corner, pins, folder / "leakage", slots, walked)
        per_slew = [future.result() for future in slews]
        leaks = leak.result()
        found, counts = limits.result()
    arcs, record = assemble(pins, per_slew, loads_f, corner.vdd)
    power = passive(pins, per_slew, record)
    capacitance = {}
    for pin in cell.inputs:
        rise, fall = per_slew[0][2].get((pin, "rise"), []), per_slew[0][2].get((pin, "fall"), [])
        if not rise or not fall:
            raise CharacteriseError(f"{cell.name}: {pin} never rose and fell in the transient, so its capacitance is unknown")
        capacitance[pin] = (float(np.mean(rise + fall)), float(np.mean(rise)), float(np.mean(fall)))
        record[f"{pin} charge over swing, rising then falling, F"] = [float(value) for value in rise + fall]
    checks = constraint_tables(pins, found)
    record |= {f"{search.kind} {search.level} Q={search.stored} slew {search.data_slew:g} clock slew {search.clock_slew:g}": float(value)
               for search, value in found.items()}
    record["edge transients"] = sum(runs for *_, runs in per_slew)
    record["constraint searches"] = len(counts)
    record["constraint search transients"] = sum(transients for transients, _ in counts.values())
    record["constraint search ngspice CPU, s"] = round(sum(seconds for _, seconds in counts.values()), 1)
    record["transients"] = record["edge transients"] + 1 + record["constraint search transients"]
    record["wall time, s"] = round(time.monotonic() - started, 1)
    record["jobs"] = jobs
    return Result(cell, corner, netlist, area_um2, arcs, capacitance, leaks, record, checks, power, pins.clocks)
