#!/usr/bin/env python3
# Wide-metal space check

import sys

import klayout.db as db

from layout_input import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, region, run, say, to_dbu, um, where

TOOL = "wide_metal"
ABOUT = """The space beside a wide line on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

A line is wide when it is strictly wider than the rule's width. Where an edge of a wide line faces another
Metal edge over a run strictly longer than the rule's run, the space between them, measured at right angles
to the edges, must be at least the rule's space. The two edges may belong to different shapes or to one
merged polygon (a notch, such as the gap between the arms of a U). A space equal to the limit passes."""

# rule, layer name, layer, line wider than, run longer than, space at least (um)
CASES = [
    ("M1.e", "Metal1", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.60),
]
for number, layer in enumerate([METAL2, METAL3, METAL4, METAL5], 2):
    CASES.append((f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24))
    CASES.append((f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.60))
# The kit deck leaves out TopMetal2 under its inductor marker. This check counts all TopMetal2, because the
# comparator draws no inductor.
CASES.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0))

# Spaces are searched out to this multiple of the limit, so a clean case still reports its worst space.
SEARCH = 2.0


def wide_part(metal, half_width):
    # Shrinking by half the threshold and growing back drops every line that is not strictly wider,
    # as the kit deck does, so a line of exactly the threshold width is not a wide line.
    return metal.sized(-half_width).sized(half_width)


def widest_line(metal):
    # At twice the scale a line w wide survives a shrink by w - 1 and no more, so the deepest shrink that
    # leaves something gives the width exactly, whatever the shape of what it leaves.
    doubled = metal.transformed(db.ICplxTrans(2.0))
    low, high = 0, max(doubled.bbox().width(), doubled.bbox().height())
    while high - low > 1:
        middle = (low + high) // 2
        if doubled.sized(-middle).is_empty():
            high = middle
        else:
            low = middle
    return low + 1


def check_case(layout, cell, case):
    rule, name, layer, width_um, run_um, space_um = case
    metal = region(layout, cell, layer)
    title = f"{rule}: {name} wider than {width_um:g} um, run above {run_um:g} um, space at least {space_um:g} um"
    wide = wide_part(metal, to_dbu(layout, width_um / 2))
    if wide.is_empty():
        widest = "no shapes" if metal.is_empty() else f"widest {um(layout, widest_line(metal))} um"
        say(TOOL, f"{title}: no wide line ({widest})")
        return True

    # The run is the length over which the two edges face each other and the space is measured at right
    # angles to them. This matches the kit deck's separation with its projection limit of run + 1 nm, so a
    # run of exactly 1 um is exempt.
    # Shielding is off. With it on, KLayout lets the metal copy of a wide edge shield that same edge, so a
    # notch inside one merged polygon and the space between two wide lines both go unseen, by the kit deck
    # too, which makes the same call. Without it a space may be measured through metal lying between the
    # two edges. Where that metal spans the whole run its own facing edge is closer, so the worst space
    # stays the same; where it does not, the shielded check measures through it as well.
    space = to_dbu(layout, space_um)
    pairs = metal.separation_check(
        wide,
        int(round(space * SEARCH)),
        False,
        db.Region.Projection,
        None,
        to_dbu(layout, run_um) + 1,
        None,
        False,
    )
    if pairs.is_empty():
        say(TOOL, f"{title}: {wide.count()} wide shapes, none with a neighbour closer than "
                  f"{um(layout, space * SEARCH)} um over such a run")
        return True
    worst = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    # A space equal to the limit passes, because the kit deck flags only smaller ones.
    verdict = "ok" if worst.distance() >= space else "VIOLATION"
    say(TOOL, f"{title}: {wide.count()} wide shapes, worst space {um(layout, worst.distance())} um "
              f"at {where(layout, worst.bbox())}, {verdict}")
    return worst.distance() >= space


def check(layout, cell):
    results = [check_case(layout, cell, case) for case in CASES]
    return all(results)


if __name__ == "__main__":
    sys.exit(run(TOOL, check, sys.argv[1:], ABOUT))
