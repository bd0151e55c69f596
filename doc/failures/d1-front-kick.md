# D1 decides on its own kick behind the front pair

The first RSD decision D1 is strobed in the c0 P2 window and reads the front residue r0 through the pair XSCFP and XSCFN of `netlist/rsd_stage.spice`. With both switches as `tgate`, the D1 searches of `benches/rsd_threshold_front.sp` (the front MDAC driving FOUTP and FOUTN from a 50 ohm source through input_mux, Df = 0, offset DAC at mid code, fc_ota and front_array extracted, the other blocks schematic, commit aa3cf2c with the new deck) put D1's thresholds outside the 50 mV row at tt and fast.

| Corner | D1 high | D1 low |
|---|---|---|
| tt | +78.4 | -78.4 |
| slow | -6.6 | +6.4 |
| fast | +108.2 | -108.0 |

The errors are in mV of r0, read at the front output as the strobe starts to rise, each within 1.25 mV. Both thresholds move away from zero, as the set A and set B thresholds did behind `tgate` (`rsd-threshold-kick.md`).

## Cause

The strobe's kick lands on CINP and CINN, and behind one `tgate` it does not drain into the front output before the decision forms. The front output itself is stiff at that moment, because it carries set A's sampling capacitors and the front's feedback units. The smaller error at slow has the same cause, less of it, against a kick of the other sign from the reference taps T10 and T6.

## Fix

The front pair is now `tgate_medium`, four times `tgate`. It conducts from the fall of P1 at the start of c0 P2 (SRCF = C0N and not P1), so no switch turns on inside the window. Two widths were tried, each with the D1 high search within 120 mV in 6 steps of 3.75 mV and `front_settle` at slow:

| Front pair | tt | slow | fast | front_settle, slow |
|---|---|---|---|---|
| `tgate` (before) | +78.4 | -6.6 | +108.2 | 1.24 mV |
| 8 times `tgate` | -7.1 | -45 | +0.3 | 1.64 mV |
| 4 times `tgate` | +6 | -41 | +25 | 1.40 mV |

The 4 times figures at tt and fast are the middle of the last bracket (within 4 and 7 mV), because those runs were stopped once their high search had bracketed the flip point. At 8 times the low searches gave +4.6 mV (tt), -2.6 mV (fast) and about +44 mV (slow). A stiffer front pair leaves the reference taps' kick alone at slow, so the error there stays near -40 mV at every width above 4. `tgate_wide` (16 times) had given 2.21 mV on `front_settle` at slow against its 2 mV row, so it was not tried again. With the front pair at four times `tgate`, the `rsd_threshold` bench of this change (searches within 60 mV in steps of 3.75 mV) gave:

| Corner | D1 high | D1 low | Set A | Set B | Worst | front_settle |
|---|---|---|---|---|---|---|
| tt | +7.9 | -10.3 | +5.6 / -5.6 | +5.6 / -5.6 | 10.3 | 0.24 mV |
| slow | -40.9 | +42.0 | -31.9 / +31.9 | -31.9 / +31.9 | 42.0 | 1.40 mV |
| fast | +19.0 | -17.6 | +13.1 / -13.1 | +13.1 / -13.1 | 19.0 | 0.08 mV |

The row is met at every corner, and slow holds the least margin. Its error comes from the reference taps, not from the signal path, so a further fix there belongs to the taps or to the comparator.
