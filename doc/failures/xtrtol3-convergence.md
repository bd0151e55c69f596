# Trim conversions on gear with xtrtol=3 off the reference at fast

The convergence run on commit b8bfa9c read the -0.40 V case at fast 3/8 LSB high with the trim bench's setting of the time (gear, reltol=1e-3, `xtrtol=3`): x 277.0625 and code 277, where the reference (gear, reltol=1e-4, trtol 1) read 276.6875 and code 276. The bar is 1/8 LSB. The same case on the circuit of commit 8130151, on which the last two CI runs of the trim bench ran, read 276.9375, 1/4 LSB high.

## Cause

Not traced to one node. The shift does not shrink steadily with the tolerance: `xtrtol=2` read 277.0625 like 3, and `xtrtol=1`, `xtrtol=5` and reltol=5e-4 with either read the reference's 276.6875 (`doc/simulation.md`). That pattern suggests a decision that some step sizes put on the other side rather than a residue that settles slowly, but no conversion was traced to show it. The earlier convergence run on commit e6578ca had this case within the bar, before the D1 switches and the hold interlock were added.

## Fix

The trim bench runs gear with `xtrtol=5`. The 14 cases of the convergence run read within 1/8 LSB of the reference with it, at 13 to 17% fewer iterations than `xtrtol=3`. The cause above is not found, so the convergence run is to be repeated after any change to the converter's netlists, and a reading near 1/8 LSB off at fast is the first sign to look for.
