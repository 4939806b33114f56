import argparse
import math
import os
import re
import sys

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LAYER_NAMES = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LATCHUP_DISTANCE = 20.0  # um, LU.b
CIRCLE_POINTS = 64

# rule, layer, width and parallel run that must both be exceeded, least space beside the wide line
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)
] + [
    (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read_layer_table(path):
    """Drawing layers of the kit's layer table, as name -> (layer, datatype)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read the layer table {path}: {error}")
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([^<\s]+)\.drawing\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise RuleError(f"layer table {path} lacks {', '.join(missing)}")
    return layers


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    return read_layer_table(os.path.join(root, LAYER_TABLE))


def load(gds, cell_name=None):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise RuleError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{gds} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{gds} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def latchup(layout, top, layers):
    """N+ outside NWell not within LATCHUP_DISTANCE of a contacted substrate tie."""
    activ = region(layout, top, layers, "Activ")
    psd = region(layout, top, layers, "pSD")
    nwell = region(layout, top, layers, "NWell")
    cont = region(layout, top, layers, "Cont")
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    # The circle is an inscribed polygon, so the reach is short by at most 0.03 um, never long.
    radius = LATCHUP_DISTANCE / layout.dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    reach = ties.minkowski_sum(db.Polygon(points)) if not ties.is_empty() else db.Region()
    reach.merge()
    far = nplus - reach
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()]


def wide_spacing(layout, top, layers, layer_name, width, run, space):
    """Spaces under `space` beside a part wider than `width`, over a parallel run above `run`."""
    metal = region(layout, top, layers, layer_name)
    half = round(width / 2.0 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    wide = wide & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                              round(run / layout.dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if touches(wide, pair.first) or touches(wide, pair.second):
            found.append(pair.distance() * layout.dbu)
    return found


def touches(wide, edge):
    middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
    return not wide.interacting(probe).is_empty()


def check(gds, cell_name=None, layers=None):
    """Returns {rule: findings}; findings are boxes for LU.b and spaces in um for the others."""
    layers = layers or kit_layers()
    layout, top = load(gds, cell_name)
    results = {"LU.b": latchup(layout, top, layers)}
    for rule, layer_name, width, run, space in SPACING_RULES:
        results[rule] = wide_spacing(layout, top, layers, layer_name, width, run, space)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: cannot check: {error}")
        return 2

    failed = []
    far = results["LU.b"]
    if far:
        worst = max(far, key=lambda box: box.width() * box.height())
        print(f"LU.b violated: {len(far)} N+ areas beyond {LATCHUP_DISTANCE:g} um of a substrate tie, largest at {worst}")
        failed.append("LU.b")
    else:
        print(f"LU.b met: every N+ area outside NWell lies within {LATCHUP_DISTANCE:g} um of a substrate tie")
    for rule, layer_name, width, run, space in SPACING_RULES:
        spaces = results[rule]
        if spaces:
            print(f"{rule} violated: {len(spaces)} spaces on {layer_name} beside a line wider than {width:g} um "
                  f"with a run above {run:g} um, least {min(spaces):.3f} um against {space:g} um")
            failed.append(rule)
        else:
            print(f"{rule} met")
    print("rules: " + ("FAIL " + " ".join(failed) if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
