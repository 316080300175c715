"""Characterisation of a combinational cell at one corner: one transient per input slew."""

import concurrent.futures
import dataclasses
import itertools
from pathlib import Path

import numpy as np

from . import grid, measure, spice
from .errors import CharacteriseError

SETUP_GAP_S = 2e-9  # signoff's least time for an edge to settle, which with the ramp sets its longest time step
FIRST_S = 1e-9  # lead time
SETTLE_S = (10e-9, 20e-9, 40e-9)  # quiet time after a measured edge; each next one if the outputs have not settled
SETTLED = 0.01  # an output within this share of the swing from its rail has settled
# signoff's absolute current tolerance: a 2 fF load swung over vdd in 2 ns, over 1000.
ABSTOL_LOAD_F, ABSTOL_STEP_S = 2e-15, 2e-9


@dataclasses.dataclass(frozen=True)
class Group:
    """Copies of the cell that start at the DC operating point of one input vector, from which pin
    makes one edge. measured lists the (output, SideState) pairs that the edge moves; a group with
    none only gives pin's charge."""

    pin: str
    start: tuple  # ((input, level), ...) at t = 0
    measured: tuple
    loads: tuple  # indices into grid.LOADS_PF, one copy each

    @property
    def rising(self):
        return not dict(self.start)[self.pin]


def groups(cell, quiet=True):
    """A group for every input vector and input: with all loads where the input's edge moves an
    output, with the lightest load alone where it does not (for pin capacitance; left out unless quiet)."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            measured = tuple((output, state) for output in cell.outputs for state in cell.side_states(pin, output) if state.levels == side)
            if not measured and not quiet:
                continue
            for level in (0, 1):
                start = tuple((name, dict(side).get(name, level)) for name in cell.inputs)
                loads = tuple(range(len(grid.LOADS_PF))) if measured else (0,)
                found.append(Group(pin, start, measured, loads))
    return found


def timeline(slew_s, settle_s):
    """(when the edge starts, the end, the ramp)."""
    ramp = grid.ramp_s(slew_s)
    return FIRST_S, FIRST_S + ramp + settle_s, ramp


def node(pin, copy):
    return f"{pin.lower()}_{copy}"


def copies(cell, netlist, corner, loads_f, sources):
    """The lines of the copies: one per load (None: no load), each with its own supplies and
    input sources. sources(pin, copy) gives the input source's value."""
    lines = []
    for copy, load in enumerate(loads_f):
        nets = {cell.power.lower(): f"vdd_{copy}", cell.ground.lower(): f"vss_{copy}"}
        ports = [nets.get(port.lower(), node(port, copy)) for port in netlist.ports]
        lines += [f"x{copy} {' '.join(ports)} {cell.name}", f"vvdd_{copy} vdd_{copy} 0 {corner.vdd:g}", f"vvss_{copy} vss_{copy} 0 0"]
        lines += [f"v{node(pin, copy)} {node(pin, copy)} 0 {sources(pin, copy)}" for pin in cell.inputs]
        lines += [f"cload_{node(output, copy)} {node(output, copy)} 0 {load:.6g}" for output in cell.outputs] if load is not None else []
    return lines


def abstol(corner):
    return ABSTOL_LOAD_F * corner.vdd / ABSTOL_STEP_S / 1000


def layout_copies(plan):
    """[(group index, load index)], one per copy."""
    return [(index, load) for index, group in enumerate(plan) for load in group.loads]


def transient(cell, netlist, corner, plan, slew_s, folder, settle_s):
    """Run one slew's transient; returns (time, {vector name: values}).

    Each edge has seven copies of the cell, one on each load, and every copy starts at the DC
    point of its own vector. We do not walk from one side state to the next, because that leaves
    floating inner nodes (in ep_maj3_1, between the series B and A NMOS) at other voltages, which
    moved a slew at ss by 7.7% and delays by up to 4%, and signoff's arcs check starts at DC too."""
    first, end, ramp = timeline(slew_s, settle_s)
    placed = layout_copies(plan)
    folder = spice.prepare(folder)
    (folder / f"{cell.name}.spice").write_text(netlist.text)
    lines = spice.header(f"{cell.name} at {corner.name}: one transient at input slew {slew_s * 1e9:g} ns; each input edge from "
                         f"each input vector on a copy per load (written by python -m characterize)", corner, f"{cell.name}.spice")
    lines += [f".option {spice.OPTIONS} abstol={abstol(corner):.3g}"]

    def source(pin, copy):
        group = plan[placed[copy][0]]
        level = dict(group.start)[pin] * corner.vdd
        if pin != group.pin:
            return f"{level:g}"
        points = [(0, level), (first, level), (first + ramp, corner.vdd - level)]
        return "pwl(" + " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points) + ")"

    lines += copies(cell, netlist, corner, [grid.LOADS_PF[load] * 1e-12 for _, load in placed], source)
    names = [f"v({node(output, copy)})" for copy in range(len(placed)) for output in cell.outputs]
    names += [f"i(vvdd_{copy})" for copy in range(len(placed))]
    names += [f"i(v{node(plan[index].pin, copy)})" for copy, (index, load) in enumerate(placed) if load == 0]
    # signoff's longest step for an edge: a twentieth of two ramps and its least step.
    longest = (2 * ramp + SETUP_GAP_S) / 20
    lines += [".control", "set wr_singlescale", "set numdgt=10", f"save {' '.join(names)}",
              f"tran {longest / 10:.6g} {end:.12g} 0 {longest:.6g}", f"wrdata waves.txt {' '.join(names)}", "quit", ".endc"]
    spice.run(folder, "transient.sp", lines)
    columns = spice.read_columns(folder / "waves.txt", len(names))
    return columns[0], dict(zip(names, columns[1:]))


def settled(cell, plan, time, waves, vdd, marks):
    """The first copy whose output is not at its rail at the marks (before the edge, at the end), or None."""
    for copy, (index, load) in enumerate(layout_copies(plan)):
        group = plan[index]
        for until, levels in zip(marks, (dict(group.start), dict(group.start) | {group.pin: int(group.rising)})):
            for output in cell.outputs:
                wanted = cell.value(output, levels) * vdd
                seen = float(np.interp(until, time, waves[f"v({node(output, copy)})"]))
                if abs(seen - wanted) > SETTLED * vdd:
                    return (f"{output} of the copy on load {grid.LOADS_PF[load]} pF in which {group.pin} moves from "
                            f"{' '.join(f'{pin}={level}' for pin, level in group.start)} is at {seen:.4g} V, not {wanted:g} V, "
                            f"at {until * 1e9:.4g} ns")
    return None


def measure_slew(cell, netlist, corner, index, folder):
    """{(pin, output, side text, output edge): {"delay", "slew", "energy"}: [per load]} and
    {(pin, input edge): [farads]} from the lightest copies, for the grid's slew at index."""
    slew_s = grid.SLEWS_NS[index] * 1e-9
    plan = groups(cell, quiet=index == 0)
    for settle_s in SETTLE_S:
        time, waves = transient(cell, netlist, corner, plan, slew_s, folder, settle_s)
        start, end, ramp = timeline(slew_s, settle_s)
        problem = settled(cell, plan, time, waves, corner.vdd, (start, end))
        if problem is None:
            break
    else:
        raise CharacteriseError(f"{cell.name} at {corner.name}, slew {slew_s * 1e9:g} ns: the outputs do not settle "
                                f"within {SETTLE_S[-1] * 1e9:g} ns of an edge: {problem}")
    thresholds = (grid.SLEW_LOWER_PCT / 100, grid.OUTPUT_PCT / 100, grid.SLEW_UPPER_PCT / 100)
    middle = start + ramp * grid.INPUT_PCT / 100
    edges, capacitance = {}, {}
    for copy, (group_index, load) in enumerate(layout_copies(plan)):
        group = plan[group_index]
        if load == 0:
            farads = abs(measure.charge(time, waves[f"i(v{node(group.pin, copy)})"], start, end)) / corner.vdd
            capacitance.setdefault((group.pin, "rise" if group.rising else "fall"), []).append(farads)
        for output, state in group.measured:
            rising = state.rising_output_on_rising_input == group.rising
            key = (group.pin, output, state.text, "rise" if rising else "fall")
            found = edges.setdefault(key, {kind: [None] * len(grid.LOADS_PF) for kind in ("delay", "slew", "energy")})
            crossing = measure.edge(time, waves[f"v({node(output, copy)})"], start, end, (0.0, corner.vdd),
                                    rising, thresholds, grid.SLEW_DERATE)
            if crossing is None:
                raise CharacteriseError(f"{cell.name} at {corner.name}: {output} does not cross its thresholds when {group.pin} "
                                        f"{'rises' if group.rising else 'falls'} with {state.text} (slew {slew_s * 1e9:g} ns, "
                                        f"load {grid.LOADS_PF[load]} pF); see {folder}")
            found["delay"][load] = crossing[0] - middle
            found["slew"][load] = crossing[1]
            found["energy"][load] = corner.vdd * measure.charge(time, waves[f"i(vvdd_{copy})"], start, end)
    return edges, capacitance


def leakage(cell, netlist, corner, folder):
    """{when text: watts} for every input vector, from the supplies at the DC operating point."""
    folder = spice.prepare(folder)
    (folder / f"{cell.name}.spice").write_text(netlist.text)
    vectors = cell.vectors()
    lines = spice.header(f"{cell.name} at {corner.name}: leakage of every input vector (written by python -m characterize)",
                         corner, f"{cell.name}.spice")
    lines += [".option klu gmin=1e-15"]
    lines += copies(cell, netlist, corner, [None] * len(vectors), lambda pin, copy: f"{vectors[copy][pin] * corner.vdd:g}")
    lines += [".control", "op"]
    for copy in range(len(vectors)):
        lines += [f"let leak{copy} = {-corner.vdd:g} * i(vvdd_{copy})", f"print leak{copy}"]
        lines += [f"let out{copy}_{k} = v({node(output, copy)})" for k, output in enumerate(cell.outputs)]
        lines += [f"print out{copy}_{k}" for k in range(len(cell.outputs))]
    lines += ["quit", ".endc"]
    values = spice.printed(spice.run(folder, "leakage.sp", lines))
    from .describe import when_text
    found = {}
    for copy, vector in enumerate(vectors):
        for k, output in enumerate(cell.outputs):
            seen = values.get(f"out{copy}_{k}")
            wanted = cell.value(output, vector) * corner.vdd
            if seen is None or abs(seen - wanted) > 0.1 * corner.vdd:
                raise CharacteriseError(f"{cell.name} at {corner.name}: at {when_text(vector)} the DC operating point puts {output} "
                                        f"at {seen} V, not {wanted:g} V; see {folder}")
        watts = values.get(f"leak{copy}")
        if watts is None or not np.isfinite(watts):
            raise CharacteriseError(f"{cell.name} at {corner.name}: ngspice printed no leakage for {when_text(vector)}; see {folder}")
        found[when_text(vector)] = watts
    return found


@dataclasses.dataclass
class Arc:
    pin: str
    output: str
    sense: str
    tables: dict  # {"cell_rise" ...: 7 x 7 array in seconds, "rise_power" ...: in joules}
    chosen: dict  # {"cell_rise" ...: 7 x 7 list of the side state that the entry is from}
    states: list  # the side states' texts
    timing_type: str = "combinational"


@dataclasses.dataclass
class Result:
    cell: object
    corner: object
    netlist: object
    area_um2: float
    arcs: list
    capacitance: dict  # {pin: (capacitance, rise_capacitance, fall_capacitance)} in farads
    leakage: dict  # {when: watts}
    measured: dict  # every side state's values, for the work folder's record
    constraints: list = dataclasses.field(default_factory=list)  # latch.Constraint
    passive: dict = dataclasses.field(default_factory=dict)  # {input: (when, {"rise_power" ...: joules per slew})}
    clock: str = ""  # the input that Liberty marks as a clock


def assemble(cell, per_slew, loads_f, vdd):
    """The arcs, each table point the slowest (largest) over the side states."""
    arcs, record = [], {}
    for pin, output in itertools.product(cell.inputs, cell.outputs):
        states = [state.text for state in cell.side_states(pin, output)]
        if not states:
            continue
        tables, chosen = {}, {}
        for edge in ("rise", "fall"):
            for kind, name in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition"), ("energy", f"{edge}_power")):
                values, picks = np.zeros((len(per_slew), len(loads_f))), []
                for index, (edges, _) in enumerate(per_slew):
                    row = []
                    for load in range(len(loads_f)):
                        options = {state: edges[(pin, output, state, edge)][kind][load] for state in states}
                        state, value = measure.slowest(options)
                        values[index, load] = value
                        row.append(state)
                    picks.append(row)
                    for state in states:
                        record[f"{pin}->{output} {name} {state} slew{index}"] = [float(v) for v in edges[(pin, output, state, edge)][kind]]
                if kind == "energy" and edge == "rise":
                    # The supply charges the load with C V^2 on a rising output; the kit's rise_power leaves that out.
                    values = values - np.array(loads_f)[None, :] * vdd ** 2
                tables[name], chosen[name] = values, picks
        arcs.append(Arc(pin, output, cell.timing_sense(pin, output), tables, chosen, states))
    return arcs, record


def characterise(cell, netlist, corner, area_um2, work, jobs):
    """The Result of a combinational cell at a corner; runs go to work/CELL/."""
    if cell.kind != "combinational":
        raise CharacteriseError(f"{cell.name} is a {cell.kind}: the characteriser builds only combinational cells so far")
    folder = Path(work) / cell.name
    loads_f = [load * 1e-12 for load in grid.LOADS_PF]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        slews = [pool.submit(measure_slew, cell, netlist, corner, index, folder / f"slew{index}") for index in range(len(grid.SLEWS_NS))]
        leak = pool.submit(leakage, cell, netlist, corner, folder / "leakage")
        per_slew = [future.result() for future in slews]
        leaks = leak.result()
    arcs, record = assemble(cell, per_slew, loads_f, corner.vdd)
    farads = per_slew[0][1]
    capacitance = {}
    for pin in cell.inputs:
        rise, fall = farads.get((pin, "rise"), []), farads.get((pin, "fall"), [])
        if not rise or not fall:
            raise CharacteriseError(f"{cell.name}: {pin} never rose and fell in the transient, so its capacitance is unknown")
        capacitance[pin] = (float(np.mean(rise + fall)), float(np.mean(rise)), float(np.mean(fall)))
        record[f"{pin} charge over swing, rising then falling, F"] = [float(v) for v in rise + fall]
    return Result(cell, corner, netlist, area_um2, arcs, capacitance, leaks, record)
