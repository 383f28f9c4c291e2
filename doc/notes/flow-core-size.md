# SAR control: core too small for the power straps

## 1 Failure

Once the redrawn control had shrunk to about 1700 um2, the floorplan from
CORE_UTILIZATION stopped in the power grid step with PDN-0185: a core of
52.9 um was too narrow for the TopMetal1 and TopMetal2 straps.

## 2 Cause

The platform's grid places TopMetal straps 2.2 um wide at a 75.6 um pitch
from a 13.6 um offset, and wants about 54 um of core in each direction.
Below that the core follows the straps, not the cells.

## 3 Fix

flow/config.mk gives the die (96 x 96 um) and the core (17.5 to 78.5 um,
61 um square) directly. The cells fill 50 % of it.

## 4 Coverage

The flow runs in `make all`, and the flow bench counts 0 routing and 0
antenna violations on the result.
