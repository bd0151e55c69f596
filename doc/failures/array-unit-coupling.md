# Routing coupling set the front array's unit ratios

Each unit of the front MDAC array is 20 MIM sub-units of 13.0 fF between its bottom-plate nets and its summing node (SUMP or SUMN). Wiring capacitance between a unit's bottom-plate nets and its own summing node lies in parallel with the unit, so it enters the ratio of each DAC unit to the feedback unit. The converter's DNL budget holds that ratio to 0.06% (sigma). The drawn array had up to 0.57% of systematic ratio error, more than the 0.5% that costs about 0.7 LSB of DNL at each front transition.

`make array-ratios` extracts the layout with `signoff extract signoff/front_array.toml front_array` and runs `python3 -m kunpipe.array_ratios build/extracted/front_array.spice`. It prints each unit's MIM capacitance, the extracted coupling of its bottom-plate nets to its summing node, and the ratio error to the feedback unit, and it fails when a ratio error exceeds 0.05% or the offset bits' coupling spreads more than 0.2 fF.

## Cause

The routing added coupling per net, not per unit.

- The feedback unit was one net with one trunk and one track per channel, while each DAC unit has two halves, so it got half the routing coupling of a DAC unit.
- Tracks ended at their net's last sub-unit and trunks at their net's highest track, so each net had its own lengths and its own number of crossings under the summing strips.
- Tracks were ordered by name, so B1PA ran nearest the plates in two channels and the other nets in none or one. In a trial layout where every unit held that place once, the half that held it coupled about 0.4 fF more than its twin.
- The BFN bus ran beside the SUMN bus, and the BFN switch line stood 1.0 um from the SUMN switch line, because the N switch slots were not mirrored.
- The P strips stopped short of the last unit in each row, and a unit's bottom contact faced the top plate of the unit to its right, which is the summing node inside a row and ground beside a dummy or a spare. The feedback unit holds three of the four such places on each side.
- The trunk of offset bit 5 ran beside the summing trunk.

## Fix

layout/front_array.tcl now routes every unit alike.

- The feedback unit is routed as two halves, each with its own trunk and tracks, joined on its bus.
- Every track spans the whole array and every trunk of a side rises to the same height.
- A grounded track runs nearest each row of plates. Behind it, each unit holds the pair of positions (m, 7 - m) in every channel with a different m in each channel. Offset bits take the places farthest from the row.
- The summing buses sit between VSSA and VR2, and the N switch slots mirror the P slots terminal for terminal.
- The summing strips run over both dummy columns.
- Every second array column is mirrored, so that bottom contacts face bottom contacts and top plates face top plates. A unit and its turned twin always stand in columns of either kind, so every centroid stays at the array's centre and the common-centroid map is unchanged.
- A grounded trunk closes each trunk group, between the last bottom-plate trunk and the summing trunk. The separate VSSA trunk beside SUMP is gone, and the dummy ring goes straight down to the VSSA bus.

A first fix put grounded metal4 between all columns instead of mirroring them. It brought the worst ratio error to 0.025%, but `signoff run signoff/front_array.toml -j 2 --out build/signoff/array-run` then failed summing_parasitics with 105.17 fF against 100 fF, so the columns were mirrored instead.

Coupling of each unit to its own summing node, from `make array-ratios`, before and after:

| Unit | SUMP before (fF) | Error before (%) | SUMP after (fF) | Error after (%) | SUMN before (fF) | Error before (%) | SUMN after (fF) | Error after (%) |
|---|---|---|---|---|---|---|---|---|
| Feedback | 24.150 | 0 | 23.520 | 0 | 26.615 | 0 | 24.067 | 0 |
| DAC 1 | 25.768 | 0.569 | 23.484 | -0.012 | 26.334 | -0.098 | 24.065 | -0.001 |
| DAC 2 | 24.691 | 0.190 | 23.485 | -0.012 | 25.512 | -0.385 | 24.065 | -0.000 |
| DAC 3 | 25.175 | 0.360 | 23.542 | 0.008 | 25.699 | -0.320 | 24.083 | 0.006 |

Coupling of each offset bit's sub-unit to its summing node:

| Bit | P before (fF) | P after (fF) | N before (fF) | N after (fF) |
|---|---|---|---|---|
| 0 | 1.496 | 1.675 | 1.602 | 1.846 |
| 1 | 1.548 | 1.674 | 1.599 | 1.845 |
| 2 | 1.786 | 1.675 | 1.575 | 1.846 |
| 3 | 1.889 | 1.676 | 1.736 | 1.847 |
| 4 | 1.805 | 1.675 | 1.782 | 1.846 |
| 5 | 3.417 | 1.686 | 3.783 | 1.857 |

The worst ratio error fell from 0.569% to 0.012% and the offset bits' spread from 2.21 fF to 0.012 fF. The remaining error is small next to the random mismatch of a unit. The kit's model gives a sub-unit a sigma of 0.47% over the square root of wc times lc in um2, where wc and lc are w and l grown by 0.15 um, which is 0.184% for a 2.4 um square and 0.041% for 20 sub-units.

`signoff run signoff/front_array.toml -j 2 --out build/signoff/array-run` ends SIGNOFF PASS. Both DRC decks report no violation, LVS matches 280 devices and 47 ports, the swapped offset taps fault is caught by LVS, and summing_parasitics reads 75.89 fF at the slow corner, against 66.08 fF before the fix (`--out build/signoff/array-before`) and a limit of 100 fF. The extra capacitance is mostly the grounded tracks and trunks.
