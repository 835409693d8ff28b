"""Worst distances on a drawn layout for LU.b and the wide-line spacing rules.

This is a measurement beside the kit's DRC, which stays the judge: it prints
how close a layout comes to each rule and does not pass or fail it.
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

DRC_DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
CIRCLE_POINTS = 256

# rule name, layer name of the kit's deck, rule key (the key's _w and _cr give width and run)
SPACING_RULES = [
    ("M1.e", "metal1_drw", "M1_e"),
    ("M1.f", "metal1_drw", "M1_f"),
    *[(f"M{n}.{kind}", f"metal{n}_drw", f"Mn_{kind}") for n in range(2, 6) for kind in ("e", "f")],
    ("TM2.bR", "topmetal2_drw", "TM2_bR"),
]
LATCHUP_LAYERS = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw"]


class RuleError(Exception):
    pass


def deck_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root) / DRC_DECK
    if not folder.is_dir():
        raise RuleError(f"{folder}: no such folder")
    return folder


def rule_values(path):
    try:
        rules = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"{path}: no rule table ({error})") from None
    keys = ["LU_b"] + [key + suffix for _, _, key in SPACING_RULES for suffix in ("", "_w", "_cr")]
    missing = [key for key in keys if key not in rules]
    if missing:
        raise RuleError(f"{path}: rules missing: {', '.join(missing)}")
    return {key: float(rules[key]) for key in keys}


def layer_numbers(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: {error}") from None
    found = {
        match.group(1): (int(match.group(2)), int(match.group(3)))
        for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text)
    }
    needed = LATCHUP_LAYERS + sorted({layer for _, layer, _ in SPACING_RULES})
    missing = [name for name in needed if name not in found]
    if missing:
        raise RuleError(f"{path}: layers missing: {', '.join(missing)}")
    return found


def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# WIDE-LINE SPACING

def worst_wide_space(shapes, width, run, search, dbu):
    """Smallest space between a line wider than width and any shape beside it over a run above run.

    None when no line is that wide, math.inf when nothing lies within search of one. Shapes of one
    net that touch or overlap are one line, so zero distances are not spaces.
    """
    half = round(width / 2 / dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # Unshielded, because the wide lines are also in shapes and would otherwise shield
    # every space between two wide lines.
    pairs = shapes.separation_check(
        wide, round(search / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False
    )
    distances = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
    return min(distances) if distances else math.inf


# LATCH-UP

def worst_tie_distance(nplus, ties, dbu, resolution=0.01):
    """Largest distance from any part of nplus to the nearest substrate tie, in um.

    The ties are grown by a many-sided circle until they cover every N+ area, by bisection.
    """
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > resolution:
        radius = (low + high) / 2
        points = [
            db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                     round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
            for k in range(CIRCLE_POINTS)
        ]
        reach = ties.minkowski_sum(db.Polygon(points))
        if (nplus - reach).is_empty():
            high = radius
        else:
            low = radius
    return high


def latchup_regions(layout, cell, layers):
    shape = {name: region(layout, cell, layers[name]) for name in LATCHUP_LAYERS}
    chip = db.Region(cell.bbox())
    digisub_gap = shape["digisub_drw"] - shape["digisub_drw"].sized(-1)
    pwell = chip - shape["pwell_block"] - shape["nwell_drw"] - digisub_gap
    nplus = (shape["activ_drw"] - (shape["psd_drw"] + shape["nsd_block"])) & pwell
    ties = (shape["activ_drw"] & shape["psd_drw"]) & pwell
    return nplus, ties


# REPORT

def measure(gds, cell_name, folder=None):
    """Lines of the report: each rule with its value and the worst distance drawn."""
    folder = Path(folder) if folder else deck_folder()
    rules = rule_values(folder / "sg13g2_tech_default.json")
    layers = layer_numbers(folder / "layers_def.drc")
    layout, cell = read_layout(gds, cell_name)
    dbu = layout.dbu

    nplus, ties = latchup_regions(layout, cell, layers)
    areas = nplus.merged().count()
    worst = worst_tie_distance(nplus.merged(), ties.merged(), dbu)
    lines = [f"LU.b  at most {rules['LU_b']:g} um from a substrate tie  "
             f"{areas} N+ areas outside a well  worst {format_distance(worst, 'no N+ area')}"]

    for name, layer, key in SPACING_RULES:
        value, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]
        shapes = region(layout, cell, layers[layer]).merged()
        search = 4 * value
        worst = worst_wide_space(shapes, width, run, search, dbu)
        nothing = f"no line wider than {width:g} um"
        if worst == math.inf:
            shown = f"none within {search:g} um"
        else:
            shown = format_distance(worst, nothing)
        lines.append(f"{name}  at least {value:g} um beside lines wider than {width:g} um over {run:g} um  "
                     f"worst {shown}")
    return lines


def format_distance(distance, nothing):
    if distance is None:
        return f"none ({nothing})"
    if distance == math.inf:
        return "no substrate tie at all"
    return f"{distance:.3f} um"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure_rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--rules", help="the kit's DRC rule-deck folder (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        lines = measure(args.gds, args.cell, args.rules)
    except RuleError as error:
        print(f"measure_rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
