# Hold interlock's delay cells and simulation time

The hold interlock of R28 (`doc/failures/hold-overlap.md`) delayed each of its two paths through three kit delay cells, `sky130_fd_sc_hd__dlygate4sd3_1`. They made every whole-converter run about a sixth slower, and the trim bench's rounds went over their budget.

## Cause

Nearly all of a conversion's time steps fall in the 20 ns after each clock edge. Each step there is 20 to 70 ps long, and it follows whichever gate is switching at that moment. A delay cell switches through a weak inner stage with a slow edge, so three in a row make three more edges, one after the other, at every edge of HOLD and of AA or BA.

The normal conversion of `make convert VIN=0.23` at tt (commit 8130151, with the stand-in netlists of the bench) ran three ways:

| Interlock delay, each path | Newton iterations | Time points, rejected included |
|---|---|---|
| three `dlygate4sd3_1` (as built) | 30,952 | 6,066 |
| one `rcdelay l=20` | 25,673 | 5,252 |
| no delay, one `buf_1` (a bound, not a design) | 24,916 | 5,017 |

So the delay cells cost 17% of the iterations, and one RC delay costs 3%.

## Fix

Each path is one `rcdelay` with `l=20`: 9.4 kohm of poly into a 200 fF MIM capacitor between two inverters, the leaf that the clock generator and the strobes already use. The RC ramp is smooth, and only its output inverter makes a sharp edge. The two paths lose 40 transistors. `hold_gap` is read by the `supply` bench at every corner as before (`doc/design_review.rst`, R28).
