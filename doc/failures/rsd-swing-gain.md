# RSD OTA gain falls at the edges of the swing

With D1's threshold up to about 0.1 V wrong and the comparator's own offset, the first RSD residue r1 can reach about 0.69 V. `benches/rsd_ota_ac.sp` now steps the output difference over -0.7, -0.3, 0, +0.3 and +0.7 V and prints the least gain within 0.3 V (`dc_gain_db`) and within 0.7 V (`swing_gain_db`). The row `rsd_ota_swing_gain` asks for 72.4 dB, the gain at which the static error 1/(A beta) alone takes the whole untrimmed 0.1% at beta about 0.24.

| Output difference | tt | slow | fast |
|---|---|---|---|
| -0.7 V | 72.7 | 73.5 | 70.6 |
| -0.3 V | 74.4 | 74.4 | 73.6 |
| 0 | 74.5 | 74.4 | 73.6 |
| +0.3 V | 74.1 | 74.1 | 72.4 |
| +0.7 V | 71.9 | 72.8 | 66.3 |

The figures are in dB, fc_ota extracted, from the runs of this change. The row is met at slow and missed at tt (71.9 dB) and fast (66.3 dB). At fast and +0.7 V, a gain of 2068 leaves about 0.2% of static error in r2.

## Cause

The extracted fc_ota loses gain as either output moves away from the common mode, more at fast and more for a positive output difference. The loss at +0.7 V is 2.6 dB at tt and 7.3 dB at fast.

## Fix

None yet. fc_ota is the drawn cell that the front MDAC shares, so a change to its output stage must be redrawn and checked on both stages. Until then the row stays open, and the DNL model should take the gain at the swing that each residue reaches.
