# The layout script drew over its own earlier cell

After a second `make layout`, `signoff extract` reported SUMP, SUMN, VSSA, OXB4 and OXB5 shorted together, and the saved cell held 480 units where the script places 240.

## Cause

Magic's `load front_array` reads front_array.mag if the working folder holds one, so the script painted the new array over the one saved by the previous run. The two arrays stood at different heights and shorted each other's plates and buses.

## Fix

The script deletes the front_array*.mag files that it writes before it draws anything.
