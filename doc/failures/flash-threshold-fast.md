# Outer flash thresholds miss at the fast corner

The `flash_threshold` searches of this change (schematic with the drawn front MDAC extracted) met the 40 mV row at tt and slow and missed it at fast.

| Corner | Comparator 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| tt | +35.94 | +20.31 | +7.81 | -7.81 | -20.31 | -35.94 |
| slow | +14.06 | +10.94 | +1.56 | -1.56 | -10.94 | -14.06 |
| fast | +45.31 | +26.56 | +7.81 | -7.81 | -26.56 | -45.31 |

The figures are in mV, each within 1.6 mV. Every threshold moves toward zero by about 9% of itself at fast, 7% at tt and 3% at slow, so the outer pair misses first.

## Cause

A trial of comparator 6 (T13 against T3, nominal +0.5 V) at fast with the input at its flip point, 0.4547 V, shows the tap pair losing more than the input. Before the strobe the comparator saw 45 mV less input than threshold. In the first 0.3 ns after FCLK rose, T3 rose by 104 mV and T13 by 26 mV, so the tap pair fell from 0.4999 V to 0.4219 V. The input pair fell only from 0.4547 V to 0.4317 V, with AINN up 33 mV and AINP up 10 mV. The comparator's overdrive had turned to +10 mV by the time its pair drains were near the rail, and it decided high.

The reference devices on the low tap conduct hardest, so that tap takes the largest kick, and each tap carries only 0.52 pF against the inputs' 4.5 pF. The kick therefore narrows the tap pair more than the input pair, and the error grows with the pair's spacing. The ladder's 8.2 kohm segments do not restore a tap within the decision.

## Fix

The six flash taps (T3 to T13, odd) now carry six units, 1.56 pF, and the other taps keep two. Their kick then matches the inputs' again. The search of comparator 6 in the `flash_threshold` deck, run by hand on the schematic cells (front array not extracted), gave -1.56 mV at fast, -1.56 mV at tt and +1.56 mV at slow, against +45.31, +35.94 and +14.06 mV before, and comparator 3 gave +1.56 mV at fast. The `.ci/run` of commit 224f900 (front MDAC extracted) gave 1.5625 mV as the largest error at tt, slow and fast.

An earlier attempt (`flash-kickback.md`) tripled the taps' decoupling while the inputs held 1.25 pF, and the outer comparators got worse. With 4.5 pF on the inputs, the same step balances the two sides.

Dummy input devices in the comparator, which give back the pair's channel charge, moved comparator 6 at fast to -23.4 mV. They were dropped for the RSD comparators' sake (`rsd-threshold-kick.md`).
