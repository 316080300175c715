"""Node-pair spacing: the least distance between the drain diffusions of two storage nodes."""

import math
from itertools import combinations

import klayout.db as db

from epiguard.groups import copy_nodes
from epiguard.netlist import DeckError


class Measure:
    """One measured pair: both nodes, the least distance in dbu, and where it was taken."""

    def __init__(self, kind, first, second, distance, segment, minimum):
        self.kind = kind
        self.nodes = (first, second)
        self.distance = distance
        self.segment = segment
        self.minimum = minimum

    @property
    def verdict(self):
        if self.minimum is None:
            return "report"
        return "fail" if self.distance < self.minimum else "pass"


def _point_segment(point, start, end):
    """(distance, nearest point on the segment) in float dbu."""
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length))
    nearest = (start[0] + t * dx, start[1] + t * dy)
    return math.hypot(point[0] - nearest[0], point[1] - nearest[1]), nearest


def _edges(polygon):
    """Hull and hole edges as point pairs."""
    return [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in polygon.each_edge()]


def least_distance(first, second):
    """(distance, (point on first, point on second)) between two Regions; 0 where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise DeckError("a spacing was asked for a node with no drain diffusion")
    overlap = first & second
    if not overlap.is_empty():
        spot = overlap.bbox().center()
        return 0.0, ((spot.x, spot.y), (spot.x, spot.y))
    best = (math.inf, None)
    outlines_b = [_edges(polygon) for polygon in second.merged().each()]
    for polygon_a in first.merged().each():
        for start_a, end_a in _edges(polygon_a):
            for edges_b in outlines_b:
                for start_b, end_b in edges_b:
                    for point, start, end, flip in ((start_a, start_b, end_b, False), (end_a, start_b, end_b, False),
                                                    (start_b, start_a, end_a, True), (end_b, start_a, end_a, True)):
                        distance, nearest = _point_segment(point, start, end)
                        if distance < best[0]:
                            best = (distance, (nearest, point) if flip else (point, nearest))
    return best


def seeds(region):
    """One point strictly inside each merged piece: the vertex mean of its largest convex part."""
    found = []
    for polygon in region.merged().each():
        parts = db.Region(polygon).decompose_convex_to_region()
        largest = max(parts.each(), key=lambda part: part.area())
        points = [(p.x, p.y) for p in largest.each_point_hull()]
        found.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    return found


def minimum_dbu(rules, key, dbu):
    """A minimum of the rules table in dbu; DeckError when the deck needs it and it is not there."""
    if rules is None:
        raise DeckError(f"the spacing deck needs {key} and no rules file was given")
    value = rules.get("spacing", {}).get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise DeckError(f"rules file {rules.get('_path', '')} has no positive spacing.{key} (um)")
    return round(value / dbu)


def run(extraction, groups, nets, rules, judged=True):
    """Every measured pair of the cell, and the diffusion of each node named; with judged
    false, pairs and copies are measured against no minimum."""
    dbu = extraction.layout.dbu
    diffusion = {}
    for node, net in nets.items():
        region = extraction.diffusion_of(net)
        if region.is_empty():
            raise DeckError(f"node {node} has no drain diffusion: no transistor source or drain is on its net")
        diffusion[node] = region

    measures = []
    if groups.pairs:
        pair_min = minimum_dbu(rules, "pair_min_um", dbu) if judged else None
        for pair in groups.pairs:
            distance, segment = least_distance(diffusion[pair.nodes[0]], diffusion[pair.nodes[1]])
            measures.append(Measure("pair", *pair.nodes, distance, segment, pair_min))
    copies = copy_nodes(groups)
    if copies:
        copy_min = minimum_dbu(rules, "copy_min_um", dbu) if judged else None
        for copy_a, copy_b in combinations(sorted(copies), 2):
            for first in copies[copy_a]:
                for second in copies[copy_b]:
                    distance, segment = least_distance(diffusion[first], diffusion[second])
                    measures.append(Measure("copy", first, second, distance, segment, copy_min))
    storage = [node for nodes in groups.storage.values() for node in nodes]
    for first, second in combinations(storage, 2):
        distance, segment = least_distance(diffusion[first], diffusion[second])
        measures.append(Measure("storage", first, second, distance, segment, None))
    return diffusion, measures
