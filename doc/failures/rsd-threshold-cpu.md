# RSD threshold bench over its CPU time with D1

With D1 searched behind the front MDAC, the RSD threshold bench would have taken about 29 minutes of CPU a corner: the five stand-in searches took about 15, and the two D1 searches of 7 trials took 12.2 to 13.0 minutes on their own (tt, slow and fast of the first D1 measurement, load average 10 to 12 on the 8 cores).

## Cause

Single trials traced with `rusage` show where the time goes (tt, fc_ota and front_array extracted, on the same loaded machine):

| Trial | Re-parse after `reset` | Operating point | Transient | Time points, accepted and rejected | Newton iterations |
|---|---|---|---|---|---|
| Set B, stand-in, 1035.5 ns | 1.0 to 1.5 s | 1.3 s | 33 to 36 s | 1015 and 376 | 6110 |
| D1, front MDAC with the flash, 535.5 ns | 2.0 s | 4.6 s | 55 s | 709 and 248 | 4024 |

The transient is the largest part. In the D1 trial 22 of its 55 s go to factoring the 7572 equations of the front circuit (4205 in the stand-in deck), and the time points sit at the two clock edges: about 360 from 20 to 48 ns, where the front's sampling ends and the flash and RSD strobes fire, about 270 from 520 to 536 ns around D1's strobe, and about 40 across the 470 ns between. Both edges are the deciding ones, so a trial cannot start later or stop sooner, and KLU is no way out: a D1 trial with KLU took 17,924 iterations for its first 165 time points.

## Fix

The bench is now a command, `python3 -m kunpipe.rsd_threshold`, which runs two decks one after the other and takes the worst RSD error over both. `benches/rsd_threshold_front.sp` holds the front MDAC and searches D1, and `benches/rsd_threshold.sp` keeps the stand-in for the later decisions, so those do not pay for the front's equations. The D1 deck drives the flash decisions as pins and leaves the six flash comparators out. Each search spans 60 mV on each side of its nominal threshold in 5 steps of 3.75 mV, where it spanned 160 mV in 7 steps of 2.5 mV. A flip point beyond 60 mV leaves its search unbracketed, and the bench then prints no threshold figure, so such a search fails the 50 mV row instead of passing it. The solver is unchanged (gear, `trtol=1`, default chgtol, Sparse).

The bench of this change took 18.9 minutes of CPU at tt, 18.9 at slow and 19.3 at fast, and 20.4 to 21.0 minutes of wall time, with the three corners running together beside seven to eight other runs on the 8 cores (load average 10 to 11). Run alone at tt beside one to five other runs (load average 2 to 6), it took 17.0 minutes of CPU and 17.1 of wall time, of which the D1 deck's 10 trials took about 6.5. Both are still above the 15 CPU-minutes planned for a threshold search. The bench's time-out is 40 minutes. Fewer steps would buy the rest only with a coarser threshold, so the next cut has to come from a cheaper D1 trial.
