#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD.block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "DigiSub": "DigiSub.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
    "IND": "IND.drawing",
}

# rule, layer, value key, width key, run key, layer whose wide parts are left out
WIDE_RULES = [
    ("M1.e", "Metal1", "M1_e", "M1_e_w", "M1_e_cr", None),
    ("M1.f", "Metal1", "M1_f", "M1_f_w", "M1_f_cr", None),
] + [
    (f"M{n}.{suffix}", f"Metal{n}", f"Mn_{suffix}", f"Mn_{suffix}_w", f"Mn_{suffix}_cr", None)
    for n in range(2, 6) for suffix in "ef"
] + [
    ("TM2.bR", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr", "IND"),
]

# ties grow by a polygon inside the circle, with vertices on the axes and diagonals; the kit's deck grows
# them as octagons, which reach 21.7 um off axis
DISK_VERTICES = 256


class CheckError(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise CheckError(f"{KIT} not found under PDK_ROOT ({root})")
    return kit / LAYER_TABLE, kit / RULE_VALUES


def read_layer_table(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read layer table {path}: {error}")

    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            table[name.strip()] = source.strip()

    resolved = {}
    for short, name in LAYERS.items():
        source = table.get(name)
        if source is None:
            raise CheckError(f"layer {name} not in layer table {path}")
        try:
            layer, datatype = (int(part) for part in source.split("/"))
        except ValueError:
            raise CheckError(f"layer {name} has source '{source}' in {path}, not layer/datatype")
        resolved[short] = (layer, datatype)
    return resolved


def read_rule_values(path):
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read rule values {path}: {error}")

    keys = ["LU_b"] + [key for rule in WIDE_RULES for key in rule[2:5]]
    missing = [key for key in keys if key not in values]
    if missing:
        raise CheckError(f"rule values {path} lack {', '.join(missing)}")
    return {key: float(values[key]) for key in keys}


def open_layout(path, top_name):
    if not Path(path).exists():
        raise CheckError(f"{path}: no such file")
    if not Path(path).is_file():
        raise CheckError(f"{path}: not a regular file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read layout: {error}")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: several top cells ({names}); choose one with --top")
    return layout, tops[0]


def flat_regions(layout, top, layers):
    regions = {}
    for short, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[short] = region
    return regions


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def latchup_ties(layout, regions, values):
    activ = regions["Activ"]
    nwell = regions["NWell"]
    digisub = regions["DigiSub"]

    # pwell as the kit derives it: no NWell, no PWell:block, no rim of DigiSub
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    not_pwell = nwell + regions["PWell.block"] + digisub_gap
    n_active = activ - (regions["pSD"] + regions["nSD.block"])
    p_active = activ & regions["pSD"]
    n_fet = n_active - not_pwell
    ptap = p_active - not_pwell

    radius = to_dbu(layout, values["LU_b"])
    disk = db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 int(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)])
    reach = ptap.minkowski_sum(disk)

    # flag the parts out of reach, not whole areas that reach no tie at all: the rule
    # bounds every portion of the area, while the kit's deck passes an area that any tie reaches
    return n_fet - reach


def wide_spacing(layout, regions, values, rule):
    _, layer, value_key, width_key, run_key, excluded = rule
    metal = regions[layer]
    candidates = metal if excluded is None else metal - regions[excluded]
    half_width = to_dbu(layout, values[width_key] / 2)
    wide = candidates.sized(-half_width).sized(half_width)
    space = to_dbu(layout, values[value_key])
    run = to_dbu(layout, values[run_key] + 0.001)
    beside = metal.separation_check(wide, space, False, db.Region.Euclidian, None, run, None)

    # the check against all metal misses two wide lines, whose coincident edges shield each other, so wide
    # lines are also spaced among themselves; a gap with metal in it or already reported is not counted again
    between = wide.space_check(space, False, db.Region.Euclidian, None, run, None)
    taken = metal + beside.polygons()
    return list(beside.each()) + [
        pair for pair in between.each() if (db.Region(pair.polygon(0)) & taken).is_empty()]


def box_text(layout, box):
    scale = layout.dbu
    return (f"x {box.left * scale:.3f}..{box.right * scale:.3f} "
            f"y {box.bottom * scale:.3f}..{box.top * scale:.3f} um")


def run(path, top_name):
    layer_table, rule_values = kit_files()
    layers = read_layer_table(layer_table)
    values = read_rule_values(rule_values)
    layout, top = open_layout(path, top_name)
    regions = flat_regions(layout, top, layers)

    print(f"layout {path} top {top.name}")
    for short, (layer, datatype) in layers.items():
        print(f"layer {short} {layer}/{datatype} polygons = {regions[short].count()}")

    counts = {}
    violations = latchup_ties(layout, regions, values)
    for polygon in violations.each():
        print(f"LU.b Activ {box_text(layout, polygon.bbox())}")
    counts["LU.b"] = violations.count()

    for rule in WIDE_RULES:
        pairs = wide_spacing(layout, regions, values, rule)
        for pair in pairs:
            space = pair.distance() * layout.dbu
            print(f"{rule[0]} {rule[1]} {box_text(layout, pair.bbox())} space {space:.3f} um")
        counts[rule[0]] = len(pairs)

    for name, count in counts.items():
        print(f"{name} violations = {count}")
    return 0 if not any(counts.values()) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and wide-line spacing of IHP SG13G2 on a flattened GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file has several")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.gds, arguments.top)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
