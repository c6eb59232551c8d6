#!/usr/bin/env python3
# ==============================================================================
# rules.py
# Latch-up tie distance and wide-metal spacing on a GDS
# ==============================================================================
"""Count violations of LU.b and of the wide-metal spacing rules in a GDS.

Usage: python3 layout/rules.py LAYOUT.gds [TOP] [--netlist NETLIST]
Prints lu_b_violations and wide_spacing_violations as figures, with one line
per violation before them. With --netlist, every port of TOP's subcircuit in
NETLIST must be a label in the GDS, so that the figures belong to the cell that
was extracted. Exits non-zero when a file can't be read or the ports differ.
"""

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0     # um, LU.b

# layer, (name, width above which a line is wide, space, parallel run above which it applies)
WIDE_RULES = [
    ((8, 0),   "Metal1",    [("M1.e", 0.30, 0.22, 1.0), ("M1.f", 10.0, 0.60, 10.0)]),
    ((10, 0),  "Metal2",    [("M2.e", 0.39, 0.24, 1.0), ("M2.f", 10.0, 0.60, 10.0)]),
    ((30, 0),  "Metal3",    [("M3.e", 0.39, 0.24, 1.0), ("M3.f", 10.0, 0.60, 10.0)]),
    ((50, 0),  "Metal4",    [("M4.e", 0.39, 0.24, 1.0), ("M4.f", 10.0, 0.60, 10.0)]),
    ((67, 0),  "Metal5",    [("M5.e", 0.39, 0.24, 1.0), ("M5.f", 10.0, 0.60, 10.0)]),
    ((134, 0), "TopMetal2", [("TM2.bR", 5.0, 5.0, 50.0)]),
]


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError for unreadable streams
        raise LayoutError(f"cannot read {path}: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def latchup(layout, top):
    """Parts of N+ active outside an n-well farther than 20 um from a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = int(round(TIE_REACH / dbu))
    # Sized with round corners (mode 3 keeps the radius within a grid step).
    covered = ties.sized(reach, reach, 3) if not ties.is_empty() else db.Region()
    far = (nplus - covered).merged()
    return [polygon.bbox().to_dtype(dbu) for polygon in far.each()]


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def wide_spacing(layout, top):
    """Edge pairs closer than the wide-line space, beside a wide line, over a long run."""
    dbu = layout.dbu
    found = []
    for spec, layer_name, rules in WIDE_RULES:
        metal = region(layout, top, spec)
        if metal.is_empty():
            continue
        for rule, width, space, run in rules:
            half = int(round(width / dbu)) // 2 + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            pairs = metal.space_check(int(round(space / dbu)), False, db.Region.Projection,
                                      None, int(round(run / dbu)) + 1, None)
            touch = wide.sized(1)
            for pair in pairs.each():
                sides = db.Region()
                for edge in (pair.first, pair.second):
                    sides.insert(db.Box(edge.bbox()).enlarged(1, 1))
                if not (sides & touch).is_empty():
                    found.append((rule, layer_name, pair.bbox().to_dtype(dbu)))
    return found


# ------------------------------------------------------------------------------
# Netlist ports
# ------------------------------------------------------------------------------
def subcircuit_ports(path, name):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise LayoutError(f"{path} has no subcircuit {name}")


def check_ports(layout, top, path):
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    missing = [port for port in subcircuit_ports(path, top.name) if port not in labels]
    if missing:
        raise LayoutError(f"ports of {top.name} in {path} with no label in the GDS: {' '.join(missing)}")


def main(argv):
    args = list(argv[1:])
    netlist = None
    if "--netlist" in args:
        position = args.index("--netlist")
        if position + 1 >= len(args):
            print(__doc__.strip(), file=sys.stderr)
            return 2
        netlist = args[position + 1]
        del args[position:position + 2]
    if len(args) not in (1, 2):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        layout, top = load(args[0], args[1] if len(args) == 2 else None)
        if netlist:
            check_ports(layout, top, netlist)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    lu = latchup(layout, top)
    for box in lu:
        print(f"rules: LU.b N+ active farther than {TIE_REACH:g} um from a tie at {box}")
    wide = wide_spacing(layout, top)
    for rule, layer_name, box in wide:
        print(f"rules: {rule} {layer_name} space beside a wide line at {box}")
    print(f"lu_b_violations = {len(lu)}")
    print(f"wide_spacing_violations = {len(wide)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
