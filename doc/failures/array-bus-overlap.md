# The pfet gate buses ran under the dummy ring

`signoff extract` reported OXB4 and OXB5 shorted to VSSA.

## Cause

The array's bottom row was placed at a fixed height, and the top two pfet gate buses, with their via2 stacks from the offset links, reached the metal3 plates of the bottom dummy row.

## Fix

The array starts higher, and the script stops with an error if the top gate bus comes within 2 um of the dummy row's plates.
