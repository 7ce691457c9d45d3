# Latch-up and wide-metal spacing margins

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from athlix import MeasureError
from athlix.cli import figure, note, run

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_LIMIT = 20.0
TOLERANCE = 0.002
MAX_LEVELS = 40
MAX_CELLS = 2_000_000

# Neighbours are searched for out to this multiple of the limit
REACH = 5.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer_name: str
    layer: tuple
    width: float
    run: float
    limit: float
    exclude: tuple = None


def _spacing_rules():
    rules = [SpacingRule("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22)]
    metals = [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]
    for number, (layer_name, layer) in enumerate(metals, start=2):
        rules.append(SpacingRule(f"M{number}.e", layer_name, layer, 0.39, 1.0, 0.24))
    rules.append(SpacingRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6))
    for number, (layer_name, layer) in enumerate(metals, start=2):
        rules.append(SpacingRule(f"M{number}.f", layer_name, layer, 10.0, 10.0, 0.6))

    # The kit leaves inductor areas out of TM2.bR
    rules.append(SpacingRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, exclude=IND))
    return rules


SPACING_RULES = _spacing_rules()


@dataclass
class Finding:
    rule: str
    layer: str
    case: str
    count: int
    limit: float
    value: float = None
    margin: float = None
    x: float = None
    y: float = None
    note: str = ""


COLUMNS = ["rule", "layer", "case", "count", "value_um", "limit_um", "margin_um", "x_um", "y_um",
           "note"]


def load(path, cell_name=None):
    """Read a GDS and return its layout and the top cell to measure."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable layout ({error})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise MeasureError(f"{path}: top cells are {names}; name one with --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{path}: no cell {cell_name}")
    return layout, cell


def shapes(layout, cell, layer):
    """Return the merged shapes of one layer under a cell, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def worst(findings, largest):
    """Return the finding with the largest (or smallest) value, the first on a tie."""
    measured = [finding for finding in findings if finding.value is not None]
    if not measured:
        return None
    pick = max if largest else min
    return pick(measured, key=lambda finding: finding.value)


# Latch-up distance

def segments(edges, dbu):
    """Return klayout edges as an array of x1, y1, x2, y2 rows in um."""
    rows = [(edge.x1, edge.y1, edge.x2, edge.y2) for edge in edges]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def nearest(points, lines):
    """Return each point's distance to the nearest segment and that nearest point."""
    distance = np.empty(len(points))
    closest = np.empty((len(points), 2))
    start, direction = lines[:, :2], lines[:, 2:] - lines[:, :2]
    length_squared = np.maximum(np.sum(direction**2, axis=1), 1e-30)
    chunk = max(1, 1_000_000 // len(lines))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        along = np.clip(np.sum((block - start) * direction, axis=2) / length_squared, 0.0, 1.0)
        foot = start + along[..., None] * direction
        squared = np.sum((block - foot)**2, axis=2)
        index = np.argmin(squared, axis=1)
        rows = np.arange(len(index))
        distance[first:first + chunk] = np.sqrt(squared[rows, index])
        closest[first:first + chunk] = foot[rows, index]
    return distance, closest


def inside(points, lines):
    """Return which points lie inside the polygon bounded by the segments (even-odd)."""
    result = np.zeros(len(points), dtype=bool)
    x1, y1, x2, y2 = lines.T
    chunk = max(1, 1_000_000 // len(lines))
    for first in range(0, len(points), chunk):
        px = points[first:first + chunk, 0:1]
        py = points[first:first + chunk, 1:2]
        straddles = (y1 > py) != (y2 > py)
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = x1 + (py - y1) * (x2 - x1) / (y2 - y1)
        crossings = np.sum(straddles & (px < cross), axis=1)
        result[first:first + chunk] = crossings % 2 == 1
    return result


def farthest_point(area, ties, tolerance=TOLERANCE):
    """Return the distance and place of the point of an area farthest from the ties.

    Both are segment arrays in um. The search refines a grid by quarters and drops every
    cell whose centre distance plus its half diagonal cannot beat the best point found
    inside the area, so the result is within tolerance below the true maximum.
    """
    if len(area) == 0 or len(ties) == 0:
        raise MeasureError("an area and at least one tie are needed")
    low = area[:, :2].min(axis=0)
    high = area[:, :2].max(axis=0)

    # Keep only the ties that can be nearest to some point of the area
    centre = (low + high) / 2
    radius = float(np.hypot(*(high - low))) / 2
    reach = nearest(centre[None, :], ties)[0][0] + 2 * radius
    starts, ends = ties[:, :2], ties[:, 2:]
    direction = ends - starts
    along = np.clip(np.sum((centre - starts) * direction, axis=1)
                    / np.maximum(np.sum(direction**2, axis=1), 1e-30), 0.0, 1.0)
    near = np.hypot(*(centre - starts - along[:, None] * direction).T) <= reach + 1e-9
    ties = ties[near]

    # Start from the area's corners
    corners = area[:, :2]
    distance = nearest(corners, ties)[0]
    best = int(np.argmax(distance))
    best_distance, best_point = float(distance[best]), corners[best].copy()

    # Refine the cells that may still hold a farther point
    size = max(float(np.max(high - low)) / 8, tolerance)
    counts = np.maximum(np.ceil((high - low) / size).astype(int), 1)
    grid_x = low[0] + (np.arange(counts[0]) + 0.5) * size
    grid_y = low[1] + (np.arange(counts[1]) + 0.5) * size
    cells = np.stack(np.meshgrid(grid_x, grid_y), axis=-1).reshape(-1, 2)
    for _level in range(MAX_LEVELS):
        half_diagonal = size / math.sqrt(2)
        to_tie = nearest(cells, ties)[0]
        to_edge, foot = nearest(cells, area)
        within = inside(cells, area)
        touching = within | (to_edge <= half_diagonal)

        # Score the centres inside and the edge points nearest the centres outside
        candidates = np.concatenate([cells[within], foot[touching & ~within]])
        if len(candidates):
            values = np.concatenate([to_tie[within],
                                     nearest(foot[touching & ~within], ties)[0]])
            index = int(np.argmax(values))
            if values[index] > best_distance:
                best_distance, best_point = float(values[index]), candidates[index].copy()

        open_cells = touching & (to_tie + half_diagonal >= best_distance + tolerance)
        if not np.any(open_cells):
            return best_distance, (float(best_point[0]), float(best_point[1]))
        if 4 * np.count_nonzero(open_cells) > MAX_CELLS:
            break
        quarter = size / 4
        offsets = np.array([[-quarter, -quarter], [quarter, -quarter],
                            [-quarter, quarter], [quarter, quarter]])
        cells = (cells[open_cells][:, None, :] + offsets).reshape(-1, 2)
        size /= 2
    raise MeasureError(f"farthest point search near ({best_point[0]:.3f}, {best_point[1]:.3f}) um"
                       " did not converge")


def latchup(layout, cell):
    """Measure LU.b: the farthest point of each N+ area outside NWell from a substrate tie."""
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    nwell = shapes(layout, cell, NWELL)
    substrate = activ - nwell - shapes(layout, cell, PWELL_BLOCK)

    # Split the active area by implant and keep contacted P+ as ties
    pplus = shapes(layout, cell, PSD)
    nplus = (substrate - pplus - shapes(layout, cell, NSD_BLOCK)).merged()
    ties = (substrate & pplus).merged().interacting(shapes(layout, cell, CONT))
    areas = list(nplus.each())
    note(f"{cell.name}: {len(areas)} N+ areas outside NWell,"
         f" {ties.count()} contacted substrate ties")
    case = "N+ outside NWell, farthest point to a contacted substrate tie"
    finding = Finding("LU.b", "Activ", case, len(areas), LATCHUP_LIMIT)
    if not areas:
        finding.note = "no N+ active outside NWell"
        return finding
    if ties.is_empty():
        uncontacted = (substrate & pplus).count()
        raise MeasureError(f"{cell.name}: {len(areas)} N+ areas outside NWell and no contacted"
                           f" substrate tie ({uncontacted} P+ areas outside NWell without Cont)")

    # Measure every area and keep the farthest
    tie_lines = segments(ties.edges().each(), dbu)
    results = []
    for number, area in enumerate(areas, start=1):
        box = area.bbox()
        distance, (x, y) = farthest_point(segments(area.each_edge(), dbu), tie_lines)
        place = (f"N+ area ({box.left * dbu:.3f}, {box.bottom * dbu:.3f};"
                 f" {box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
        note(f"  {place}: {distance:.3f} um from ({x:.3f}, {y:.3f}) to the nearest tie")
        results.append(Finding(finding.rule, finding.layer, finding.case, len(areas),
                               LATCHUP_LIMIT, distance, LATCHUP_LIMIT - distance, x, y, place))
    return worst(results, largest=True)


# Space beside wide lines

def spacing(layout, cell, rule, reach=REACH):
    """Measure the smallest space between a wide line of the rule and its neighbours."""
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)
    source = metal - shapes(layout, cell, rule.exclude) if rule.exclude else metal

    # Open by half the width, which keeps only the parts wider than it
    half = round(rule.width / 2 / dbu)
    wide = source.sized(-half).sized(half).merged()
    case = f"space beside width > {rule.width:g} um over a run > {rule.run:g} um"
    finding = Finding(rule.name, rule.layer_name, case, wide.count(), rule.limit)
    if wide.is_empty():
        finding.note = f"no {rule.layer_name} line wider than {rule.width:g} um"
        return finding

    # Take the nearest facing edge with enough parallel run. Shielding stays off because
    # the wide parts' edges lie on the metal's own and would shield a neighbour that is wide too.
    search = round(reach * rule.limit / dbu)
    run_length = round(rule.run / dbu) + 1
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None, run_length,
                                   None, False)
    results = []
    for pair in pairs.each():
        centre = pair.bbox().center()
        space = pair.distance() * dbu
        results.append(Finding(rule.name, rule.layer_name, case, wide.count(), rule.limit, space,
                               space - rule.limit, centre.x * dbu, centre.y * dbu))
    closest = worst(results, largest=False)
    if closest is None:
        finding.note = f"no neighbour within {reach * rule.limit:g} um over the run"
        return finding
    return closest


def measure(layout, cell):
    """Return the LU.b finding and one finding for each spacing rule."""
    needed = [ACTIV] + sorted({rule.layer for rule in SPACING_RULES})
    if all(shapes(layout, cell, layer).is_empty() for layer in needed):
        raise MeasureError(f"{cell.name}: no Activ, Metal1 to Metal5 or TopMetal2 shapes")
    findings = [latchup(layout, cell)]
    for rule in SPACING_RULES:
        finding = spacing(layout, cell, rule)
        if finding.value is None:
            note(f"{rule.name}: {finding.count} wide lines, {finding.note}")
        else:
            note(f"{rule.name}: {finding.count} wide lines, smallest space {finding.value:.3f} um"
                 f" at ({finding.x:.3f}, {finding.y:.3f})")
        findings.append(finding)
    return findings


def _number(value):
    return "" if value is None else f"{value:.3f}"


def write_csv(path, findings, gds, cell_name):
    """Write the findings to a CSV headed by comment lines."""
    header = [
        "Generated by scripts/athlix/layout_rules.py (python3 -m athlix.layout_rules)",
        f"from {gds}, top cell {cell_name}, flattened. Rules and limits of IHP SG13G2 0.3.0.",
        "LU.b is the largest distance from any point of an N+ active area outside NWell to the",
        "nearest contacted P+ active outside NWell. The other rows are the smallest space to any",
        "shape of the same layer facing a line wider than the rule's width over more than its run.",
        "count: N+ areas (LU.b) or wide-line parts (spacing); zero means the case does not occur.",
        "value_um: the worst distance or space; limit_um: the rule's maximum (LU.b) or minimum.",
        "margin_um: limit - value for LU.b, value - limit for spacing; negative fails.",
        "x_um, y_um: the farthest point (LU.b) or the middle of the gap.",
        "note: the worst N+ area, or why a case has no value.",
    ]
    folder = os.path.dirname(os.fspath(path))
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for finding in findings:
            writer.writerow([finding.rule, finding.layer, finding.case, finding.count,
                             _number(finding.value), f"{finding.limit:g}", _number(finding.margin),
                             _number(finding.x), _number(finding.y), finding.note])
    note(f"wrote {path}")


def _measure(argv):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing margins of a GDS.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--out", help="CSV to write")
    arguments = parser.parse_args(argv)
    note(f"reading {arguments.gds}")
    layout, cell = load(arguments.gds, arguments.cell)
    findings = measure(layout, cell)

    # Print the figures
    for finding in findings:
        stem = finding.rule.lower().replace(".", "_")
        if finding.rule == "LU.b":
            figure(f"{stem}_areas", finding.count)
            if finding.value is not None:
                figure(f"{stem}_distance_um", finding.value)
                figure(f"{stem}_margin_um", finding.margin)
            continue
        figure(f"{stem}_wide_lines", finding.count)
        if finding.value is not None:
            figure(f"{stem}_space_um", finding.value)
            figure(f"{stem}_margin_um", finding.margin)
    if arguments.out:
        write_csv(arguments.out, findings, arguments.gds, cell.name)


def main(argv=None):
    return run(_measure, argv)


if __name__ == "__main__":
    sys.exit(main())
