# Mismatch in the kit's models

## 1 How it is switched on

The header that the sign-off tool puts before a deck loads the kit's corner
libraries. A run with samples (a row with `samples = N`, or
`signoff sim ... --samples N`) loads their mismatch sections instead
(mos_tt_mismatch, cap_typ_mismatch and so on) and sets `.option seed=K` for
sample K. A run without samples loads the plain sections, and every device
is nominal. In the mismatch sections the kit draws, for each instance, a
cap_cmim scale of 1 % over the square root of its area in um2, and an
sg13_lv_nmos threshold shift of 3.9 mV um over the square root of W L.

## 2 Deck

The mismatch deck (benches/mismatch.sp, design bench `mismatch`) reads, at
1 MHz, the capacitance of every group of one cassar_cdac array through its
own bottom-plate source. C1 and C0 are single units of 2 x 2 um, drawn as
the array draws them. The weighted spread of the nine groups' mean units
about the mean of all 256 estimates the unit sigma with eight degrees of
freedom. Sixteen diode-connected sg13_lv_nmos of the comparator's input size
(8/0.5 um, 4 fingers) each carry 100 nA times W/L, so their Vgs differ by
their threshold mismatch, and their spread estimates its sigma with fifteen
degrees of freedom. The kit's coefficients predict 0.5 % for the unit and
1.95 mV for the device.

## 3 Results

The table below gives the printout of
`signoff sim signoff/cassar.toml mismatch --corner tt --samples 2`
(schematic, seeds 1 and 2) and of the same run without samples.

| Figure | No samples | Seed 1 | Seed 2 |
|---|---|---|---|
| unit_c1_ff | 6.3200 | 6.2823 | 6.3110 |
| unit_c0_ff | 6.3200 | 6.2955 | 6.2672 |
| unit_diff_pct | 0 | -0.21 | +0.69 |
| unit_sigma_pct (kit 0.5) | 0 | 0.56 | 0.40 |
| vgs_1_mv | 240.76 | 243.29 | 241.08 |
| vgs_2_mv | 240.76 | 239.47 | 239.15 |
| vgs_diff_mv | 0 | 3.82 | 1.93 |
| vgs_sigma_mv (kit 1.95) | 0 | 1.99 | 1.57 |

The two units and the two devices differ within each seed, and every value
moves between seeds. The differences are within 1.4 sigma of their
predicted spread (0.71 % and 2.76 mV), and the spread estimates lie within
the range that eight and fifteen degrees of freedom allow.
