# The wide-line space rules of the kit's metals, M1.e, M1.f and Mn.e, Mn.f
# (n = 2 to 5): the space beside a line wider than W, over a parallel run
# of more than L, is at least S. Values from the kit's DRC rule table
# (sg13g2_tech_default.json under PDK_ROOT).
#
# The kit's KLayout deck, as signoff runs it, takes the space between the
# layer and the layer's own wide part (met.sep(wide)); it reported none of
# these on the core or on the planted case tests/faults/mim_plates_close.patch
# (Metal5 plates 12.2 um wide, 0.4 um apart). This script stands in for
# these ten rules (M1.e, M1.f, M2.e to M5.f) and no others.
#
# A line is wider than W where it survives an opening by W / 2 (shrunk by
# W / 2, grown back), as in the kit's deck. Every pair of facing edges
# closer than S (projection metric) is taken from the layer's own space
# check; the pair is a violation where one of its two edges lies on a wide
# part's boundary over more than L.
#
#   klayout -zz -r tests/wide_space.py -rd gds=build/layout/lna_core.gds
#
# prints one line a rule and layer, "RULE count", then the first places, and
# last "checked N rules"; tests/test_wide_space.py reads it.

import json
import os

import pya

LAYERS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}

table = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                     "rule_decks", "sg13g2_tech_default.json")
with open(table) as f:
    text = json.load(f)


def value(key):
    # the table nests its rules in groups; find the key wherever it stands
    stack = [text]
    while stack:
        node = stack.pop()
        if isinstance(node, dict):
            if key in node:
                return float(node[key])
            stack.extend(node.values())
        elif isinstance(node, list):
            stack.extend(node)
    raise KeyError("rule %s not in %s" % (key, table))


layout = pya.Layout()
layout.read(gds)  # noqa: F821 (set by -rd gds=...)
top = layout.top_cell()
dbu = layout.dbu


def um(v):
    return int(round(v / dbu))


checked = 0
for n, (ln, dt) in sorted(LAYERS.items()):
    metal = pya.Region(top.begin_shapes_rec(layout.layer(ln, dt)))
    metal.merge()
    for letter in ("e", "f"):
        key = ("M1_" if n == 1 else "Mn_") + letter
        space, width, run = value(key), value(key + "_w"), value(key + "_cr")
        wide = metal.sized(-um(width / 2)).sized(um(width / 2)) & metal
        wide_edges = wide.edges()
        pairs = metal.space_check(um(space), False, pya.Metrics.Projection, None, um(run) + 1, None)
        places = []
        for pair in pairs.each():
            on_wide = max((pya.Edges([e]) & wide_edges).length() for e in (pair.first, pair.second))
            if on_wide > um(run):
                c = pair.bbox().center()
                places.append("(%.3f, %.3f)" % (c.x * dbu, c.y * dbu))
        print("M%d.%s %d %s" % (n, letter, len(places), " ".join(sorted(places)[:20])))
        checked += 1
print("checked %d rules" % checked)
