# Drawn devices missing their wires

The first fc_ota layout from layout/fc_ota.tcl failed LVS with 179 nets in the layout against 24 in the schematic. Every drain was left unconnected, and the vias of the source and drain wires sat 0.265 um up and right of the contact stripes.

## Cause

Magic's getcell placed each generated cell 53 internal units (0.265 um) down and left of the box it was given, for transistors and capacitors alike. The script took the box as the cell's position and drew every via from it.

## Fix

After getcell the script reads the placed cell's box and moves the instance by the difference, so each cell lands exactly where its wires are drawn. `signoff run signoff/fc_ota.toml -j 2` then matched LVS and passed DRC in both decks.
