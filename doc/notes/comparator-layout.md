# Comparator layout: nBuLay and Metal2 area errors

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
