# Comparator kickback sampled into the residue

The first trim at typical ended with the offset within 0.3 LSB but 8.9 LSB of gain error and codes up to 5 LSB off. Tracing one conversion of +0.05 V phase by phase showed RSD residues up to 0.15 V away from 2 r - D VR2, and RSD decisions that disagreed with the residue that they read.

## Cause

WIN opened when the early phase fell, and RCLK followed it through one buffer, so the three RSD comparators strobed about 0.3 ns after the early phase fell. The sampling set opens its top plates on the same edge, through one more gate. The strobe of three StrongARM comparators with 20 um input devices kicked the RSD output by 0.1 V differential and 0.13 V common mode, and the sampling set caught part of that kick.

## Fix

Both strobes now come from WIN through an inverter, a poly resistor into 200 fF and a second inverter. FCLK follows about 0.8 ns into the window (4.7 kohm), after the front MDAC's top plates have opened and before its bottom plates let go of the inputs. RCLK follows about 1.4 ns into the window (10 kohm), when the sampling set's top plates are fully open.

One delay for both did not serve. At 1.4 ns the flash strobed after the phase's end at typical and read the kick of the front MDAC's bottom plates: the +0.5 V comparator took 0.62 V at T14/T2 for less than its threshold, and the trim bench stopped on its check that Df = 3 there. At 0.8 ns the RSD comparators still caught the tail of the top-plate turn-off, and a traced conversion showed an RSD gain of 2.03 in place of 2.
