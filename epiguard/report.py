"""What a deck run leaves in its run folder: CELL.lyrdb, CELL.json and a short text table."""

import json
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from epiguard.spacing import seeds


def _um(value, dbu):
    return round(value * dbu, 4)


def notes_of(unjudged):
    return [f"{entry['count']} {entry['kind']} spacing{'s' if entry['count'] != 1 else ''} unjudged: {entry['reason']}"
            for entry in unjudged]


def write(run_dir, gds, extraction, groups, diffusion, measures, unjudged, status):
    """Write the three files; returns the text table."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = extraction.cell.name
    dbu = extraction.layout.dbu
    findings = sum(measure.verdict == "fail" for measure in measures)
    notes = notes_of(unjudged)

    # marker database
    database = rdb.ReportDatabase(f"epiguard decks on {cell}")
    database.top_cell_name = cell
    database.original_file = str(gds)
    database.generator = "python -m epiguard"
    database.description = "; ".join([f"status {status}"] + notes)
    marker_cell = database.create_cell(cell)
    category = database.create_category("spacing")
    category.description = "least distance between the drain diffusions of two storage nodes"
    for measure in measures:
        sub = database.create_category(category, f"{measure.kind}: {measure.nodes[0]} / {measure.nodes[1]}")
        sub.description = _line(measure, dbu)
        item = database.create_item(marker_cell.rdb_id(), sub.rdb_id())
        start, end = measure.segment
        item.add_value(db.DEdge(start[0] * dbu, start[1] * dbu, end[0] * dbu, end[1] * dbu))
        for node in measure.nodes:
            for polygon in diffusion[node].merged().each():
                item.add_value(polygon.to_dtype(dbu))
        item.add_value(_line(measure, dbu))
    database.save(str(run_dir / f"{cell}.lyrdb"))

    # JSON report
    report = {
        "cell": cell,
        "gds": str(gds),
        "groups": str(groups.path),
        "kind": groups.kind,
        "dbu_um": dbu,
        "status": status,
        "findings": findings,
        "unjudged": unjudged,
        "notes": notes,
        "storage": groups.storage,
        "spacing": {
            "nodes": {node: {"seeds": [list(point) for point in seeds(region)]} for node, region in diffusion.items()},
            "pairs": [{"kind": measure.kind, "nodes": list(measure.nodes), "distance_dbu": round(measure.distance, 3),
                       "segment": [list(measure.segment[0]), list(measure.segment[1])],
                       "minimum_dbu": measure.minimum, "verdict": measure.verdict} for measure in measures],
        },
    }
    (run_dir / f"{cell}.json").write_text(json.dumps(report, indent=1) + "\n")

    # text table
    text = table(cell, groups.kind, measures, dbu, notes, status)
    (run_dir / f"{cell}.txt").write_text(text)
    return text


def _line(measure, dbu):
    if measure.minimum is None:
        judged = f"unjudged, {measure.reason}"
    else:
        judged = f"minimum {_um(measure.minimum, dbu)} um, {measure.verdict}"
    return f"{measure.nodes[0]} to {measure.nodes[1]}: {_um(measure.distance, dbu)} um, {judged}"


def table(cell, kind, measures, dbu, notes, status):
    lines = [f"spacing deck on {cell} ({kind})"]
    if not measures:
        lines.append("  no storage nodes: nothing to measure")
    else:
        lines.append(f"  {'kind':8} {'node':16} {'node':16} {'um':>8} {'min um':>8}  verdict")
        for measure in measures:
            minimum = "-" if measure.minimum is None else f"{_um(measure.minimum, dbu):.3f}"
            lines.append(f"  {measure.kind:8} {measure.nodes[0]:16} {measure.nodes[1]:16} "
                         f"{_um(measure.distance, dbu):8.3f} {minimum:>8}  {measure.verdict}")
    for note in notes:
        lines.append(f"  note: {note}")
    failed = sum(measure.verdict == "fail" for measure in measures)
    left = sum(measure.minimum is None for measure in measures)
    lines.append(f"  {failed} finding{'s' if failed != 1 else ''}, {left} unjudged, status {status}")
    return "\n".join(lines) + "\n"
