"""Spacing of poly contacts to PSDM (licon.9) in the GDS of each cell."""

import re
import sys

import klayout.db as db

RULE = "licon.9"
SPACING = 0.11
LICON = (66, 44)
POLY = (66, 20)
NPC = (95, 20)
PSDM = (94, 20)


def region(layout, cell, layer):
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    shapes.merge()
    return shapes


# poly contacts of one cell that overlap PSDM or lie closer to it than the rule
def violations(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    contacts = region(layout, top, LICON) & region(layout, top, POLY) & region(layout, top, NPC)
    psdm = region(layout, top, PSDM)
    distance = int(round(SPACING / layout.dbu))
    close = contacts.separation_check(psdm, distance).first_edges()
    bad = contacts.interacting(close) + contacts.interacting(psdm)
    bad.merge()
    return top.name, contacts.count(), bad.count()


# rows drc:licon.9:CELL of the pending list
def listed(path):
    with open(path) as pending:
        return [match.group(1) for match in
                (re.match(rf"drc:{re.escape(RULE)}:(\S+)", line) for line in pending) if match]


def main(arguments):
    if len(arguments) < 2:
        print("usage: check_licon.py PENDING CELL.gds ...", file=sys.stderr)
        return 2
    try:
        known = listed(arguments[0])
    except OSError as error:
        print(f"check-licon: cannot read {arguments[0]}: {error.strerror}", file=sys.stderr)
        return 1
    failed = 0
    passing = set()
    missing = set()
    for path in arguments[1:]:
        try:
            name, count, bad = violations(path)
        except (OSError, ValueError) as error:
            print(f"FAILED: {error}")
            failed += 1
            continue
        if bad == 0:
            passing.add(name)
            print(f"{name} {RULE} {count} poly contacts, none within {SPACING} um of PSDM")
            continue
        missing.add(name)
        if name in known:
            print(f"known miss: {name} {RULE} {bad} of {count} poly contacts within {SPACING} um "
                  f"of PSDM (listed in signoff/pending)")
        else:
            print(f"FAILED: {name} {RULE} {bad} of {count} poly contacts within {SPACING} um of PSDM")
            failed += 1
    for name in known:
        if name in passing:
            print(f"FAILED: signoff/pending lists drc:{RULE}:{name}, which passes")
            failed += 1
        elif name not in missing:
            print(f"FAILED: signoff/pending lists drc:{RULE}:{name}, which was not checked")
            failed += 1
    print(f"check-licon: {len(arguments) - 1} cells, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
