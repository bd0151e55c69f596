# The front array loaded SUMP more than SUMN

With both front cells extracted, `signoff sim signoff/kunpipe.toml front_offset --corner tt -j 2` gave -9.51 mV at 3 sigma about the mean (mean -3.91 mV, sigma 1.87 mV). With only fc_ota drawn it had given 6.57 mV (mean 0.96 mV, sigma 1.87 mV). The spread was the same, so the drawn array had moved the mean by about -4.9 mV.

## Cause

The extraction put 71.63 fF between SUMP and VSSA and 55.63 fF between SUMN and VSSA. In the amplify phase the common-mode step of the bottom plates moves both summing nodes together, and the 16 fF difference turns that step into a differential charge.

Two parts of the layout made the difference.

- The P rows were 0, 3, 4 and 7, so both end rows were P. The field at the edge of an end row's top plates ends on the dummy row and the substrate, while every inner row faces a row of its own side, whose top plates are the same net. With each row's strip cut from its trunk, rows 0 and 7 had 16.8 fF and 16.9 fF to VSSA and the inner rows 10.1 fF to 10.7 fF. Moving the dummy rows 10 um away changed SUMP to VSSA by only 0.8 fF, because the field then ends on the substrate.
- The SUMP bus ran beside the VSSA bus for 26 um, and the SUMN bus had no neighbour. This gave 2.6 fF.

## Fix

layout/front_array.tcl now draws the two sides alike under a half turn about the array's centre.

- Rows alternate P and N, starting with P at the bottom. Each N row is the P row opposite it turned through 180 degrees, so one end row belongs to each side. The outer rows of a side are mirror images, and so are its inner rows. Every channel is as tall as the fullest one, so both pairs share a midpoint and every group of a side keeps one centroid. The two sides' centroids now lie one channel pitch (21.7 um) apart, not both at the array's centre.
- A dummy row stands in each gap between channel pairs, so no top plate faces the other side's top plates across 1.5 um. Rows facing each other across a dummy still couple, which now gives 8.07 fF between SUMP and SUMN, the same for both sides.
- The right dummy column is mirrored like the array column beside it, and its ring strip and spare link follow.
- Every trunk rises past the top row, so each crosses all four strips of its side.
- SUMP and SUMN share one bus track, each on its own side of the centre.

A grounded metal5 strip over every dummy row was also tried. It brought the difference to 1.4 fF, but it raised SUMP to VSSA to 96.5 fF, so it was dropped.

The array is now 13 rows of 24 MIM sites instead of 10, and its bounding box grew from 174.1 by 160.8 um to 174.1 by 182.1 um (31689 um2).

| Figure | Before | After |
|---|---|---|
| SUMP to VSSA, extracted (fF) | 71.63 | 78.41 |
| SUMN to VSSA, extracted (fF) | 55.63 | 78.47 |
| Worst unit ratio error, `make array-ratios` (%) | -0.0124 | -0.0113 |
| summing_parasitics, worst corner (fF) | 75.89, from the note on unit coupling | 90.97 |
| front_offset mean at tt (mV) | -3.91 | 0.50 |
| front_offset sigma at tt (mV) | 1.87 | 2.37 |
| front_offset_spread at tt (mV) | -9.51 | 7.61 |

The offset figures come from `signoff sim signoff/kunpipe.toml front_offset --corner tt -j 2` with both front cells extracted, at 30 samples. The extracted netlist's device order changed with the layout, so each seed now draws its mismatch for different devices. The rise in sigma from 1.87 mV to 2.37 mV therefore comes at least partly from the new draw, which no second seed has checked. `signoff run signoff/front_array.toml -j 2` ends SIGNOFF PASS, with SUMP at 90.91 fF and SUMN at 90.97 fF in the summing bench at the worst corner. `signoff sim signoff/kunpipe.toml cap_ratio --corner tt -j 2` gives unit_ratio_spread 0.0401%, against 0.0620% before, again from a new draw. `signoff sim signoff/kunpipe.toml front_settle --corner tt -j 2` gives 0.1774 mV.
