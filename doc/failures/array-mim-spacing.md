# The drawn front array failed the MIM spacing rules

The first `signoff run signoff/front_array.toml` found 285 violations of capm.2b_a in the kit's KLayout deck and 7409 of capm.11 in Magic's rules. LVS matched.

## Cause

The units stood on a 5.0 um pitch, which left 0.74 um between the metal3 plates of neighbouring units, and the channel tracks came within 0.35 um of the plates. A MIM bottom plate must keep 1.2 um from unrelated metal3, and the capacitor 1.34 um.

## Fix

The column pitch is 5.6 um and every channel track keeps 1.25 um from the plates. The same run then reported no violation in either deck.
