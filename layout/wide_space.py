"""The kit's space rules beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f), checked on each cell.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/wide_space.py -rd gds=build/layout

The kit's deck draws these rules as a two-layer separation between the metal and its wide
part, which reports no space between two lines that are both wide. Here the space between
any two edges of the merged metal (notches too) is measured, and a pair is kept where the
part of one edge that borders a wide part faces the other over more than the run. The
values are read from the kit's rule table. Exit status 1 on any violation, 2 when the
check cannot run.
"""
import json
import os
import sys

import pya

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = [("M1", "Metal1", (8, 0), "M1_"), ("M2", "Metal2", (10, 0), "Mn_"), ("M3", "Metal3", (30, 0), "Mn_"),
          ("M4", "Metal4", (50, 0), "Mn_"), ("M5", "Metal5", (67, 0), "Mn_")]
CELLS = ("tia_core", "tia_hpbuf")


def rules():
    """(rule, metal, layer, space, width, run) for each metal, from the kit's table."""
    table = json.load(open(os.path.join(os.environ["PDK_ROOT"], TABLE)))
    table = table.get("drc_rules", table)
    out = []
    for short, name, layer, key in METALS:
        for r in ("e", "f"):
            out.append((f"{short}.{r}", name, layer,
                        table[f"{key}{r}"], table[f"{key}{r}_w"], table[f"{key}{r}_cr"]))
    return out


def overlap(a, b):
    """Length over which edge a projects onto edge b."""
    d = b.d()
    n = (d.x * d.x + d.y * d.y) ** 0.5
    t = sorted(((p.x - b.p1.x) * d.x + (p.y - b.p1.y) * d.y) / n for p in (a.p1, a.p2))
    return max(0.0, min(t[1], n) - max(t[0], 0.0))


def violations(layout, cell, layer, space, width, run):
    dbu = layout.dbu
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    border = wide.sized(1)
    pairs = metal.space_check(round(space / dbu), False, pya.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        for a, b in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(overlap(part, b) > run / dbu for part in pya.Edges(a).inside_part(border).each()):
                found.append(pair.bbox().center())
                break
    return [(p.x * dbu, p.y * dbu) for p in found]


def main():
    gds = globals().get("gds", "build/layout")
    try:
        checks = rules()
    except (OSError, KeyError, ValueError) as err:
        print(f"wide-space: cannot read the kit's rule table: {err}")
        return 2
    failed = False
    for name in CELLS:
        clean = True
        path = os.path.join(gds, f"{name}.gds")
        if not os.path.exists(path):
            print(f"wide-space: {path} is missing")
            return 2
        layout = pya.Layout()
        try:
            layout.read(path)
        except RuntimeError as err:
            print(f"wide-space: cannot read {path}: {err}")
            return 2
        cell = layout.cell(name)
        if cell is None:
            print(f"wide-space: {path} holds no cell {name}")
            return 2
        for rule, metal, layer, space, width, run in checks:
            where = violations(layout, cell, layer, space, width, run)
            if where:
                clean = False
                at = ", ".join(f"({x:g}, {y:g})" for x, y in where)
                print(f"wide-space: {name}/{rule}: {len(where)} of 'min. space {space} um of {metal} "
                      f"beside a line wider than {width} um over a run of more than {run} um' at {at}")
        print(f"wide-space: {name}: {'passes' if clean else 'fails'} "
              f"({', '.join(c[0] for c in checks)})")
        failed = failed or not clean
    return 1 if failed else 0


sys.exit(main())
