# Controller outputs wider than 32 bits stall the transient

The first top-level run never left time zero. The operating point converged, and then the transient made no progress for over 15 CPU-minutes.

## Cause

The controller passed its 39 outputs to ngspice as one vector. ngspice's Icarus shim copies one 32-bit word of a port's value, so the bits above 31 were read from whatever lay beside it. A bench of one passthrough module showed it: 1 input and 32 outputs ran in under a second, 1 input and 33 outputs never finished.

## Fix

`controller_cosim` now has one input vector of 28 bits and two output vectors, `pins_out` (27 bits, the pins and the trim codes) and `switches` (12 bits, the switch enables). The instance in `netlist/kunpipe.spice` lists their bits in the same order as before, so no net moved. A conversion of 3 us of the controller alone now takes 0.3 s.
