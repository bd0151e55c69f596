# Batch mode runs a deck's transient twice

A whole-converter deck printed its measurements, then started a second operating point and reported "This VVP simulation has already run and can not be reused". Every deck with a `.tran` line and a `run` command in its control block took twice its time.

## Cause

`ngspice -b` runs the analyses of the netlist after the control block has finished, even when the control block has already run them. A five-line RC deck shows it: its measurement is printed twice.

## Fix

Decks that need a control block start the analysis there (`tran 1n 20.1u`) and carry no `.tran` line. The trim bench writes its decks the same way, and its parser fails when a figure is printed twice, so a second run cannot pass unnoticed.

Even then, batch mode prints every `.meas` result a second time after the control block ends. The trim bench's decks end their control block with `quit`, so each figure is printed once.

A `.meas` line that reads a differential voltage, `v(foutp,foutn)`, finds no such vector once the analysis runs from the control block. `front_settle` and `front_offset` form the difference with `let` and measure it with `meas` inside the control block.
