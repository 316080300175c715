"""The specification bench of ep_dice_lat_1 for signoff (a command bench, `signoff help spec`).

signoff runs it once for each corner from the project's root with SIGNOFF_NETLIST (the cell's
extracted netlist), SIGNOFF_HEADER (the corner's models and temperature), SIGNOFF_DIR and
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. It prints the two figures of the locked
limits file's rows dice_lat_single_node and dice_lat_pair:

  single_node_upsets  the upsets over every storage node, both stored states, at 10, 30, 100,
                      300 and 1000 fC, without bisection
  other_node_upsets   the same over every other inner net: the clock, input and stack nodes
  pair_qcrit_fc       the largest, over the interlocked pairs of the group file, of the least
                      equal charge on both nodes that upsets the cell, in the state in which it
                      upsets least; a pair that upsets in neither state up to 1000 fC makes it
                      1000.1, past the row's limit

It exits non-zero when a run fails.
"""

import concurrent.futures
import os
import sys
from pathlib import Path

from seu import bench, qcrit
from seu.bench import LATCHES, BenchError

CELL = "ep_dice_lat_1"
CHARGES_FC = (10.0, 30.0, 100.0, 300.0, 1000.0)
GROUPS = Path("cells") / CELL / f"{CELL}.groups.toml"
# what pair_qcrit_fc reads when an interlocked pair never upsets: past the limit of 1000 fC
NO_UPSET_FC = bench.LARGEST_FC + 0.1


def environment_of(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: signoff runs this bench")
    return value


def main():
    try:
        netlist = Path(environment_of("SIGNOFF_NETLIST"))
        header = Path(environment_of("SIGNOFF_HEADER"))
        work = Path(environment_of("SIGNOFF_DIR"))
        from characterize.corners import Corner
        corner = Corner(environment_of("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_PROCESS", "tt"),
                        float(environment_of("SIGNOFF_VDD")), float(environment_of("SIGNOFF_TEMP")))
        if not header.is_file():
            raise BenchError(f"SIGNOFF_HEADER {header} does not exist")
        latch = LATCHES[CELL]
        spiceinit, environment = bench.ngspice_setup()
        lines = [f'.include "{header.resolve()}"']
        workers = bench.workers()

        def one(index, st, strikes):
            return bench.run(latch, netlist, corner, st, strikes, qcrit.STEP_S, work / f"run{index:03d}",
                             spiceinit, environment, lines).upset

        # every inner net on the ladder: the storage nodes, then the others
        others = bench.other_nets(latch, netlist)
        jobs = [(node, st, charge) for node in latch.nodes + tuple(others) for st in (0, 1) for charge in CHARGES_FC]
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            upsets = list(pool.map(lambda item: one(item[0], item[1][1], {item[1][0]: item[1][2]}),
                                   enumerate(jobs)))
        single = sum(upset for (node, _, _), upset in zip(jobs, upsets) if node in latch.nodes)
        other = sum(upsets) - single
        struck = {}
        for (node, st, charge), upset in zip(jobs, upsets):
            if upset and node not in latch.nodes:
                struck.setdefault(node, []).append(f"{charge:g} fC with D = {st} stored")

        # interlocked pairs, bisected in both states
        _, interlocked = qcrit.group_pairs(GROUPS)
        pairs = sorted(tuple(node.lower() for node in pair) for pair in interlocked)

        def pair_search(index, pair, st):
            def upsets_at(charge):
                return one(len(jobs) + index, st, {node: charge for node in pair})
            return qcrit.search_charge(upsets_at)[0]

        searches = [(pair, st) for pair in pairs for st in (0, 1)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            found = list(pool.map(lambda item: pair_search(item[0], *item[1]), enumerate(searches)))
        least_of_pair = {}
        for (pair, st), charge in zip(searches, found):
            least_of_pair.setdefault(pair, {})[st] = charge
        per_pair = {pair: qcrit.least(states)[1] for pair, states in least_of_pair.items()}
        _, largest = qcrit.greatest(per_pair)
        print(f"single_node_upsets = {single}")
        print(f"other_node_upsets = {other}")
        print(f"pair_qcrit_fc = {NO_UPSET_FC if largest is None else largest:.1f}")
        for pair, charge in sorted(per_pair.items()):
            print(f"* {'+'.join(node.upper() for node in pair)}: least charge that upsets, {charge} fC")
        for node in others:
            print(f"* {node.upper()}: " + ("upsets at " + ", ".join(struck[node]) if node in struck else "holds"))
    except (BenchError, qcrit.RunLimit) as error:
        print(f"seu.spec: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
