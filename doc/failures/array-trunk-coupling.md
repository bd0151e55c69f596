# One offset sub-unit coupled three times as much to its summing node

The first extraction put 6.6 fF between SUMP and BO5P and 7.4 fF between SUMN and BO5N. Each of the other offset sub-units coupled about 1.9 fF, on a 13 fF unit.

## Cause

The summing trunk ran 0.86 um from the bottom-plate trunk of offset bit 5, in parallel over the whole array height.

## Fix

The summing trunks stand 5 um from the nearest bottom-plate trunk. The coupling fell to 3.4 fF (BO5P) and 3.8 fF (BO5N). This is still about twice the coupling of the other offset sub-units, so bit 5 is not yet mended.

A grounded trunk now stands between the last bottom-plate trunk and the summing trunk on each side, and bit 5 couples 1.686 fF (BO5P) and 1.857 fF (BO5N), within 0.012 fF of the other bits. The note "Routing coupling set the front array's unit ratios" gives the figures.
