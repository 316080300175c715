"""python -m seu.minimum: the pair spacing minimum of the hardening decks, by a sweep of the
strike position on ep_dice_lat_1's extracted netlist (`make spacing`).

For a pair of nodes at spacing s (two storage nodes, or an inverted clock, which opens one
written node's write path, and another node), the second node's drains are moved along the line
from the first node's drains to them, until their least distance is s. An ion track then
falls at each of POSITIONS: on either node, between them, beyond each and off the line
between them. Each node takes the charge-collection model's current for its own distance from
the track (seu.collection), from the drain that pulls it away from the value it holds (the NMOS
drain of a node at 1, the PMOS drain of a node at 0), both sources in one transient. The pair's
minimum is the least s at which no position upsets the cell, bisected, in every stored state in
which the pair upsets, at tt and ss; the rules file's pair minimum is the largest over the pairs.

The design LET is ten times the least LET at which a track through a drain of the kit's latch
sg13g2_dlhq_1 upsets it at ss, in the same model.
"""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

from characterize import corners as corner_file
from epiguard import groups as group_file
from seu import bench, collection, qcrit, study
from seu.bench import LATCHES, BenchError
from seu.collection import Model, ModelError

ROOT = Path(__file__).resolve().parents[1]
CELL = "ep_dice_lat_1"
KIT = "sg13g2_dlhq_1"
# the grids of the two searches: spacing in um, LET in MeV cm2/mg
RESOLUTION_UM = 0.025
LET_STEP = 0.005
LET_TOP = 100.0
# the track's positions on the line from the first node's drain centre (0) to the second's
# (1), as (share of the line, offset across it in um, name); "beyond" is 0.5 um past a centre
# (tried in this order, those that upset most often first)
POSITIONS = ((0.25, 0.0, "a quarter"), (0.75, 0.0, "three quarters"), (0.5, 0.0, "midway"),
             (0.0, 0.0, "on the first"), (1.0, 0.0, "on the second"), (0.5, 0.5, "midway, 0.5 um off"),
             (0.5, -0.5, "midway, 0.5 um off the other way"), (None, -0.5, "beyond the first"),
             (None, 0.5, "beyond the second"))
# the PWL of a node's current: five steps of the model's grid joined into one, and no step
# shorter than 2 ps, so that ngspice meets every breakpoint
MERGE = 5
LEAST_STEP_NS = 0.002
# how much of the model's range the positions beyond a node and the drains' size take
REACH_UM = 2.0
# a node that collects less than this has no source: its current is below the bench's resolution
LEAST_FC = 0.01


def centre(rects):
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects)
    x = sum((x0 + x1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects) / area
    y = sum((y0 + y1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects) / area
    return x, y


def gap(first, second):
    """Least distance, um, between two sets of rectangles; 0 where they touch or overlap."""
    return min(math.hypot(max(0.0, b[0] - a[2], a[0] - b[2]), max(0.0, b[1] - a[3], a[1] - b[3]))
               for a in first for b in second)


def moved(rects, dx, dy):
    return [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in rects]


def placed(first, second, spacing):
    """`second` moved along the line between the two drains' centres until its least distance
    from `first` is `spacing`, by bisection on the move."""
    spacing = collection._number(spacing, "the spacing", positive=False)
    if spacing < 0:
        raise ModelError(f"spacing {spacing:g} um is negative")
    (ax, ay), (bx, by) = centre(first), centre(second)
    length = math.hypot(bx - ax, by - ay)
    ux, uy = ((bx - ax) / length, (by - ay) / length) if length > 0 else (1.0, 0.0)
    # from where the centres coincide out to where the gap is surely larger than `spacing`
    low, high = -length, spacing + 100.0
    for _ in range(100):
        middle = (low + high) / 2
        if gap(first, moved(second, ux * middle, uy * middle)) < spacing:
            low = middle
        else:
            high = middle
    return moved(second, ux * high, uy * high)


def positions(first, second):
    """[(name, (x, y))] of the track for two drains."""
    (ax, ay), (bx, by) = centre(first), centre(second)
    length = math.hypot(bx - ax, by - ay)
    ux, uy = ((bx - ax) / length, (by - ay) / length) if length > 0 else (1.0, 0.0)
    found = []
    for share, offset, name in POSITIONS:
        if share is None:
            # beyond a centre, along the line
            x, y = (ax + ux * offset, ay + uy * offset) if offset < 0 else (bx + ux * offset, by + uy * offset)
        else:
            x, y = ax + (bx - ax) * share - uy * offset, ay + (by - ay) * share + ux * offset
        found.append((name, (x, y)))
    return found


class Sweep:
    """The runs of one cell's pairs: its drains, the model, and a worker folder each."""

    def __init__(self, model, netlists, work, step=qcrit.STEP_S, workers=None):
        self.model = model
        self.netlists = Path(netlists)
        self.work = Path(work)
        self.step = step
        self.workers = workers or bench.workers()
        self.spiceinit, self.environment = bench.ngspice_setup()
        self.stop = bench.STRIKE_AT + model.parameters["window"]["time_ns"] * 1e-9 + 0.5e-9

    def strikes(self, drains, st, track, let, latch):
        """{node: (PWL, fC)} for a track: each node's current from the drain that pulls it."""
        found = {}
        for node, kinds in drains.items():
            kind = "nmos" if latch.holds(node, st) else "pmos"
            carrier = "electrons" if kind == "nmos" else "holes"
            result = self.model.collect({node: (carrier, kinds[kind])}, track, let)[node]
            if result.total >= LEAST_FC:
                text, charge = collection.pwl(result, bench.STRIKE_AT, MERGE, LEAST_STEP_NS)
                found[node] = (text, charge)
        return found

    def upsets(self, cell, corner, st, drains, track, let, folder):
        latch = LATCHES[cell]
        strikes = self.strikes(drains, st, track, let, latch)
        if not strikes:
            return False
        netlist = self.netlists / f"{cell}.spice"
        return bench.run(latch, netlist, corner, st, strikes, self.step, folder, self.spiceinit, self.environment,
                         stop=self.stop).upset


def grid_search(upsets_at, top, bracket=None, limit=200):
    """(least k in 1..top at which upsets_at(k) is False, with upsets_at(k - 1) True; runs), or
    (0, runs) when upsets_at(0) is False. The answer lies on the integer grid, so it does not
    depend on the bracket (k - 1, k) a search starts from; a bracket that misses is widened."""
    runs = 0

    def tried(k):
        nonlocal runs
        runs += 1
        if runs > limit:
            raise qcrit.RunLimit(f"the grid search took more than {limit} runs")
        return upsets_at(k)

    low, high = None, None  # the greatest k known to upset, the least known not to
    if bracket is not None:
        first, second = max(0, bracket[0]), min(top, bracket[1])
        if tried(second):
            low = second
        else:
            high = second
            if first < second:
                if tried(first):
                    low = first
                else:
                    high = first
    if high is None:
        if tried(top):
            return None, runs
        high = top
    if low is None:
        if high == 0 or not tried(0):
            return 0, runs
        low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if tried(middle):
            low = middle
        else:
            high = middle
    return high, runs


def pair_minimum(sweep, corner, pair, st, drains, let, folder, bracket=None):
    """(the least spacing at which no position upsets, um, on a grid of RESOLUTION_UM, or 0; runs;
    the last position that upset). bracket is (k - 1, k) on that grid."""
    first, second = pair
    last = None
    latch = LATCHES[CELL]
    use = {node: "nmos" if latch.holds(node, st) else "pmos" for node in pair}

    def upset_at(k):
        nonlocal last
        spacing = k * RESOLUTION_UM
        # both drains of the second node move together, by the move that spaces the drains in use
        target = placed(drains[first][use[first]], drains[second][use[second]], spacing)
        (tx, ty), (sx, sy) = centre(target), centre(drains[second][use[second]])
        moved_second = {kind: moved(rects, tx - sx, ty - sy) for kind, rects in drains[second].items()}
        placed_drains = {first: drains[first], second: moved_second}
        for name, track in positions(drains[first][use[first]], moved_second[use[second]]):
            if sweep.upsets(CELL, corner, st, placed_drains, track, let, folder):
                last = name
                return True
        return False

    # every position must lie within the model's range of both drains: the tracks beyond a node
    # and the drains' own size take up to REACH_UM of it
    top = int((sweep.model.range - REACH_UM) / RESOLUTION_UM)
    k, runs = grid_search(upset_at, top, bracket)
    if k is None:
        raise ModelError(f"{first}+{second} in {latch.state(st)} still upsets at {top * RESOLUTION_UM:g} um, as "
                         f"far as the model's range lets the sweep go")
    return k, runs, last


def kit_let(model, netlists, work, corner, workers=None, brackets_in=None):
    """The least LET at which a track through the centre of a drain of sg13g2_dlhq_1 upsets it,
    over its storage nodes and stored states: (LET, node, state)."""
    kit = corner_file.kit_root() / "libs.ref" / "sg13g2_stdcell"
    gds, cdl = kit / "gds" / "sg13g2_stdcell.gds", kit / "cdl" / "sg13g2_stdcell.cdl"
    latch = LATCHES[KIT]
    groups = ROOT / "kit" / f"{KIT}.groups.toml"
    drains = study.drains_of(str(gds), KIT, str(cdl), str(groups), latch.nodes)
    sweep = Sweep(model, netlists, work, workers=workers)

    def search(item):
        index, ((node, st), bracket) = item
        kind = "nmos" if latch.holds(node, st) else "pmos"
        track = centre(drains[node][kind])
        folder = Path(work) / f"kit{index}"

        def holds_at(k):
            # the grid search looks for the least k that does not "upset": here, the least LET that
            # does upset the latch; no track (LET 0) holds
            return k == 0 or not sweep.upsets(KIT, corner, st, {node: drains[node]}, track, k * LET_STEP, folder)

        return grid_search(holds_at, int(LET_TOP / LET_STEP), bracket, limit=60)[0]

    items = [(node, st) for node in latch.nodes for st in (0, 1)]
    brackets = [(brackets_in or {}).get((node, st)) for node, st in items]
    with concurrent.futures.ThreadPoolExecutor(max_workers=sweep.workers) as pool:
        found = list(pool.map(search, enumerate(zip(items, brackets))))
    # grid_search answers None when even the top LET holds: no upset
    values = dict(zip(items, found))
    key, least = qcrit.least(values)
    if key is None:
        raise ModelError(f"no track through a drain of {KIT} upsets it up to {LET_TOP:g} MeV cm2/mg")
    return least * LET_STEP, key[0], latch.state(key[1]), values


def dice_drains(gds):
    """{node: {"nmos": rectangles, "pmos": rectangles}} of ep_dice_lat_1's storage nodes and inverted
    clocks, and its group file."""
    cell = ROOT / "cells" / CELL
    groups = cell / f"{CELL}.groups.toml"
    latch = LATCHES[CELL]
    found = study.drains_of(str(gds), CELL, str(cell / f"{CELL}.spice"), str(groups),
                            [node.upper() for node in latch.nodes + latch.paired])
    return {node.lower(): drains for node, drains in found.items()}, groups


def pairs_of(groups_path):
    """[(first, second, st)] of every pair in every stored state in which it upsets."""
    groups = group_file.load(groups_path)
    latch = LATCHES[CELL]
    found = []
    for pair in groups.pairs:
        nodes = tuple(node.lower() for node in pair.nodes)
        for st in (0, 1):
            if latch.state(st) in pair.states:
                found.append((nodes, st))
    if not found:
        raise ModelError(f"{groups_path} has no pair that upsets in a state")
    return found


def write_rules(path, pair_min, design, kit, details, run):
    lines = ["# Spacing minima of the hardening decks, written by `python -m seu.minimum` (make spacing);",
             "# rerun it rather than editing this file. doc/seu_study.rst gives the study.",
             f"# run: {run}" if run else "# run: not named",
             f"# design LET: ten times {kit[0]:.3f} MeV cm2/mg, the least at which a track through a drain of",
             f"# {KIT} upsets it at ss, in seu/collection.py's model, on a {LET_STEP:g} grid:"]
    lines += [f"#   kit {node} {state}: " + ("no upset" if k is None else f"{k * LET_STEP:.3f} MeV cm2/mg")
              for (node, state), k in kit[3]]
    lines += [f"# pair minimum: the largest over the pairs of {CELL} in every state in which each upsets, at",
              f"# {'tt and ss' if len({d[0] for d in details}) > 1 else 'one corner'}, on a {RESOLUTION_UM:g} um grid:"]
    lines += [f"#   {name} {pair} in {state}: {k * RESOLUTION_UM:.3f} um" for name, pair, state, k in details]
    lines += ["", "[spacing]", f"pair_min_um = {pair_min:.3f}", f"pair_min_dbu = {round(pair_min * 1000)}", "",
              "[study]", f"design_let_mev_cm2_mg = {design:.2f}", f"kit_let_mev_cm2_mg = {kit[0]:.3f}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


DETAIL = re.compile(r"^#\s+(tt|ss) (\S+) in ([01]+): ([\d.]+) um$", re.M)
KIT_DETAIL = re.compile(r"^#\s+kit (\S+) ([01]+): ([\d.]+) MeV cm2/mg$", re.M)


def brackets_from(path):
    """The grid brackets (k - 1, k) of an earlier rules file's findings: {(corner, pair, state): ...}
    and {(node, state): ...} for the kit latch. A search from them finds the same grid point."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    if not text:
        raise ModelError(f"rules file {path} to take brackets from does not exist")
    pairs = {(corner, pair, state): (round(float(value) / RESOLUTION_UM) - 1, round(float(value) / RESOLUTION_UM))
             for corner, pair, state, value in DETAIL.findall(text)}
    kit = {(node, state): (round(float(value) / LET_STEP) - 1, round(float(value) / LET_STEP))
           for node, state, value in KIT_DETAIL.findall(text)}
    if not pairs or not kit:
        raise ModelError(f"rules file {path} holds no findings to take brackets from")
    return pairs, kit


def let_table(lets, out, netlists, gds, work):
    """The pair minimum at each LET of `lets`, at ss: build/seu/spacing_let.csv and its plot.
    A pair that still upsets as far as the sweep reaches counts as beyond it."""
    model = Model()
    latch = LATCHES[CELL]
    drains, groups = dice_drains(gds)
    sweep = Sweep(model, netlists, work)
    jobs = pairs_of(groups)
    reach = (model.range - REACH_UM)
    rows = []
    for let in lets:
        def one(item):
            index, (pair, st) = item
            try:
                return pair_minimum(sweep, qcrit.CORNERS["ss"], pair, st, drains, let, Path(work) / f"let{let:g}" / f"pair{index}")[0]
            except ModelError:
                return None
        with concurrent.futures.ThreadPoolExecutor(max_workers=sweep.workers) as pool:
            found = list(pool.map(one, enumerate(jobs)))
        worst = qcrit.greatest({job: (None if k is None else k * RESOLUTION_UM) for job, k in zip(jobs, found)})
        (pair, st), value = worst
        rows.append((let, value, "+".join(n.upper() for n in pair), latch.state(st)))
        print(f"{let:g} MeV cm2/mg: " + (f"{value:.3f} um" if value is not None else f"beyond {reach:g} um")
              + f" ({rows[-1][2]} in {rows[-1][3]})")
    Path(out).mkdir(parents=True, exist_ok=True)
    lines = [f"# pair minimum of {CELL} at ss against the LET, written by `python -m seu.minimum --table`",
             "let_mev_cm2_mg,pair_min_um,pair,state"]
    lines += [f"{let:g},{'beyond' if value is None else f'{value:.3f}'},{pair},{state}" for let, value, pair, state in rows]
    (Path(out) / "spacing_let.csv").write_text("\n".join(lines) + "\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    known = [(let, value) for let, value, _, _ in rows if value is not None]
    axes.plot([let for let, _ in known], [value for _, value in known], "o-")
    axes.set_xlabel("LET (MeV cm²/mg)")
    axes.set_ylabel("pair minimum at ss (um)")
    axes.set_title(f"{CELL}: least spacing at which no track position upsets a pair")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "spacing_let.png", dpi=100, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seu.minimum", description="the pair spacing minimum")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--out", required=True, help="the rules file to write")
    parser.add_argument("--work", default="build/seu/spacing")
    parser.add_argument("--brackets", help="an earlier rules file whose findings the searches start from; "
                                           "the grid makes the answer the same")
    parser.add_argument("--let", type=float, help="a LET to sweep at in place of the design LET; writes no rules file")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--run", default="", help="a line naming the run, for the file's header")
    parser.add_argument("--table", nargs="+", type=float, metavar="LET",
                        help="in place of the rules file, the pair minimum at ss at each of these LETs into --out as a folder")
    parser.add_argument("--keep-run", action="store_true",
                        help="with --brackets, keep that file's run line: the regeneration checks its figures")
    args = parser.parse_args(argv)
    if args.table:
        try:
            let_table(args.table, args.out, args.netlists, args.gds, args.work)
        except (ModelError, BenchError, qcrit.RunLimit) as error:
            print(f"seu.minimum: {error}", file=sys.stderr)
            return 2
        return 0
    try:
        model = Model()
        latch, kit_latch = LATCHES[CELL], LATCHES[KIT]
        pair_brackets, kit_brackets = brackets_from(args.brackets) if args.brackets else ({}, {})
        if args.keep_run:
            if not args.brackets:
                raise ModelError("--keep-run needs --brackets")
            found = re.search(r"^# run: (.*)$", Path(args.brackets).read_text(), re.M)
            args.run = found.group(1) if found else ""
        kit_in = {(node, st): kit_brackets.get((node, kit_latch.state(st)))
                  for node in kit_latch.nodes for st in (0, 1)}
        least, node, state, values = kit_let(model, args.netlists, Path(args.work) / "kit", qcrit.CORNERS["ss"],
                                             brackets_in=kit_in)
        kit = (least, node, state, [((n, kit_latch.state(st)), k) for (n, st), k in values.items()])
        design = round(10 * least, 2)
        let = args.let if args.let is not None else design
        print(f"spacing: {KIT} upsets from {least:.3f} MeV cm2/mg at ss ({node} holding {state}); "
              f"design LET {design:.2f}; sweeping at {let:.2f}")
        drains, groups = dice_drains(args.gds)
        sweep = Sweep(model, args.netlists, args.work)
        jobs = pairs_of(groups)
        details, minima, before = [], {}, {}
        for name in args.corners:
            corner = qcrit.CORNERS[name]

            def one(item):
                index, (pair, st) = item
                label = "+".join(n.upper() for n in pair)
                bracket = pair_brackets.get((name, label, latch.state(st)))
                if bracket is None and (pair, st) in before and before[(pair, st)] > 0:
                    bracket = (before[(pair, st)] - 1, before[(pair, st)])
                return pair_minimum(sweep, corner, pair, st, drains, let, Path(args.work) / name / f"pair{index}", bracket)

            with concurrent.futures.ThreadPoolExecutor(max_workers=sweep.workers) as pool:
                found = list(pool.map(one, enumerate(jobs)))
            for (pair, st), (k, runs, last) in zip(jobs, found):
                before[(pair, st)] = k
                minima[(name, pair, st)] = k * RESOLUTION_UM
                label = "+".join(n.upper() for n in pair)
                details.append((name, label, latch.state(st), k))
                print(f"{name} {label} in {latch.state(st)}: {k * RESOLUTION_UM:.3f} um "
                      f"({runs} spacings tried; last upset {last or 'none'})")
        key, pair_min = qcrit.greatest(minima)
        if args.let is None:
            write_rules(args.out, pair_min, design, kit, details, args.run)
        print(f"spacing: pair minimum {pair_min:.3f} um ({key[0]}, {'+'.join(n.upper() for n in key[1])} in "
              f"{latch.state(key[2])}) at {let:.2f} MeV cm2/mg")
    except (ModelError, BenchError, qcrit.RunLimit) as error:
        print(f"seu.minimum: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    from seu.minimum import main as imported_main
    sys.exit(imported_main())
