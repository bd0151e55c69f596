# Threshold searches resolved comparators the wrong way

The first flash-threshold searches gave errors that changed sign and size from run to run with small circuit changes, up to 100 mV. One trial of `benches/flash_threshold.sp` at -0.05 V (comparator 3, threshold -0.1 V) decided low in the bench and high in a copy run with a 0.02 ns step.

## Cause

The deck had no options, so ngspice ran trap with its default truncation tolerance and took 185 time points for 620 ns. It stepped over the first nanosecond of the StrongARM's regeneration in one or two steps, where the latch has two solutions, and Newton settled on the one nearer its predictor, not the one that the 38 mV overdrive called for.

## Fix

Both threshold decks run gear with `trtol=1`, which takes 635 points and resolves the trial as the fine-step run does. A PWL source with breakpoints every 25 ps over the strobe gave the same decision at 1.4 times the cost. The whole-converter decks keep trap with `xtrtol=5`, which the convergence run (`make convergence`) compares with gear at reltol=1e-4; that comparison is the check on their decisions.
