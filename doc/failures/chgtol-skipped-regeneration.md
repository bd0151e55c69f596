# A time step that skipped a flash decision

A trim run at slow with injected errors and inputs other than the bench's own trimmed well (offset 0.06 LSB, gain 0.13 LSB) but converted an input near -0.6 V with a flash digit of -2 and a code 7 LSB high (commit aa3cf2c, front cells extracted). The trim bench's own 8 inputs never put that much overdrive on a flash comparator at slow, so CI read every row as met.

## Cause

The conversions ran gear with `xtrtol=3` and `chgtol=3e-14`, three times ngspice's default charge tolerance. Traced, the -0.5 V flash comparator saw its input 124 mV below its taps at the strobe and resolved high, with its whole regeneration covered by three time steps of about 0.3 ns. The looser charge tolerance lets the truncation-error control take steps that no voltage error in the regenerating nodes holds back. The same deck with the default chgtol gave the flash digit -3 and the exact code in 26,083 iterations against 20,651, and so did the reference setting (gear, reltol=1e-4, trtol 1) in 62,221. The convergence run that had accepted `chgtol=3e-14` had three cases, none with a large flash overdrive at slow.

## Fix

- The conversions run gear with `xtrtol=3` and the default chgtol.
- The trim bench reads each flash comparator's input and taps as its strobe rises and fails any conversion whose decision contradicts more than 40 mV of overdrive, the flash threshold row's limit (`kunpipe.trim.flash_contradictions`), so a skipped regeneration fails with its own message.
- The convergence run has one input in each of the seven flash segments, the two outer ones beyond plus and minus 0.5 V, at slow and fast (`doc/simulation.md`).
