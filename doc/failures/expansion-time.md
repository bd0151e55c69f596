# The whole converter spent a minute reading its netlist

Every whole-converter run of the trim bench spent 44 to 86 s before its operating point: `rusage` gave most of it to subcircuit and parameter expansion. The trim bench runs about 25 of these decks a corner.

## Cause

The trim bench writes its own decks and runs ngspice in its own folders, where the `.spiceinit` that signoff writes for its decks is not found. Those runs therefore went without the kit's init, `set ngbehavior=hsa` and `set ng_nomodcheck`, and ngspice checked and expanded every kit model card of every instance. An earlier version of this note blamed expansion that grows with the square of the number of kit instances. That was measured without the init too, and it does not hold with it.

## Fix

- `kunpipe/spice.py` writes the kit's init into every run folder before it starts ngspice. A whole-converter deck now expands in about 5 to 10 s.
- The clock generator and the comparator strobes take their delays from one leaf, `rcdelay` (an inverter, a poly resistor, a MIM capacitor and an inverter), in place of chains of delay cells.
- The ladder's main segments are one 144 um device each, the four 35 um units of the layout in series.
