# Wide-line spacing between two wide lines

## 1 Symptom

The first version of the spacing count in layout/rules.py was written as the
kit's deck writes M1.e, a separation check of the metal against its own wide
part with shielding on. It found a wide Metal1 line 0.2 um from a narrow one,
but reported nothing for two 0.32 um lines 0.2 um apart over 2 um. The kit's
deck, run with its metal1 table on the same cell, reports no M1.e error there
either.

## 2 Cause

The wide part is the metal opened by half the width limit, so along a wide
line its edges lie exactly on the edges of the metal. With shielding on,
KLayout takes the metal edge lying on each wide edge as a feature in the way,
and no space between two wide lines is measured.

## 3 Fix

The check runs with shielding off. The two orders of a pair of wide lines
then give the same marker, and a check made through a nearer line gives a
marker that overlaps the nearer line's own, so the markers are merged and
every merged marker counts once. The cases m1_wide_beside_wide and
m1_placed_pair in tests/cases/rules/metal.txt hold the failing layout.
