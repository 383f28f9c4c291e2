# Comparator layout: failures met

## 1 Failure

The first comparator layout from layout/comparator.py matched its schematic
but failed the kit's maximal deck with the errors listed below.

| Rule | Count | Place |
|---|---|---|
| NBL.a, nBuLay width at least 1.00 um | 2 | last ntap1 of the VDDA rail |
| NBL.b, nBuLay space at least 1.5 um | 11 | between ntap1 cells, 2.4 um apart |
| M2.d, Metal2 area at least 0.144 um² | 1 | DEC track, which carries one via |

## 2 Cause

Every ntap1 draws its own nBuLay, 0.24 um beyond its active. The deck also
derives nBuLay inside any NWell, shrunk by 1.5 um and grown back by 0.5 um.
The PMOS well reached only 0.4 um past the taps, so the derived nBuLay
stopped short of them and the two sets formed narrow gaps and notches.

A Metal2 track was drawn from its first via to its last, so a track with a
single via was only its 0.29 x 0.30 um pad.

## 3 Fix

The well now reaches 1.3 um past every ntap1 on all sides, so each tap's
nBuLay lies inside the derived one and merges with it. The ntap1 stays 1 um
wide, as NBL.a needs. Every Metal2 track is drawn at least 0.6 um long. The
deck then reports no violation, and LVS matches 27 devices and 8 ports.

## 4 Smaller integrating capacitors

When the integrating capacitors went from 5 x 5 um to 4.2 x 4.2 um with the
static trim bank, the kit's deck reported MIM.e and TM1.b beside each MIM.
Below 5 um the cmim PCell draws its TopMetal1 0.21 um inside the MIM
instead of 0.02 um outside it, so the strap from the node riser ended in a
notch at the MIM edge. The strap now covers the whole MIM and 20 nm beyond
it, as the 5 um PCell's own TopMetal1 did, and DRC and LVS of the drawn part
pass again.

## 5 Offset from the channel order

With the trim bank drawn, the first trim of the extracted comparator read an
untrimmed offset of +2.85 to +12.65 mV over the 10 seeds at tt, where the
schematic reads -3.85 to +4.75 mV. Without mismatch it read +7.85 mV (code
46). Most channel tracks run the width of the cell, so each net couples to
its two neighbour tracks along their whole length. xb lay next to CLKC and xa
next to q1, so xb had 2.6 fF to CLKC against 0.9 fF on xa, and 1.6 fF more
in all. In both quad rows fp lay next to the tail track and fn did not, and
fn lay next to a trim line that runs the whole width.

The channel order now gives each net of a mirrored pair the mirror of its
partner's neighbours, and the lower quad row places fn next to the tail
track. The extracted wiring capacitance is 12.59 and 12.68 fF on xa and xb,
and 29.23 and 29.27 fF on fp and fn. The offset without mismatch is then
-0.15 mV (code 32).

## 6 Clock edge on the latch nodes

An intermediate order placed CLKC between xa and xb, which gave each latch
node 2.7 fF to CLKC. The rising CLKC then lifted both nodes to 1.39 V. In 4
of the 10 seeds the noise deck (benches/cmpnoise.sp) found no fall of xa to
0.9 of the supply, because xb won before xa came down that far, and the
trim bench stopped on the failed measure. CLKC now lies between the static
lines tp5 and tp4, with 0.56 fF to each latch node, and every seed measures.

The figures in sections 5 and 6 come from the extracted layout, with
`signoff sim signoff/comparator.toml trim --corner tt` (with `--samples 0`
for the case without mismatch) and the netlist that `signoff extract`
writes.
