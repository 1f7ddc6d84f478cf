"""licon.9: a poly contact keeps 0.11 um from psdm. Neither DRC deck of the kit checks it.

Run with the Python that has the klayout module: $PYTHON_EXE flow/klayout/licon9.py CELL.gds ...
"""
import sys

import klayout.db as db

POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)
SPACING_UM = 0.11


class CheckError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check(path):
    """Poly contacts of the top cell and the number of them that break the rule."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    poly = region(layout, top, POLY)
    contacts = region(layout, top, LICON) & poly
    psdm = region(layout, top, PSDM)
    if poly.is_empty() or contacts.is_empty():
        raise CheckError(f"{path}: {top.name} has no poly contact")

    # inside psdm, or nearer than the rule
    spacing = int(round(SPACING_UM / layout.dbu))
    near = contacts.separation_check(psdm, spacing).first_edges()
    broken = contacts.interacting(psdm) + contacts.interacting(near)
    return top.name, contacts.count(), broken.merged().count()


def main(paths):
    if not paths:
        print("usage: licon9.py CELL.gds ...", file=sys.stderr)
        return 1
    failed = 0
    for path in paths:
        try:
            name, count, broken = check(path)
        except CheckError as error:
            print(f"licon9: {error}", file=sys.stderr)
            return 1
        verdict = "fail" if broken else "pass"
        print(f"{verdict} {name}: {broken} of {count} poly contacts nearer than {SPACING_UM} um to psdm")
        failed += bool(broken)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
