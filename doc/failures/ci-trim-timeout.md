# Trim bench past its time-out in CI

The clean-clone `.ci/run` of commit a8dfbb6 ran 6058 s and ended SIGNOFF FAIL on time alone. The trim bench at fast finished in 97 minutes and met its rows, but tt and slow were still in their final conversions when the 100-minute time-out ended them. `rsd_threshold` had finished its D1 searches at every corner when its 40-minute time-out ended it in the stand-in deck.

## Cause

With the default chgtol (`doc/failures/chgtol-skipped-regeneration.md`) a conversion takes 26,000 to 31,000 iterations, about a third more than before. The trim ran six conversions at once a corner, so 13 to 16 runs shared the 8 cores, and a search round of three conversions took 10 to 14 minutes of wall time against about 5.5 minutes with fewer runs beside it. `rsd_threshold` started 45 minutes into the run and then shared the cores with the trim's last rounds.

## Fix

- The trim runs four conversions at once a corner again, and its time-out is 115 minutes, which still ends a stuck trim inside CI's 120.
- `rsd_threshold` has a time-out of 80 minutes. Listing it right after the trim in `signoff/kunpipe.toml` did not make it start earlier: in a later CI run it had not started two minutes in, while `supply`, `front_settle` and `startup` had.
- No CI has finished with these settings. CI stays far over its 60 minutes, and `cpu-time` in `signoff/pending` carries the measurement.

## Outcome

The landing CI of commit 8130151 passed in 6310 s. The next change cut the time itself: one `rcdelay` in each path of the hold interlock in place of three delay cells (`doc/failures/hold-delay-time-steps.md`), gear with `xtrtol=5` after the convergence run (`doc/failures/xtrtol3-convergence.md`), one search decision a round, and conversions that end 10 ns after CODE is published. The clean-clone `.ci/run` of commit 3fb5787 took 2613 s and ended SIGNOFF OPEN, with the trim at 42.5 minutes and `rsd_threshold` at 9.0 to 10.0 CPU-minutes a corner. The time-outs are now 90 minutes (trim) and 40 (`rsd_threshold`).
