# Gain trim set on unsettled taps

After trim, the span from -0.75 V to +0.75 V read 963.9 codes at typical and 971.8 at slow against 960, so trim_gain and code_error missed (clean-clone CI run of commit 034ff80, both front cells extracted). The gain search had set x(T14/T2) - x(T8) to 384 exactly, so the converter read the external input 0.4% (typical) and 1.2% (slow) larger than the ladder taps.

## Cause

The trim decks convert once from reset, with the first clock edge 50 ns into the run. Until the controller leaves reset, every input_mux select sits at mid-supply and the 4.5 pF hold capacitors settle near 0.91 V. When CAL_SEL takes effect, those capacitors pull T14 down by about 0.26 V, and T14 and T2 recover through the 14 kohm Thevenin resistance of the 131 kohm main string. A traced conversion of T14/T2 at typical (extracted front cells, trim codes 16 and 9) read T14 - T2 = 597.6 mV when the top plates opened at 540 ns, 2.4 mV short of 600 mV, and 599.9 mV from 1 us on. The external input comes from 50 ohm and settles at once. The schematic run with the same codes read the same span, so the layout was not the cause.

In continuous conversion the front tracks for 9 us before it samples, so the taps settle. The first conversion after CAL_SEL changes does not.

## Fix

- The trim decks start their first clock edge at 2 us, about 14 time constants at slow. The same traced T14/T2 conversion then read x = 897.1875 in place of 895.6875, 0.41% more, with the same wall time.
- The trim procedure in the README asks for 2 us between a change of CAL_SEL and the start of the next conversion, or for that first conversion to be discarded.
