"""Characterisation of a transparent-high latch at one corner."""

import concurrent.futures
import contextlib
import dataclasses
import heapq
import itertools
import os
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from . import combinational, grid, measure, spice
from .combinational import Arc, Result, abstol, copies, node
from .describe import when_text
from .errors import CharacteriseError

# copy preludes
PRELUDE_SLEW_S = 50e-12
CLOSE_S = 0.3e-9  # the enable falls (50%) where the copy must hold its value
DATA_S = 1.0e-9  # D takes the other level where the copy must hold the old one
LEAD_S = 2e-9  # the measured edge begins

# constraint searches
SLEWS_S = tuple(slew * 1e-9 for slew in grid.CONSTRAINT_SLEWS_NS)
RESOLUTION_S = 1e-12
RESOLUTION_SHARE = 0.002  # of the longer input ramp, where that is more than RESOLUTION_S
RUNS = 30  # trials of one search
STREAK = 2  # trials in a row towards an end that no trial has judged, before we try that end
# A guessed bracket's half-width is this share of the ramp change to the entries it reads. The
# share falls with how many it reads (one value, a straight line, a bilinear step), and a hold
# reads its window.
GUESS_SHARE = {1: 0.25, 2: 0.1, 3: 0.02, "window": 0.01}
GUESS_STEPS = 4  # resolutions, the least half-width
REACH_S = 0.5e-9  # how far past the input ramps a search starts
QUIET_S = 0.2e-9  # the DC point holds this long before a copy's first edge
CHECK_S = 2e-9  # Q is judged this long after the last edge of its copy has ended
STORED = 0.1  # Q within this share of the swing from the wanted rail
GLITCH = 0.5  # while holding, Q never goes this share of the swing towards the other rail
QUIT_POLLS, QUIT_POLL_S = 600, 0.1  # a search's ngspice has this many looks to exit after quit


@dataclasses.dataclass(frozen=True)
class Roles:
    data: str
    enable: str
    output: str


def roles(cell):
    """The data, enable and output pins of a transparent-high latch, or a clear refusal."""
    if cell.kind != "latch" or len(cell.states) != 1:
        raise CharacteriseError(f"{cell.name}: the latch characteriser takes a latch with one state, not a {cell.kind} with {len(cell.states)}")
    state = cell.states[0]
    names, enable, data = state.get("names", []), state.get("enable", ""), state.get("data_in", "")
    outputs = [pin for pin, function in cell.outputs.items() if names and function.strip() == names[0]]
    if (enable not in cell.inputs or data not in cell.inputs or enable == data or len(cell.inputs) != 2
            or len(cell.outputs) != 1 or len(outputs) != 1 or any(state.get(key) for key in ("clear", "preset"))):
        raise CharacteriseError(f"{cell.name}: only a transparent-high latch is characterised so far (inputs D and an enable, "
                                f"enable and data_in each a plain input, no clear or preset, one output whose function is {names[:1] or 'IQ'})")
    return Roles(data, enable, outputs[0])


# input waveforms

@dataclasses.dataclass(frozen=True)
class Trial:
    """One copy of the cell: its input levels at the DC point, the edges that follow, and its load."""

    start: tuple  # ((pin, level), ...)
    edges: tuple  # ((pin, time of the 50% crossing, slew), ...)
    load: float  # farads


def points(level, edges, vdd):
    """[(time, volts)] of a source that starts at level and toggles at each (50% time, slew). Ramps
    that overlap add up and are clipped at the rails, so that a pulse narrower than its edges stays
    short of them."""
    ramps = [(time - grid.ramp_s(slew) / 2, time + grid.ramp_s(slew) / 2) for time, slew in sorted(edges)]
    if ramps and ramps[0][0] < 0:
        raise CharacteriseError(f"an input edge at {sorted(edges)[0][0] * 1e9:.4g} ns begins before the transient")
    times = sorted({0.0, *(time for ramp in ramps for time in ramp)})
    shares = np.full(len(times), float(level))
    for k, (begin, end) in enumerate(ramps):
        shares += (1 if (level + k) % 2 == 0 else -1) * np.clip((np.array(times) - begin) / (end - begin), 0, 1)
    return [(time, share * vdd) for time, share in zip(times, np.clip(shares, 0, 1))]


def pairs_text(found):
    return " ".join(f"{time:.12g} {volts:.6g}" for time, volts in found)


def waveform(level, edges, vdd):
    """The source's value: a PWL, or a constant where nothing moves."""
    if not edges:
        return f"{level * vdd:g}"
    return f"pwl({pairs_text(points(level, edges, vdd))})"


def prelude(roles, levels):
    """The edges that take a copy from its DC point (enable high, D at the stored level) to levels."""
    edges = []
    if not levels[roles.enable]:
        edges.append((roles.enable, CLOSE_S, PRELUDE_SLEW_S))
    if levels[roles.data] != levels[roles.output]:
        edges.append((roles.data, DATA_S, PRELUDE_SLEW_S))
    start = ((roles.data, levels[roles.output]), (roles.enable, 1))
    return start, edges


class Slots:
    """At most `count` ngspice runs at once. Urgent runs take the next free slot first: every round of
    a bisection waits on its slowest run, while the slews can fill any gap."""

    def __init__(self, count):
        self.free, self.waiting, self.tickets, self.turn = count, [], itertools.count(), threading.Condition()

    @contextlib.contextmanager
    def held(self, urgent=False):
        ticket = (not urgent, next(self.tickets))
        with self.turn:
            heapq.heappush(self.waiting, ticket)
            self.turn.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.turn.notify_all()
        try:
            yield
        finally:
            with self.turn:
                self.free += 1
                self.turn.notify_all()


UNLIMITED = Slots(1 << 30)


def simulate(cell, netlist, corner, trials, folder, deck, title, end, longest, currents=(), nodes=False, slots=UNLIMITED, urgent=False):
    """Run the copies in one transient; returns (time, {name: values}) with v(q_K) for every copy
    and the currents asked for, such as i(vvdd_K). With nodes, ngspice also writes every node's
    voltage at the end into nodes.txt."""
    folder = spice.prepare(folder)
    (folder / f"{cell.name}.spice").write_text(netlist.text)
    lines = spice.header(f"{cell.name} at {corner.name}: {title} (written by python -m characterize)", corner, f"{cell.name}.spice")
    lines += [f".option {spice.OPTIONS} abstol={abstol(corner):.3g}"]

    def source(pin, copy):
        trial = trials[copy]
        return waveform(dict(trial.start)[pin], [(time, slew) for moved, time, slew in trial.edges if moved == pin], corner.vdd)

    lines += copies(cell, netlist, corner, [trial.load for trial in trials], source)
    names = [f"v({node(output, copy)})" for copy in range(len(trials)) for output in cell.outputs] + list(currents)
    lines += [".control", "set wr_singlescale", "set numdgt=10", f"save {' '.join(names)}",
              f"tran {longest / 10:.6g} {end:.12g} 0 {longest:.6g}", f"wrdata waves.txt {' '.join(names)}"]
    lines += ["wrnodev nodes.txt"] * nodes + ["quit", ".endc"]
    with slots.held(urgent):
        spice.run(folder, deck, lines)
    columns = spice.read_columns(folder / "waves.txt", len(names))
    return columns[0], dict(zip(names, columns[1:]))


class Session:
    """One copy of the cell in an ngspice process in pipe mode. Each trial alters the copy's input
    sources and runs its own transient. We keep the process because reading the kit's model
    library takes about as long as one short latch transient. extra lines (a flip-flop's .nodeset)
    go into the deck after the copy."""

    def __init__(self, cell, netlist, corner, folder, title, first, slots=UNLIMITED, extra=()):
        self.cell, self.corner, self.slots, self.count = cell, corner, slots, 0
        self.folder = spice.prepare(folder)
        (self.folder / f"{cell.name}.spice").write_text(netlist.text)
        lines = spice.header(f"{cell.name} at {corner.name}: {title} (written by python -m characterize)", corner, f"{cell.name}.spice")
        lines += [f".option {spice.OPTIONS} abstol={abstol(corner):.3g}"]
        lines += copies(cell, netlist, corner, [first.load], lambda pin, copy: f"pwl({pairs_text(self.source(first, pin))})")
        lines += list(extra)
        (self.folder / "search.sp").write_text("\n".join(lines) + "\n.end\n")
        self.log = open(self.folder / "search.log", "w")
        self.output = [f"v({node(output, 0)})" for output in cell.outputs]
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=spice.environment(), text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        with slots.held(urgent=True):
            self.send(["source search.sp", "set wr_singlescale", "set numdgt=10", f"save {' '.join(self.output)}"])

    def source(self, trial, pin):
        return points(dict(trial.start)[pin], [(time, slew) for moved, time, slew in trial.edges if moved == pin], self.corner.vdd)

    def send(self, commands):
        """Run commands; a line that ngspice marks as an error stops the search."""
        self.count += 1
        marker = f"characterize-done-{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise CharacteriseError(f"ngspice stopped during the search; see {self.folder / 'search.log'}") from None
        said = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            said.append(line)
        else:
            self.log.write("".join(said))
            raise CharacteriseError(f"ngspice stopped during the search; see {self.folder / 'search.log'}")
        text = "".join(said)
        self.log.write(text)
        self.log.flush()
        found = [line.strip() for line in said if spice.ERRORS.search(line)]
        if found:
            raise CharacteriseError(f"ngspice failed in {self.folder / 'search.sp'}: {'; '.join(found[:2])}; see {self.folder / 'search.log'}")

    def run(self, trial, end, longest):
        """(time, volts of the output) of one trial, whose load must be the first trial's."""
        commands = [f"alter @v{node(pin, 0)}[pwl] = [ {pairs_text(self.source(trial, pin))} ]" for pin in self.cell.inputs]
        commands += [f"tran {longest / 10:.6g} {end:.12g} 0 {longest:.6g}", f"wrdata waves.txt {' '.join(self.output)}"]
        waves = self.folder / "waves.txt"
        waves.unlink(missing_ok=True)
        with self.slots.held(urgent=True):
            self.send(commands)
        columns = spice.read_columns(waves, len(self.output))
        return columns[0], columns[1]

    def close(self):
        """Stop ngspice and return the CPU seconds, user and system, that its process used. We reap
        the process with os.wait4 ourselves, because Popen's wait drops the usage."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        for _ in range(QUIT_POLLS):
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                break
            time.sleep(QUIT_POLL_S)
        else:
            self.process.kill()
            pid, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.process.stdout.close()
        self.log.close()
        return usage.ru_utime + usage.ru_stime


# edges on the grid

@dataclasses.dataclass(frozen=True)
class Edge:
    """A measured edge of pin that begins at LEAD_S from levels (D, enable and Q). Edges that move
    Q have a copy on each load; the others have one on the lightest, for pin capacitance and the
    energy of the input alone."""

    pin: str
    rising: bool
    levels: tuple  # ((pin, level), ...)
    loads: tuple  # indices into grid.LOADS_PF

    def after(self, roles):
        levels = dict(self.levels) | {self.pin: int(self.rising)}
        return levels[roles.data] if levels[roles.enable] else levels[roles.output]

    def moves(self, roles):
        return self.after(roles) != dict(self.levels)[roles.output]

    @property
    def text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels if pin != self.pin)


def edges(roles):
    """Every edge of D and the enable from every state that the latch can be in."""
    found = []
    for pin, rising in itertools.product((roles.data, roles.enable), (True, False)):
        for data, enable, stored in itertools.product((0, 1), repeat=3):
            levels = {roles.data: data, roles.enable: enable, roles.output: stored}
            if levels[pin] == rising or (enable and stored != data):
                continue
            edge = Edge(pin, rising, tuple(levels.items()), ())
            loads = tuple(range(len(grid.LOADS_PF))) if edge.moves(roles) else (0,)
            found.append(dataclasses.replace(edge, loads=loads))
    return found


def timeline(slew_s, settle_s):
    """(when the measured edge starts, the end, its ramp)."""
    ramp = grid.ramp_s(slew_s)
    return LEAD_S, LEAD_S + ramp + settle_s, ramp


def edge_trials(roles, plan, slew_s):
    placed = [(edge, load) for edge in plan for load in edge.loads]
    trials = []
    for edge, load in placed:
        start, steps = prelude(roles, dict(edge.levels))
        steps.append((edge.pin, LEAD_S + grid.ramp_s(slew_s) / 2, slew_s))
        trials.append(Trial(start, tuple(steps), grid.LOADS_PF[load] * 1e-12))
    return placed, trials


def measure_slew(cell, netlist, corner, roles, index, folder, slots=UNLIMITED):
    """{(pin, output edge, side text): {"delay", "slew", "energy"}: [per load]}, {(pin, input edge,
    side text): energy} of the edges that leave Q alone, and {(pin, input edge): [farads]} from the
    lightest copies, at the grid's slew at index."""
    slew_s = grid.SLEWS_NS[index] * 1e-9
    plan = edges(roles)
    placed, trials = edge_trials(roles, plan, slew_s)
    currents = [f"i(vvdd_{copy})" for copy in range(len(placed))]
    currents += [f"i(v{node(edge.pin, copy)})" for copy, (edge, load) in enumerate(placed) if load == 0]
    for settle_s in combinational.SETTLE_S:
        start, end, ramp = timeline(slew_s, settle_s)
        time, waves = simulate(cell, netlist, corner, trials, folder, "transient.sp",
                               f"one transient at input slew {slew_s * 1e9:g} ns; each edge of D and {roles.enable} from each state "
                               f"on a copy per load", end, (2 * ramp + combinational.SETUP_GAP_S) / 20, currents, slots=slots)
        problem = unsettled(roles, placed, time, waves, corner.vdd, start, end)
        if problem is None:
            break
    else:
        raise CharacteriseError(f"{cell.name} at {corner.name}, slew {slew_s * 1e9:g} ns: Q does not settle within "
                                f"{combinational.SETTLE_S[-1] * 1e9:g} ns of an edge: {problem}")
    thresholds = (grid.SLEW_LOWER_PCT / 100, grid.OUTPUT_PCT / 100, grid.SLEW_UPPER_PCT / 100)
    middle = start + ramp * grid.INPUT_PCT / 100
    moving, quiet, capacitance = {}, {}, {}
    for copy, (edge, load) in enumerate(placed):
        energy = corner.vdd * measure.charge(time, waves[f"i(vvdd_{copy})"], start, end)
        if load == 0:
            farads = abs(measure.charge(time, waves[f"i(v{node(edge.pin, copy)})"], start, end)) / corner.vdd
            capacitance.setdefault((edge.pin, "rise" if edge.rising else "fall"), []).append(farads)
        if not edge.moves(roles):
            quiet[(edge.pin, "rise" if edge.rising else "fall", edge.text)] = energy
            continue
        rising = bool(edge.after(roles))
        key = (edge.pin, "rise" if rising else "fall", edge.text)
        found = moving.setdefault(key, {kind: [None] * len(grid.LOADS_PF) for kind in ("delay", "slew", "energy")})
        crossing = measure.edge(time, waves[f"v({node(roles.output, copy)})"], start, end, (0.0, corner.vdd), rising, thresholds, grid.SLEW_DERATE)
        if crossing is None:
            raise CharacteriseError(f"{cell.name} at {corner.name}: {roles.output} does not cross its thresholds when {edge.pin} "
                                    f"{'rises' if edge.rising else 'falls'} with {edge.text} (slew {slew_s * 1e9:g} ns, "
                                    f"load {grid.LOADS_PF[load]} pF); see {folder}")
        found["delay"][load] = crossing[0] - middle
        found["slew"][load] = crossing[1]
        found["energy"][load] = energy
    return moving, quiet, capacitance


def unsettled(roles, placed, time, waves, vdd, start, end):
    """The first copy whose Q is off its rail before the measured edge or at the end, or None."""
    for copy, (edge, load) in enumerate(placed):
        for until, wanted in ((start, dict(edge.levels)[roles.output]), (end, edge.after(roles))):
            seen = float(np.interp(until, time, waves[f"v({node(roles.output, copy)})"]))
            if abs(seen - wanted * vdd) > combinational.SETTLED * vdd:
                return (f"{roles.output} of the copy on load {grid.LOADS_PF[load]} pF in which {edge.pin} "
                        f"{'rises' if edge.rising else 'falls'} from {' '.join(f'{pin}={level}' for pin, level in edge.levels)} "
                        f"is at {seen:.4g} V, not {wanted * vdd:g} V, at {until * 1e9:.4g} ns")
    return None


# leakage

def states(roles):
    """Every (D, enable, Q) that the latch can rest in: Q follows D while the enable is high."""
    return [{roles.data: data, roles.enable: enable, roles.output: stored}
            for data, enable, stored in itertools.product((0, 1), repeat=3) if not enable or stored == data]


def leakage(cell, netlist, corner, roles, folder, slots=UNLIMITED):
    """{when text: watts} of each state. With the enable low the latch can rest in either state, so a
    transient walks each copy into its own, and the operating point starts from the nodes it left."""
    rests = states(roles)
    trials = []
    for levels in rests:
        start, steps = prelude(roles, levels)
        trials.append(Trial(start, tuple(steps), 0.0))
    walk = Path(folder) / "walk"
    simulate(cell, netlist, corner, trials, walk, "walk.sp", "a walk of one copy into each state, for the leakage",
             LEAD_S, (2 * grid.ramp_s(PRELUDE_SLEW_S) + combinational.SETUP_GAP_S) / 20, nodes=True, slots=slots)
    nodes = (walk / "nodes.txt").read_text() if (walk / "nodes.txt").is_file() else ""
    nodesets = [f".nodeset v({name})={volts}" for name, volts in re.findall(r"(?m)^\.ic v\(([^)\s]+)\) = (\S+)$", nodes)]
    if not nodesets:
        raise CharacteriseError(f"{cell.name} at {corner.name}: ngspice wrote no node voltages after the walk; see {walk}")

    folder = spice.prepare(Path(folder) / "op")
    (folder / f"{cell.name}.spice").write_text(netlist.text)
    lines = spice.header(f"{cell.name} at {corner.name}: leakage of every state (written by python -m characterize)",
                         corner, f"{cell.name}.spice")
    lines += [".option klu gmin=1e-15"]
    lines += copies(cell, netlist, corner, [None] * len(rests), lambda pin, copy: f"{rests[copy][pin] * corner.vdd:g}")
    lines += nodesets + [".control", "op"]
    for copy in range(len(rests)):
        lines += [f"let leak{copy} = {-corner.vdd:g} * i(vvdd_{copy})", f"print leak{copy}",
                  f"let out{copy} = v({node(roles.output, copy)})", f"print out{copy}"]
    lines += ["quit", ".endc"]
    with slots.held():
        values = spice.printed(spice.run(folder, "leakage.sp", lines))
    found = {}
    for copy, levels in enumerate(rests):
        seen, watts = values.get(f"out{copy}"), values.get(f"leak{copy}")
        if seen is None or abs(seen - levels[roles.output] * corner.vdd) > 0.1 * corner.vdd:
            raise CharacteriseError(f"{cell.name} at {corner.name}: at {when_text(levels)} the operating point puts {roles.output} "
                                    f"at {seen} V, not {levels[roles.output] * corner.vdd:g} V; see {folder}")
        if watts is None or not np.isfinite(watts):
            raise CharacteriseError(f"{cell.name} at {corner.name}: ngspice printed no leakage for {when_text(levels)}; see {folder}")
        found[when_text(levels)] = watts
    return found


# setup, hold and pulse width

@dataclasses.dataclass(frozen=True)
class Search:
    """One table entry of a constraint. gap is how long D leads the enable's fall (setup), lags it
    (hold), or how long the enable stays high (pulse), between 50% crossings.

    The criterion is stated on Q at CHECK_S after the copy's last edge:
      setup, pulse: the new D is stored, so Q is within STORED of its rail;
      hold: the old value is kept, so Q is within STORED of its rail and never went GLITCH towards the other.
    Each passes for every gap above its limit."""

    kind: str  # "setup", "hold" or "pulse"
    level: int  # the level that D takes
    data_slew: float
    enable_slew: float

    @property
    def text(self):
        if self.kind == "pulse":
            return f"pulse width of the enable writing {self.level} (enable slew {self.enable_slew * 1e9:g} ns)"
        return (f"{self.kind} of D {'rising' if self.level else 'falling'} (D slew {self.data_slew * 1e9:g} ns, "
                f"enable slew {self.enable_slew * 1e9:g} ns)")

    def resolution(self):
        return max(RESOLUTION_S, RESOLUTION_SHARE * grid.ramp_s(max(self.data_slew, self.enable_slew)))

    def ends(self):
        """(a gap that fails, one that passes), which the search checks first."""
        ramps = (grid.ramp_s(self.data_slew) + grid.ramp_s(self.enable_slew)) / 2
        if self.kind == "setup":
            return -ramps, ramps + REACH_S
        if self.kind == "hold":
            return -ramps - REACH_S, ramps + REACH_S / 2
        return 0.0, grid.ramp_s(self.enable_slew) + REACH_S

    def earliest(self, gap):
        """The earliest time for the reference edge of the enable, so that the copy's first edge begins
        after QUIET_S, or after the prelude of a pulse."""
        data, enable = grid.ramp_s(self.data_slew) / 2, grid.ramp_s(self.enable_slew) / 2
        if self.kind == "pulse":
            return LEAD_S + enable
        return QUIET_S + max(enable, data + (gap if self.kind == "setup" else -gap))

    def trial(self, roles, gap, at):
        """The copy for gap, with the enable's reference edge at `at`."""
        if self.kind == "pulse":
            start, steps = prelude(roles, {roles.data: self.level, roles.enable: 0, roles.output: 1 - self.level})
            steps += [(roles.enable, at, self.enable_slew), (roles.enable, at + gap, self.enable_slew)]
        else:
            start = ((roles.data, 1 - self.level), (roles.enable, 1))
            steps = [(roles.enable, at, self.enable_slew), (roles.data, at + (gap if self.kind == "hold" else -gap), self.data_slew)]
        return Trial(start, tuple(steps), grid.LOADS_PF[0] * 1e-12)

    def passes(self, time, volts, vdd, check):
        wanted = (1 - self.level if self.kind == "hold" else self.level) * vdd
        ended = abs(float(np.interp(check, time, volts)) - wanted) <= STORED * vdd
        return ended and (self.kind != "hold" or np.max(np.abs(volts - wanted)) < GLITCH * vdd)


def settle(search, evaluate, guess=None, runs=None):
    """(the passing end of the last bracket, trials used). evaluate(gap) -> passed judges one trial.

    The search bisects the guessed bracket, or search.ends() without a guess, and tries an end
    that no trial has judged only when the bracket is narrow or STREAK trials in a row have moved
    towards it, because with a good guess the trials inside it judge both ends of the last bracket.
    An end that does not hold moves outwards, twice as far each time, until it reaches
    search.ends(), where a wrong verdict stops the search. Once an end has moved, each new end is
    tried before the bracket is bisected again."""
    runs = runs or RUNS
    far_failing, far_passing = search.ends()
    low, high = sorted((far_failing, far_passing))
    outwards = 1 if far_passing > far_failing else -1
    failing, passing = (min(max(end, low), high) for end in (guess or (far_failing, far_passing)))
    failing_judged = passing_judged = False
    width = abs(passing - failing)
    used = 0

    def passes(gap):
        nonlocal used
        if used == runs:
            raise CharacteriseError(f"the {search.text} is still between {failing * 1e9:.4g} and {passing * 1e9:.4g} ns after {runs} runs")
        used += 1
        return evaluate(gap)

    widened, streak = False, 0  # streak: trials in a row that moved the same end, + failing, - passing
    while True:
        narrow = abs(passing - failing) <= search.resolution()
        if not passing_judged and (narrow or widened or streak >= STREAK):
            if passes(passing):
                passing_judged, streak = True, 0
                continue
            if passing == far_passing:
                if far_failing != failing and passes(far_failing):
                    raise CharacteriseError(f"the {search.text} passes at {far_failing * 1e9:.4g} ns and fails at {passing * 1e9:.4g} ns, "
                                            f"so the cell is not monotonic in the gap")
                raise CharacteriseError(f"the {search.text} never passes within the search: the cell fails even at {passing * 1e9:.4g} ns, "
                                        f"so the search cannot bracket the limit")
            width, widened = width * 2, True
            failing, failing_judged = passing, True
            passing = min(max(passing + outwards * width, low), high)
        elif not failing_judged and (narrow or widened or -streak >= STREAK):
            if not passes(failing):
                failing_judged, streak = True, 0
                continue
            if failing == far_failing:
                raise CharacteriseError(f"the {search.text} passes even at {failing * 1e9:.4g} ns, the failing end of the search, "
                                        f"so the search cannot bracket the limit")
            width, widened = width * 2, True
            passing, passing_judged = failing, True
            failing = min(max(failing - outwards * width, low), high)
        elif not narrow:
            middle = (failing + passing) / 2
            if passes(middle):
                passing, passing_judged, streak = middle, True, min(streak, 0) - 1
            else:
                failing, failing_judged, streak = middle, True, max(streak, 0) + 1
        else:
            return passing, used


def searches(roles):
    """Every table entry, each after the entries that its guess reads."""
    slews = SLEWS_S
    cells = sorted(itertools.product(range(len(slews)), repeat=2), key=lambda entry: (sum(entry), entry))
    found = [Search(kind, level, slews[data], slews[enable]) for data, enable in cells for kind in ("setup", "hold") for level in (1, 0)]
    return found + [Search("pulse", level, slews[0], slews[enable]) for enable in range(len(slews)) for level in (1, 0)]


def neighbours(search):
    """(data index, enable index) of the entry, and those of the entries of its table that its guess reads."""
    slews = SLEWS_S
    data = 0 if search.kind == "pulse" else slews.index(search.data_slew)
    enable = slews.index(search.enable_slew)
    if data and enable:
        return (data, enable), [(data, enable - 1), (data - 1, enable), (data - 1, enable - 1)]
    if data:
        return (data, enable), [(data - 1, enable)] + [(data - 2, enable)] * (data > 1)
    if enable:
        return (data, enable), [(data, enable - 1)] + [(data, enable - 2)] * (enable > 1)
    return (data, enable), []


def entry(search, index):
    """The search of the same table at (data index, enable index)."""
    slews = SLEWS_S
    return dataclasses.replace(search, data_slew=search.data_slew if search.kind == "pulse" else slews[index[0]], enable_slew=slews[index[1]])


def needs(search):
    """The searches whose limits the guess reads. A hold also reads the setup of its own entry,
    because the window that D must stand still (setup plus hold) changes less over the table
    than either."""
    index, around = neighbours(search)
    found = [entry(search, other) for other in around]
    if search.kind == "hold":
        setup = dataclasses.replace(search, kind="setup")
        found += [entry(setup, other) for other in around] + [setup]
    return found


def guess(search, found):
    """(failing, passing) around the limit that the entries in found predict: the bilinear step
    inside the table, a straight line along its first row and column, a quarter of the ramp
    change past the one value next to it, and for a hold the window so predicted less the setup
    of its entry. None for a first entry that has nothing to go by."""
    slews = SLEWS_S
    index, around = neighbours(search)
    setup = dataclasses.replace(search, kind="setup") if search.kind == "hold" else None
    far_failing, far_passing = search.ends()
    sense = 1 if far_passing > far_failing else -1

    def value(other):
        return found[entry(search, other)] + (found[entry(setup, other)] if setup else 0.0)

    if around:
        values = [value(other) for other in around]
        if len(around) == 3:
            centre = values[0] + values[1] - values[2]
        elif len(around) == 2:
            axis = 0 if around[0][0] != index[0] else 1
            ramps = [grid.ramp_s(slews[other[axis]]) for other in (index, *around)]
            centre = values[0] + (values[0] - values[1]) * (ramps[0] - ramps[1]) / (ramps[1] - ramps[2])
        change = max(abs(grid.ramp_s(slews[other[axis]]) - grid.ramp_s(slews[index[axis]]))
                     for other in around for axis in (0, 1) if other[axis] != index[axis])
        share = GUESS_SHARE["window" if setup else len(around)]
        if len(around) == 1:
            # A slower ramp needs more time, so we centre the guess beyond the one value we have.
            centre = values[0] + (0.0 if setup else sense * share * change)
    elif setup:
        centre, share = 0.0, GUESS_SHARE[1]
        change = grid.ramp_s(max(search.data_slew, search.enable_slew))
    else:
        return None
    centre -= found[setup] if setup else 0.0
    half = max(share * change, GUESS_STEPS * search.resolution())
    return centre - sense * half, centre + sense * half


def constraints(cell, netlist, corner, roles, folder, slots=UNLIMITED):
    """{search: seconds} and {search: (transients, CPU seconds of its ngspice)}. Each entry waits
    for the entries its guess reads, so the searches of a table run in waves along its diagonals,
    each in its own ngspice process."""
    plan = searches(roles)
    counts = {}

    def find(search, earlier):
        found = {other: future.result() for other, future in earlier.items()}
        name = f"{search.kind}{search.level}_{'_'.join(str(at) for at in neighbours(search)[0])}"
        sessions, trials = [], []
        longest = (2 * grid.ramp_s(min(search.data_slew, search.enable_slew)) + combinational.SETUP_GAP_S) / 20

        def evaluate(gap):
            trial = search.trial(roles, gap, search.earliest(gap))
            if not sessions:
                sessions.append(Session(cell, netlist, corner, Path(folder) / name, search.text, trial, slots))
            last = max(time + grid.ramp_s(slew) / 2 for _, time, slew in trial.edges) + CHECK_S
            time, volts = sessions[0].run(trial, last, longest)
            trials.append(gap)
            return search.passes(time, volts, corner.vdd, last)

        seconds = 0.0
        try:
            value, _ = settle(search, evaluate, guess(search, found))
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


# the cell

@dataclasses.dataclass
class Constraint:
    pin: str
    related: str
    timing_type: str  # setup_falling, hold_falling or min_pulse_width
    tables: dict  # {"rise_constraint" ...: array in seconds, D slew by enable slew, or by enable slew alone}


def assemble(cell, roles, per_slew, loads_f, vdd):
    """The arcs of Q, each table point the largest over the states that make that edge."""
    arcs, record = [], {}
    for pin in (roles.data, roles.enable):
        tables, chosen, texts = {}, {}, set()
        for edge in ("rise", "fall"):
            for kind, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition"), ("energy", f"{edge}_power")):
                values, picks = np.zeros((len(per_slew), len(loads_f))), []
                for index, (moving, _, _) in enumerate(per_slew):
                    options = {text: found[kind] for (moved, way, text), found in moving.items() if (moved, way) == (pin, edge)}
                    texts.update(options)
                    row = []
                    for load in range(len(loads_f)):
                        text, values[index, load] = measure.slowest({text: found[load] for text, found in options.items()})
                        row.append(text)
                    picks.append(row)
                    for text, found in options.items():
                        record[f"{pin}->{roles.output} {name} {text} slew{index}"] = [float(value) for value in found]
                if kind == "energy" and edge == "rise":
                    values = values - np.array(loads_f)[None, :] * vdd ** 2
                tables[name], chosen[name] = values, picks
        if pin == roles.data:
            arcs.append(Arc(pin, roles.output, "positive_unate", tables, chosen, sorted(texts)))
        else:
            arcs.append(Arc(pin, roles.output, "non_unate", tables, chosen, sorted(texts), "rising_edge"))
    return arcs, record


def passive(roles, per_slew, record):
    """{pin: (when, {"rise_power" ...: [joules per slew]})} of the edges that leave Q alone."""
    found = {}
    for pin, when in ((roles.data, f"!{roles.enable}"), (roles.enable, f"({roles.data}*{roles.output})+(!{roles.data}*!{roles.output})")):
        tables = {}
        for edge in ("rise", "fall"):
            row = []
            for index, (_, quiet, _) in enumerate(per_slew):
                options = {text: joules for (moved, way, text), joules in quiet.items() if (moved, way) == (pin, edge)}
                row.append(measure.slowest(options)[1])
                record |= {f"{pin} alone {edge}_power {text} slew{index}": float(joules) for text, joules in options.items()}
            tables[f"{edge}_power"] = np.array(row)
        found[pin] = (when, tables)
    return found


def characterise(cell, netlist, corner, area_um2, work, jobs):
    """The Result of a latch at a corner; runs go to work/CELL/."""
    pins = roles(cell)
    folder = Path(work) / cell.name
    loads_f = [load * 1e-12 for load in grid.LOADS_PF]
    slots = Slots(max(1, jobs))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(grid.SLEWS_NS) + 2) as pool:
        limits = pool.submit(constraints, cell, netlist, corner, pins, folder / "search", slots)
        slews = [pool.submit(measure_slew, cell, netlist, corner, pins, index, folder / f"slew{index}", slots) for index in range(len(grid.SLEWS_NS))]
        leak = pool.submit(leakage, cell, netlist, corner, pins, folder / "leakage", slots)
        per_slew = [future.result() for future in slews]
        leaks = leak.result()
        found, counts = limits.result()
    arcs, record = assemble(cell, pins, per_slew, loads_f, corner.vdd)
    power = passive(pins, per_slew, record)
    capacitance = {}
    for pin in cell.inputs:
        rise, fall = per_slew[0][2].get((pin, "rise"), []), per_slew[0][2].get((pin, "fall"), [])
        if not rise or not fall:
            raise CharacteriseError(f"{cell.name}: {pin} never rose and fell in the transient, so its capacitance is unknown")
        capacitance[pin] = (float(np.mean(rise + fall)), float(np.mean(rise)), float(np.mean(fall)))
        record[f"{pin} charge over swing, rising then falling, F"] = [float(value) for value in rise + fall]
    checks = constraint_tables(pins, found)
    record |= {f"{search.kind} {search.level} D slew {search.data_slew:g} enable slew {search.enable_slew:g}": float(value)
               for search, value in found.items()}
    record["constraint searches"] = len(counts)
    record["constraint search transients"] = sum(transients for transients, _ in counts.values())
    record["constraint search ngspice CPU, s"] = round(sum(seconds for _, seconds in counts.values()), 1)
    return Result(cell, corner, netlist, area_um2, arcs, capacitance, leaks, record, checks, power, pins.enable)


def constraint_tables(roles, found):
    """Liberty's constraint groups from the searches: D slew by enable slew for setup and hold of
    each D edge, and the enable's high pulse by its slew, the larger of writing 1 and 0."""
    slews = SLEWS_S
    limits = []
    for kind in ("setup", "hold"):
        tables = {}
        for level, name in ((1, "rise_constraint"), (0, "fall_constraint")):
            values = {(search.data_slew, search.enable_slew): value for search, value in found.items()
                      if (search.kind, search.level) == (kind, level)}
            tables[name] = np.array([[values[(data, enable)] for enable in slews] for data in slews])
        limits.append(Constraint(roles.data, roles.enable, f"{kind}_falling", tables))
    widths = [measure.slowest({search.level: value for search, value in found.items()
                               if search.kind == "pulse" and search.enable_slew == enable})[1] for enable in slews]
    limits.append(Constraint(roles.enable, roles.enable, "min_pulse_width", {"rise_constraint": np.array(widths)}))
    return limits
