# Comparator kickback sampled into the residue

The first trim at typical ended with the offset within 0.3 LSB but 8.9 LSB of gain error and codes up to 5 LSB off. Tracing one conversion of +0.05 V phase by phase showed RSD residues up to 0.15 V away from 2 r - D VR2, and RSD decisions that disagreed with the residue that they read.

## Cause

WIN opened when the early phase fell, and RCLK followed it through one buffer, so the three RSD comparators strobed about 0.3 ns after the early phase fell. The sampling set opens its top plates on the same edge, through one more gate. The strobe of three StrongARM comparators with 20 um input devices kicked the RSD output by 0.1 V differential and 0.13 V common mode, and the sampling set caught part of that kick. The flash strobe had the same race with the front MDAC's top plates.

## Fix

RCLK and FCLK now come from WIN through an inverter, a 4.7 kohm poly resistor into 200 fF and a second inverter, so every comparator strobes about 0.8 ns into the window: after the sampling sets have opened their top plates, and before the phase ends.

A first delay of 1.4 ns put the strobe after the phase's end at typical. The residues were then exact, but the flash decided while the front MDAC's bottom plates let go of its inputs, and the +0.5 V comparator read 0.62 V at T14/T2 as below its threshold. The trim bench stopped on its check that Df = 3 there.
