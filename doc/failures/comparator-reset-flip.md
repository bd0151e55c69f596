# Comparators changed their held decision at reset

A traced conversion of +0.23 V at typical, schematic, gave a flash digit of 2 where 1 was due. The +0.1 V comparator first decided low and its output went high again when its strobe ended, and an RSD comparator traced inside its stage (`benches/rsd_threshold.sp`, r0 = 0.05 V) decided high and read low 30 ns later. The set's own decision latch had already closed on the first value, so the DAC and the controller used different digits.

## Cause

The output SR latch took its inputs from the regenerating nodes through plain inverters. When the strobe ended, the reset devices pulled the winning side down while the losing side's PMOS, whose source DX or DY had not yet been discharged, turned on through the falling gate. The losing side rose for a moment, its inverter pulled the SR input low, and the latch flipped.

## Fix

The SR latch's inputs are NAND gates of the regenerating nodes with CLK. CLK falls one gate delay before CLKB turns the reset devices on, so the latch holds its state before any node moves. Threshold figures measured before this fix are not kept.
