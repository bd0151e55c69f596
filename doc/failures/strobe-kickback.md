# Comparator kickback sampled into the residue

The first trim at typical (`signoff sim signoff/kunpipe.toml trim --corner tt` at commit e146b99, schematic) ended with the offset within 0.3 LSB but 8.9 LSB of gain error and codes up to 5 LSB off. Tracing one conversion of +0.05 V phase by phase showed RSD residues up to 0.15 V away from 2 r - D VR2, and RSD decisions that disagreed with the residue that they read.

## Cause

WIN opened when the early phase fell, and RCLK followed it through one buffer, so the three RSD comparators strobed about 0.3 ns after the early phase fell. The sampling set opens its top plates on the same edge, through one more gate. The strobe of three StrongARM comparators with 20 um input devices kicked the RSD output by 0.1 V differential and 0.13 V common mode in that traced conversion, and the sampling set caught part of that kick.

## Fix

Both strobes now come from WIN through an inverter, a poly resistor into 200 fF and a second inverter. With 4.7 kohm, FCLK rises 1.76 ns after the early phase falls, after the front MDAC's top plates have opened and 0.2 ns before its bottom plates let go of the inputs. With 10 kohm, RCLK rises 2.64 ns after the early phase falls, when the sampling set's top plates are fully open; the phase itself ends at 1.97 ns. These times are from a traced normal conversion of +0.75 V at tt, schematic. The 0.2 ns margin of the flash has not been checked at slow and fast.

One delay for both did not serve. With 10 kohm the flash strobed after the phase's end at typical and read the kick of the front MDAC's bottom plates: the +0.5 V comparator took 0.62 V at T14/T2 for less than its threshold, and the trim bench stopped on its check that Df = 3 there. With 4.7 kohm the RSD comparators still caught the tail of the top-plate turn-off, and a traced conversion showed an RSD gain of 2.03 in place of 2.
