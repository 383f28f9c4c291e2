#!/usr/bin/env python3
# =============================================================================
#  rules.py   latch-up and wide-metal spacing counts on a GDS
# =============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

# =============================================================================
#  Kit layers and limits
# =============================================================================

# GDS layer and datatype, from the kit's sg13g2.lyp
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

METAL2TO5 = (METAL2, METAL3, METAL4, METAL5)

LATCHUP_REACH = 20.0   # um, LU.b
DISC_SIDES    = 256

# Wide-line spacing: a space below the limit beside a line wider than the
# width, over a parallel run longer than the run (um)
SPACING = (
    # name                        layers       width   run    space
    ("metal1_wide_space",         (METAL1,),    0.30,   1.0,   0.22),   # M1.e
    ("metal1_very_wide_space",    (METAL1,),   10.00,  10.0,   0.60),   # M1.f
    ("metal2to5_wide_space",      METAL2TO5,    0.39,   1.0,   0.24),   # Mn.e
    ("metal2to5_very_wide_space", METAL2TO5,   10.00,  10.0,   0.60),   # Mn.f
    ("topmetal2_wide_space",      (TOPMETAL2,), 5.00,  50.0,   5.00),   # TM2.bR
)


class RuleError(Exception):
    pass


# =============================================================================
#  Layout
# =============================================================================

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"no such layout: {path}")
    if os.path.getsize(path) == 0:
        raise RuleError(f"empty layout file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable layout {path}: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise RuleError(f"no cell {cell_name} in {path}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def dbu(layout, microns):
    return round(microns / layout.dbu)


# =============================================================================
#  LU.b  N+ active within reach of a substrate tie
# =============================================================================

# The kit's deck takes the P-well as the cell extent outside NWell and PWell
# block, N+ as Activ without pSD or nSD block, and a substrate tie as Activ
# under pSD, both in the P-well. A tie needs no contact. The deck's 1 nm cut
# along DigiSub edges only splits substrate nets and is left out here.
#
# Every part of an N+ area is checked, whereas the deck flags only areas that
# no grown tie touches. Ties grow by an inscribed disc instead of the deck's
# octagonal steps, which reach up to 8 % further off the axes. The disc falls
# short of the reach by at most 3 nm and is exact along the axes.

def disc(radius):
    points = []
    for step in range(DISC_SIDES):
        angle = 2 * math.pi * step / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)

    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    reach = ties.minkowski_sum(disc(dbu(layout, LATCHUP_REACH))).merged()
    return nplus.not_inside(reach).count()


# =============================================================================
#  Wide-line spacing
# =============================================================================

# Shielding is off, because with it the edges of the metal that coincide with
# the wide region hide a wide line from a wide neighbour. Mirrored pairs and
# checks made through a nearer line overlap, so the markers are merged and
# each merged marker counts once.

def wide_space(layout, metal, width, run, space):
    half = dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, dbu(layout, space), False, db.Region.Projection,
                                   None, dbu(layout, run) + 1, None, False)
    return pairs.polygons().merged().count()


# =============================================================================
#  Measurement
# =============================================================================

def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)

    counts = {"lu_b": latchup(layout, cell)}
    for name, layers, width, run, space in SPACING:
        counts[name] = sum(wide_space(layout, shapes(layout, cell, layer), width, run, space)
                           for layer in layers)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b and wide-metal spacing violations.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        counts = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for name, count in counts.items():
        print(f"{name}_violations = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
