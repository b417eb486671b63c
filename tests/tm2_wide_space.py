# ----------------------------------------------------------------------------
# tm2_wide_space.py  TopMetal2 spaces beside wide lines in a GDS (TM2.bR)
# ----------------------------------------------------------------------------
# The kit asks at least 5 um of space beside a TopMetal2 line wider than
# 5 um where the two sides run along each other for more than 50 um
# (SG13G2 Layout Rules, section 5.25, TM2.bR). The space may lie between
# two shapes or inside one, as a slot in a plane does. This script counts
# such spaces under 5 um.
#
#   $PYTHON_EXE tests/tm2_wide_space.py GDS CELL
#
# Prints one line per space and a last line "TM2.bR spaces: N". Exits 0 when
# N is 0, 3 when it is not, and otherwise with Python's own error status.

import sys

import klayout.db as db

TOPMETAL2 = (134, 0)
WIDE_UM   = 5.0         # a line wider than this
SPACE_UM  = 5.0         # needs at least this much space beside it
RUN_UM    = 50.0        # where the sides run along each other for more than this


def wide_spaces(gds, cell_name):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"{gds}: no cell {cell_name}")
    dbu = layout.dbu
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*TOPMETAL2)))
    metal.merge()
    # what remains of the metal after shrinking by half the width and
    # growing back is wider than WIDE_UM
    half = round(WIDE_UM / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    # space_check takes spaces between shapes and inside one (notches);
    # the run is the projection of one side onto the other, one grid step
    # over RUN_UM
    pairs = metal.space_check(round(SPACE_UM / dbu), False, db.Metrics.Projection,
                              None, round(RUN_UM / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        gap = pair.bbox()
        # the metal on the two long sides of the gap, one grid step deep
        if gap.width() >= gap.height():
            sides = db.Box(gap.left, gap.bottom - 1, gap.right, gap.top + 1)
        else:
            sides = db.Box(gap.left - 1, gap.bottom, gap.right + 1, gap.top)
        if (db.Region(sides) & wide).is_empty():
            continue
        run = min(pair.first.length(), pair.second.length()) * dbu
        found.append((gap.center().x * dbu, gap.center().y * dbu, run, pair.distance() * dbu))
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tm2_wide_space.py GDS CELL")
    found = wide_spaces(sys.argv[1], sys.argv[2])
    for x, y, run, space in sorted(found):
        print(f"TM2.bR at ({x:.3f}, {y:.3f}) um: space {space:.3f} um over {run:.3f} um")
    print(f"TM2.bR spaces: {len(found)}")
    sys.exit(3 if found else 0)


if __name__ == "__main__":
    main()
