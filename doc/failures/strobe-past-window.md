# Comparators lost their decision after the window

The first trim run with the strobes inside the window (`signoff sim signoff/kunpipe.toml trim --corner tt,slow,fast`, schematic, at commit 9a3725b) read x(T8) = 458.81 at offset code 32 at the slow corner, where codes 16 and 48 read 514.81 and 536.56, and 479.81 at code 40 at the fast corner between 511.81 at 36 and 528.19 at 44. Each is a digit error of 32 or 64 LSB, beyond what the redundancy corrects.

## Cause

A conversion of the mid tap at slow, traced with one trim-step deck, showed the +0.2 V RSD comparator deciding D1 = 0 at 1059.5 ns and its output rising to 1.6 V at 1070 ns, 7 ns after the window had ended, for about 1.5 ns. Set A's decision latch, still transparent until P1 rose, took the 1 and set A amplified with D1 = +1, while the controller read 0. The strobe came from a delayed copy of the window and lasted about 4.5 ns past the window's end, into the non-overlap and the start of P1. There the comparator inputs switch from the front residue to the RSD output, and a StrongARM whose winning side is fed through its input pair can be pulled over by such a step while its clock is still high.

## Fix

The strobes end with their window. `netlist/strobes.spice` forms each window from its two phases (P1 high and P1E low, P2 high and P2E low), delays it for the strobe, and ANDs the delayed copy with the window itself. The same mid-tap conversion at slow then read x = 524.81. The flash strobe lost a second, spurious pulse at the start of each c0 P1 for the same reason.
