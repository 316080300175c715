"""python -m seu.qcrit: the critical-charge study of ep_dice_lat_1 and sg13g2_dlhq_1 on their
extracted netlists, at tt and ss, into build/seu/qcrit_CORNER.csv and plots.

A search is one inner net, or one node pair with a charge ratio, in one stored state. It
bisects the strike charge to RESOLUTION_FC, bounded by a count of runs, starting from the
bracket that the same search found at the corner before; up to the study's largest charge,
1000 fC, and a search that finds no upset there (nor at the ladder below it) reports none.
Searches run side by side, one ngspice thread a run and one folder a worker, as many workers
as `nproc`.
"""

import argparse
import concurrent.futures
import csv
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from characterize import corners
from epiguard import groups as group_file
from seu import bench
from seu.bench import LARGEST_FC, LATCHES, BenchError

ROOT = Path(__file__).resolve().parents[1]
RESOLUTION_FC = 0.1
# the most runs one search may take: the ladder, a bracket or the first interval, then halving
RUN_LIMIT = 40
LADDER_FC = (10.0, 30.0, 100.0, 300.0)
# the maximum time step of every run, chosen by convergence of the critical charge (doc/seu_study.rst)
STEP_S = 10e-12
# the corners of the specification (the locked limits file), tt first
LIMITS = ROOT / "signoff" / "epiguard.limits.toml"
CORNERS = {name: corners.read(LIMITS, name) for name in ("tt", "ss")}
RATIOS = ((1.0, 1.0), (1.0, 0.5), (0.5, 1.0))
COLUMNS = ("cell", "corner", "kind", "nodes", "ratio", "state", "d", "qcrit_fc", "runs")


@dataclass(frozen=True)
class Search:
    cell: str
    kind: str        # "node" or "pair"
    nodes: tuple     # lower-case net names
    ratio: tuple     # charge of each node as a share of the searched charge
    st: int          # stored D

    @property
    def key(self):
        return (self.cell, self.kind, self.nodes, self.ratio, self.st)

    def strikes(self, charge):
        return {node: charge * share for node, share in zip(self.nodes, self.ratio)}


def searches(cell):
    """Every search of the study for one cell: each inner net alone, and for a DICE each pair of
    its storage nodes and inverted clocks at 1:1, 1:0.5 and 0.5:1, both stored states."""
    latch = LATCHES[cell]
    found = [Search(cell, "node", (node,), (1.0,), st) for node in latch.struck for st in (0, 1)]
    if len(latch.nodes) == 4:
        for pair in combinations(latch.nodes + latch.paired, 2):
            for ratio in RATIOS:
                for st in (0, 1):
                    found.append(Search(cell, "pair", pair, ratio, st))
    return found


class RunLimit(Exception):
    pass


def search_charge(upsets, bracket=None, resolution=RESOLUTION_FC, limit=RUN_LIMIT, largest=LARGEST_FC):
    """(least charge that upsets, to `resolution`, or None up to `largest`; runs taken).

    `upsets(charge)` runs one bench. With a bracket (low, high) from another search it starts
    there and widens it as needed. A charge past `largest` is never tried, so an upset only
    above it counts as none."""
    runs = 0

    def tried(charge):
        nonlocal runs
        runs += 1
        if runs > limit:
            raise RunLimit(f"the search took more than {limit} runs")
        return upsets(charge)

    low, high = 0.0, None
    if bracket is not None:
        low, high = max(0.0, bracket[0]), min(largest, bracket[1])
        if not tried(high):
            low, high = high, None
        elif low > 0 and tried(low):
            high, low = low, 0.0
    if high is None:
        if low < largest and tried(largest):
            high = largest
        else:
            # the ladder below, for a cell that holds at the largest charge
            for charge in LADDER_FC:
                if low < charge < largest and tried(charge):
                    high = charge
                    break
            if high is None:
                return None, runs
    while high - low > resolution:
        middle = (low + high) / 2
        if tried(middle):
            high = middle
        else:
            low = middle
    return round(high, 3), runs


def bracket_of(found):
    """The interval a search starts from when the same search found `found` elsewhere; None
    after a search that found no upset, which then starts afresh with the largest charge and
    the ladder below it."""
    if found is None:
        return None
    return (found * 0.8, min(LARGEST_FC, found * 1.25))


def weakest(results, cell):
    """The search of `cell` with the least critical charge among `results` {search: (charge, runs)}."""
    charges = {search: charge for search, (charge, _) in results.items() if search.cell == cell}
    key, _ = least({(search.kind, search.nodes, search.ratio, search.st): charge for search, charge in charges.items()})
    if key is None:
        raise BenchError(f"no search of {cell} upsets it up to {LARGEST_FC:g} fC")
    return next(search for search in charges if (search.kind, search.nodes, search.ratio, search.st) == key)


def convergence(runner, corner, results, cells):
    """[(cell, search, charge at the step, charge at half the step)] on each cell's weakest search."""
    half = Runner(runner.netlists, runner.work / "half", runner.step / 2, runner.header, runner.workers)
    jobs = [weakest(results, cell) for cell in cells]
    again = half.all(corner, jobs, {search.key: bracket_of(results[search][0]) for search in jobs})
    return [(search.cell, search, results[search][0], again[search][0]) for search in jobs]


def least(values):
    """The least of {key: charge or None} and its key; None counts as no upset (above every charge)."""
    upsetting = {key: value for key, value in values.items() if value is not None}
    if not upsetting:
        return None, None
    key = min(sorted(upsetting), key=lambda key: upsetting[key])
    return key, upsetting[key]


def greatest(values):
    """The greatest of {key: charge or None}, None (no upset) above every charge; its key."""
    if any(value is None for value in values.values()):
        key = sorted(key for key, value in values.items() if value is None)[0]
        return key, None
    key = max(sorted(values), key=lambda key: values[key])
    return key, values[key]


class Runner:
    """Runs searches in worker folders under `work`, on the netlists of `netlists`."""

    def __init__(self, netlists, work, step=STEP_S, header=None, workers=None):
        self.netlists = Path(netlists)
        self.work = Path(work)
        self.step = step
        self.header = header
        self.workers = workers or bench.workers()
        self.spiceinit, self.environment = bench.ngspice_setup()

    def netlist(self, cell):
        path = self.netlists / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"netlist {path} does not exist: run `signoff extract` for {cell}")
        return path

    def one(self, corner, search, bracket, folder):
        latch = LATCHES[search.cell]
        netlist = self.netlist(search.cell)

        def upsets(charge):
            return bench.run(latch, netlist, corner, search.st, search.strikes(charge), self.step, folder,
                             self.spiceinit, self.environment, self.header).upset

        return search_charge(upsets, bracket)

    def all(self, corner, jobs, brackets=None):
        """{search: (charge or None, runs)} for every search of `jobs` at `corner`, side by side."""
        brackets = brackets or {}
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {}
            for index, search in enumerate(jobs):
                folder = self.work / corner.name / f"run{index:03d}"
                futures[pool.submit(self.one, corner, search, brackets.get(search.key), folder)] = search
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        return results


def state_text(search):
    return LATCHES[search.cell].state(search.st)


def ratio_text(ratio):
    return ":".join(f"{share:g}" for share in ratio)


def rows(corner, results):
    found = []
    for search in sorted(results, key=lambda search: (search.cell, search.kind, search.nodes, search.ratio, search.st)):
        charge, runs = results[search]
        found.append({"cell": search.cell, "corner": corner, "kind": search.kind,
                      "nodes": "+".join(node.upper() for node in search.nodes), "ratio": ratio_text(search.ratio),
                      "state": state_text(search), "d": search.st,
                      "qcrit_fc": "none" if charge is None else f"{charge:.1f}", "runs": runs})
    return found


def write_csv(path, corner, found, command, step, run=""):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# critical charge at {corner}, written by `{command}` (seu/qcrit.py); strike of the "
                     f"hardened-latch paper, Section 3; maximum step {step * 1e12:g} ps; 'none' is no upset up to "
                     f"{LARGEST_FC:g} fC; state is the storage nodes' values in the cell's order\n")
        if run:
            handle.write(f"# run: {run}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(found)


def read_csv(path):
    """The rows of a committed or written csv: {(cell, kind, nodes, ratio, state): charge or None}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        try:
            value = None if row["qcrit_fc"] == "none" else float(row["qcrit_fc"])
            found[(row["cell"], row["kind"], row["nodes"], row["ratio"], row["state"])] = value
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: a row that cannot be read: {row} ({error})") from None
    if not found:
        raise BenchError(f"{path} holds no row")
    return found


def plots(out, tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for cell in sorted({key[0] for table in tables.values() for key in table}):
        figure, axes = plt.subplots(figsize=(8, 4))
        labels, offset = [], 0
        for corner, table in tables.items():
            keys = sorted(key for key in table if key[0] == cell and key[3] in ("1", "1:1"))
            labels = [f"{key[2]} {key[4]}" for key in keys]
            values = [LARGEST_FC * 1.1 if table[key] is None else table[key] for key in keys]
            positions = [index + offset for index in range(len(keys))]
            axes.bar(positions, values, width=0.4, label=f"{corner} (none shown above {LARGEST_FC:g} fC)")
            offset += 0.4
        axes.set_xticks([index + 0.2 for index in range(len(labels))])
        axes.set_xticklabels(labels, rotation=60, ha="right", fontsize=7)
        axes.set_yscale("log")
        axes.set_ylabel("critical charge (fC)")
        axes.set_title(f"{cell}: least charge that upsets it, per node and per pair at 1:1, by stored state")
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(Path(out) / f"qcrit_{cell}.png", dpi=100, metadata={"Software": None})
        plt.close(figure)


def group_pairs(groups_path):
    """{(node, node): set of states} of a group file's [[pair]] entries, and the interlocked pairs."""
    groups = group_file.load(groups_path)
    pairs = {tuple(sorted(pair.nodes)): set(pair.states) for pair in groups.pairs}
    interlocked = {tuple(sorted(pair.nodes)) for pair in groups.pairs if pair.interlocked}
    return pairs, interlocked


def study_pairs(table, cell):
    """{(node, node): set of states in which the pair at 1:1 upsets the cell} from a csv table."""
    found = {}
    for (name, kind, nodes, ratio, state), charge in table.items():
        if name == cell and kind == "pair" and ratio == "1:1" and charge is not None:
            found.setdefault(tuple(sorted(nodes.split("+"))), set()).add(state)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m seu.qcrit", description="the critical-charge study")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--out", default="build/seu", help="folder for qcrit_CORNER.csv and the plots")
    parser.add_argument("--work", default="build/seu/runs", help="folder of the worker folders")
    parser.add_argument("--cells", nargs="+", default=["ep_dice_lat_1", "sg13g2_dlhq_1"])
    parser.add_argument("--step-ps", type=float, default=STEP_S * 1e12, help="maximum time step, ps")
    parser.add_argument("--run", default="", help="a line naming the run, written into each csv's header")
    args = parser.parse_args(argv)
    command = "python -m seu.qcrit" + (f" --step-ps {args.step_ps:g}" if args.step_ps != STEP_S * 1e12 else "")
    status = 0
    try:
        runner = Runner(args.netlists, args.work, args.step_ps * 1e-12)
        jobs = [search for cell in args.cells for search in searches(cell)]
        tables, before, steps = {}, {}, []
        for name, corner in CORNERS.items():
            results = runner.all(corner, jobs, {search.key: bracket_of(before[search][0]) for search in before})
            before = results
            found = rows(name, results)
            write_csv(Path(args.out) / f"qcrit_{name}.csv", name, found, command, runner.step, args.run)
            tables[name] = read_csv(Path(args.out) / f"qcrit_{name}.csv")
            print(f"qcrit: {name}: {len(found)} searches, {sum(row['runs'] for row in found)} runs")
            # the step, by convergence of the critical charge itself on each cell's weakest search
            for cell, search, charge, halved in convergence(runner, corner, results, args.cells):
                agrees = abs(charge - halved) <= RESOLUTION_FC + 1e-9
                steps.append(f"{name} {cell} {'+'.join(node.upper() for node in search.nodes)} "
                             f"{ratio_text(search.ratio)} {state_text(search)}: {charge:.1f} fC at "
                             f"{runner.step * 1e12:g} ps, {halved:.1f} fC at {runner.step * 0.5e12:g} ps, "
                             f"{'within' if agrees else 'outside'} {RESOLUTION_FC:g} fC")
                if not agrees:
                    status = 1
        (Path(args.out) / "qcrit_step.txt").write_text(
            f"# the step check of `{command}`: each cell's weakest search at the step and at half of it\n"
            + (f"# run: {args.run}\n" if args.run else "")
            + "\n".join(steps) + "\n")
        print("\n".join(steps))
        plots(args.out, tables)
    except (BenchError, RunLimit) as error:
        print(f"seu.qcrit: {error}", file=sys.stderr)
        return 2
    if status:
        print("seu.qcrit: the critical charge moves by more than the resolution at half the step; "
              "halve the step (--step-ps) and run again", file=sys.stderr)
    return status


if __name__ == "__main__":
    from seu.qcrit import main as imported_main
    sys.exit(imported_main())
