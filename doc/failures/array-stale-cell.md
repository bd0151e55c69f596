# The layout script drew over its own earlier cell

After a second `make layout`, LVS found 480 units and every capacitor shorted across its plates.

## Cause

Magic's `load front_array` reads front_array.mag if the working folder holds one, so the script painted the new array over the one saved by the previous run.

## Fix

The script deletes the front_array*.mag files that it writes before it draws anything.
