# RSD comparators decide on their own kick

The first complete `rsd_threshold` searches (the deck of this change, fc_ota drawn and extracted, the other blocks schematic) put the set A and set B thresholds far outside the 50 mV row at tt and fast, while slow met it.

| Corner | Set A high | Set A low | Set B high | Set B low | Final | Row |
|---|---|---|---|---|---|---|
| tt | +138.75 | -133.75 | +136.25 | -133.75 | -1.25 | missed |
| slow | +36.25 | -31.25 | +36.25 | -31.25 | -1.25 | met |
| fast | beyond +160 | beyond -160 | beyond +160 | beyond -160 | -1.25 | missed |

The figures are in mV at the stage output, each within 1.25 mV. At fast all four searches ended at the edge of their 160 mV window, and the deck printed 158.75 mV as a lower bound. Every threshold moves away from zero, so the stage needs more than 0.2 V of output to call a high decision.

## Cause

A trial at tt with a front residue of 0.169 V, just below set A's high flip point, shows where the output is lost. Set A's output stood at 0.3379 V differential before the c1 P1 strobe, and the hi comparator's inputs CINP and CINN read the same. Within 0.2 ns of the strobe's rise, CINP and CINN read 0.2007 V differential and their common mode had risen from 0.852 V to 0.973 V. The taps T10 and T6 read 0.1868 V then. The stage output itself fell only to 0.313 V, so the kick lands behind the source-select transmission gates, on the small capacitance of CINP and CINN. The comparator's input-side difference had turned negative by 0.4 ns, and it decided low on an output 138 mV above its threshold.

The input pairs' tails rise with the strobe and pull the gates up through their gate capacitance. The lower of the two inputs drives the more strongly conducting device, so it is pulled further, and the kick always shrinks the differential. At slow the decision forms later, and the transmission gates have more time to bring CINP and CINN back to the output, which fits the smaller error there.

## Fix

The two source-select switches from the stage's own output are now `tgate_wide`, 16 times `tgate`, so the kick on CINP and CINN drains into the stage output before the decision forms. The set A high search of a copy of the `rsd_threshold` deck, on the schematic cells with only the stage's netlist changed, gave (all four switches wide; the row below it has only the own-output pair wide):

| Source select | tt | fast | slow |
|---|---|---|---|
| `tgate` (as before) | +151.25 | +158.75 | +36.25 (from the search above) |
| 8 times `tgate` | +33.75 | +48.75 | -16.25 |
| 16 times `tgate` | +21.25 | +28.75 | -23.75 |
| 16 times `tgate` from the own output only | | +31.25 | -21.25 |

With all four switches wide, the front output settled to 2.21 mV at slow in the `.ci/run` of commit 23c3053 (2 mV row, 1.09 mV before), because the wide switches from the front output load it; with those two back to `tgate` it read 1.24 mV. The `.ci/run` of commit 224f900 then gave 6.25, 31.25 and 13.75 mV at tt, slow and fast. All five searches of the hand-built deck with all four switches wide gave 28.75 mV at fast and 23.75 mV at slow as their largest error, with the final comparator within 1.25 mV. With stiff signal inputs the remaining error at slow has the other sign, which fits the kick that the reference taps T10 and T6 still take.

Two other fixes were tried and dropped:

- Dummy input devices in the comparator, two thirds of each pair device with source and drain on an inverted clock, so that each gives back the channel charge that its pair device takes. They cancelled the kick at tt (-1.25 mV), but the dummies released before the tails turned on at slow and after at fast, and the error went to -71.25 mV at slow and +48.75 mV at fast.
- 0.45 pF on CINP and CINN with the dummies: -13.75 mV at tt, -6.25 mV at fast, -56.25 mV at slow. The capacitance also loads the front OTA in c0.
