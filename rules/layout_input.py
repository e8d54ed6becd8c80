# Layout input for the own checks

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# Every GDS stream starts with a HEADER record of 6 bytes.
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def say(tool, message):
    print(f"{tool}: {message}", flush=True)


def usage(tool):
    return f"usage: {tool}.py GDS [CELL]"


def parse_arguments(tool, argv):
    if len(argv) not in (1, 2) or argv[0].startswith("-"):
        raise InputError(usage(tool))
    return argv[0], (argv[1] if len(argv) == 2 else None)


def open_layout(path, cell_name=None):
    # refuse what is not a readable GDS
    if not os.path.isfile(path):
        raise InputError(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        start = stream.read(4)
    if start != GDS_HEADER:
        raise InputError(f"{path} is not a GDS stream (no HEADER record at its start)")

    # KLayout reads other formats too, so the header test above comes first.
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path} as GDS: {str(error).splitlines()[0]}")

    # pick the cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
            raise InputError(f"{path} has no cell named {cell_name} (cells: {names})")
        return layout, cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise InputError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise InputError(f"{path} has several top cells ({names}), so name one")
    return layout, layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    return shapes.merged()


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def where(layout, box):
    return f"({um(layout, box.center().x)}, {um(layout, box.center().y)}) um"


def run(tool, check, argv, about=""):
    # -h or --help prints the usage and what the check counts
    if argv in (["-h"], ["--help"]):
        print(f"{usage(tool)}\n\n{about}".rstrip(), flush=True)
        return 0
    try:
        path, cell_name = parse_arguments(tool, argv)
        layout, cell = open_layout(path, cell_name)
        say(tool, f"read {path}, cell {cell.name}, database unit {layout.dbu * 1000:g} nm")
        passed = check(layout, cell)
    except InputError as error:
        print(f"{tool}: error: {error}", file=sys.stderr, flush=True)
        return 2
    say(tool, "PASS" if passed else "FAIL")
    return 0 if passed else 1
