# The whole converter spent a minute reading its netlist

Every whole-converter run spent 63 s before its operating point: `rusage` gave 62 s of subcircuit and parameter expansion against 23 s of analysis. The trim bench runs 25 of these decks a corner.

## Cause

Each kit transistor and poly resistor is a subcircuit that carries its own model cards, and ngspice's expansion time grows with the square of the number of such instances. A chain of plain inverters shows it: 500, 1000 and 2000 devices took 10 s, 33 s and 110 s. The first converter had about 1450 transistors, 290 resistors and 60 capacitors. The clock generator's four delay chains of 32 delay cells held 256 of the transistors, and the ladder drew every segment as four series units.

## Fix

- The clock generator takes its delays from a poly resistor and a MIM capacitor between two inverters. The non-overlap gap is 6.0 ns at typical and 4.7 ns at the fast corner (`signoff sim` of `clock_overlap`, schematic).
- The ladder's main segments are one 144 um device each, the four 35 um units of the layout in series. Runs of fine-string units between two used taps are one device, lengthened for the contact heads that they save, so each tap keeps its nominal voltage.
- The controller's own output cells drive CODE, FINE, DONE and CAL_DONE, so the top level has no buffers on them.
