# Simulation time and solver settings

Every whole-converter run starts ngspice with the kit's init (`set ngbehavior=hsa`, `set ng_nomodcheck`) written into its own folder and asks for KLU. With the init, a whole-converter deck expands in about 5 to 10 s instead of 44 to 86 s (`doc/failures/expansion-time.md`). The conversions of the trim bench run gear with `xtrtol=5`, reltol=1e-3 and ngspice's default chgtol, one thread each. The d_cosim controller makes ngspice force trtol to 1, and `xtrtol` overrides that.

A faster setting is used only after the convergence run shows that it moves no reading by more than 1/8 LSB from a reference of gear at reltol=1e-4 and trtol 1. The flash decision check of the trim bench stands behind every setting: a conversion fails with its own message when a flash comparator decides against more than 40 mV of overdrive at its strobe, which is what a time step that skips a regeneration does (`doc/failures/chgtol-skipped-regeneration.md`).

## Convergence run

`make convergence` runs the bench `convergence` of `records/kunpipe.toml` at slow and fast, with fc_ota and front_array extracted as in CI. It converts one input in each of the seven flash segments in test mode, with the trim bench's 20 mV and 3% injected and trim codes 32 and 32, once with the reference setting and once with the bench's own, and prints each shift and the largest. Settings named on its command line (`python3 -m kunpipe.convergence gear3`) are converted and compared as well. The two trim readings are among the cases (the mid tap, and T14/T2 at +0.6 V), and the lowest input puts 120 mV of overdrive on the -0.5 V comparator, close to the case that `chgtol=3e-14` got wrong.

The run on commit b8bfa9c (the bench `convergence` with `gear5` named as a candidate, `signoff sim ... --corner slow,fast`, fc_ota and front_array extracted, every other block on its schematic, the hold interlock on one `rcdelay` each way) compared gear at reltol=1e-3 with `xtrtol=3` (then the bench's setting) and with `xtrtol=5`:

| Case | Flash digit | slow reference | slow `xtrtol=3` | slow `xtrtol=5` | fast reference | fast `xtrtol=3` | fast `xtrtol=5` |
|---|---|---|---|---|---|---|---|
| -0.64 V (-0.62 V with the injection) | -3 | 127.3125 | 127.3125 | 127.3125 | 127.9375 | 128.0625 | 127.9375 |
| -0.40 V | -2 | 276.3125 | 276.3125 | 276.3125 | 276.6875 | 277.0625 | 276.6875 |
| -0.20 V | -1 | 400.5625 | 400.5625 | 400.5625 | 400.8125 | 400.6875 | 400.6875 |
| mid tap T8/T8 | 0 | 524.6875 | 524.6875 | 524.6875 | 524.8125 | 524.8125 | 524.6875 |
| +0.20 V | 1 | 648.9375 | 649.0625 | 648.9375 | 648.8125 | 648.8125 | 648.9375 |
| +0.40 V | 2 | 773.1875 | 773.1875 | 773.1875 | 772.8125 | 772.8125 | 772.8125 |
| T14/T2 (+0.6 V) | 3 | 897.4375 | 897.4375 | 897.4375 | 896.8125 | 896.8125 | 896.6875 |

`xtrtol=5` read every case within 1/8 LSB of the reference (four cases at fast 1/8 LSB off, none at slow), so the bench runs it. `xtrtol=3` read -0.40 V at fast 3/8 LSB high, code 277 against 276, and fails the bar (`doc/failures/xtrtol3-convergence.md`). No conversion failed the flash decision check. Iterations a conversion:

| Setting | slow | fast |
|---|---|---|
| reference, gear at reltol=1e-4, trtol 1 | 77,260 to 80,224 | 68,163 to 71,021 |
| gear, `xtrtol=3` | 31,555 to 32,120 | 27,486 to 28,553 |
| gear, `xtrtol=5` | 26,310 to 27,703 | 23,430 to 24,681 |

The -0.40 V case at fast was converted again with other settings from the same netlists (the third row on the netlist of commit 8130151, with the three delay cells in each path of the hold interlock):

| Setting | x | Iterations |
|---|---|---|
| gear, `xtrtol=2` | 277.0625 | 31,807 |
| gear, `xtrtol=1` | 276.6875 | 37,576 |
| gear, `xtrtol=3`, commit 8130151's netlist | 276.9375 | 33,848 |
| gear, reltol=5e-4, `xtrtol=3` | 276.6875 | 34,839 |
| gear, reltol=5e-4, `xtrtol=5` | 276.6875 | 31,167 |

So the 3/8 LSB is not a step that shrinks with the tolerance: `xtrtol=2` read the same as 3, and 5 the same as the reference. That case was already 1/4 LSB off with `xtrtol=3` on the circuit of commit 8130151, so the trim figures of the CI runs of commits a8dfbb6 and 8130151, which share that circuit, rest on a setting that fails the bar at fast.

The first widened run, on commit e6578ca (before the D1 switches, the hold interlock and the conversion-boundary rule), ran `records/kunpipe.toml` as it then was, with every block on its schematic. It read the reference's x in all 14 cases with `xtrtol=3`: at slow 127.3125, 276.3125, 400.5625, 524.6875, 648.9375, 773.1875 and 897.3125, at fast 127.9375, 276.6875, 400.6875, 524.6875, 648.6875, 772.6875 and 896.6875. An earlier version of this page said that fc_ota and front_array were extracted in that run; the configuration had no layout keys then, so they were not.

## Where a conversion's time goes

The normal conversion of `make convert VIN=0.23` at tt (commit 8130151, run alone, `rusage all`) took 6,066 time points, 1,616 of them rejected, and 30,952 Newton iterations, so about five iterations a point:

| Part | Share of the transient |
|---|---|
| Device load | 74% |
| Matrix factor | 11% |
| Matrix solve | 3% |
| Truncation error | 2% |

The load is spent on 1,392 transistors, 918 of them in 180 kit logic cells, and every one is loaded at every iteration. The time points sit at the clock edges: about 300 in the 20 ns after each edge, at 20 to 70 ps a step, and 25 in each quiet 250 ns, where the 10 ns step limit holds. So the cost of a conversion is the number of edges that its gates make in those 20 ns, one after another. The hold interlock's three delay cells in each path made a sixth of them (`doc/failures/hold-delay-time-steps.md`), and one `rcdelay` each way in their place cut the same conversion to 25,673 iterations and 5,252 time points. The same deck run a second time alone took 199 s of analysis against 132 s, so only iterations and time points compare between runs.

Three settings were tried on test-mode conversions at slow with the hold interlock's delay cells still in place (commit 8130151, fc_ota and front_array extracted):

| Setting | Iterations, mid tap with offset code 16 | CPU against the bench's setting | Shift from the reference |
|---|---|---|---|
| gear, `xtrtol=3` (the bench's) | 39,414 | | 0 in the run of e6578ca |
| the same with `itl4=30` | 39,414 | the same | not run |
| the same with `.options bypass=1` | 39,078 | 41% less | -0.64 V: +1/8 LSB at slow and +1/2 LSB at fast (code 128 against 127); -0.40 V: +1/8 LSB at both |

`bypass=1` skips the load of a device whose terminals moved less than reltol times their voltage, which is about 1 mV here, and so holds stale currents in slowly settling nodes. The four bypass conversions of a convergence run that was stopped once -0.64 V at fast had moved by 1/2 LSB are the only ones taken, so it is not used. Raising the iteration limit `itl4` changed nothing, so the rejected points come from the truncation error and not from Newton failing.

Gear with `xtrtol=5` was run on the 7 cases at fast only, against the same references, from a copy of the tree of commit e6578ca with that setting in place of the bench's. It took 23,115 to 24,299 iterations a conversion, about 10% fewer than `xtrtol=3`, and read -0.64 V 1/8 LSB low (127.8125) with the other six cases equal.

## Run times

| Run | Measured | Budget |
|---|---|---|
| One test-mode conversion of 7.2 us, trap with `xtrtol=5`, five runs sharing the cores, schematic, commit 547903d | 137 s of analysis, 19 s a simulated us | 12 s a us |
| Trim bench at three corners together in `.ci/run` of commit 224f900, gear `xtrtol=3` with `chgtol=3e-14`, four conversions at once a corner, nothing beside it | 66.5 to 70.5 minutes | 40 minutes of rounds |
| Whole `.ci/run` of commit 224f900 on 8 cores, nothing beside it | 4307 s | 60 minutes, aim 30 |
| Trim bench at tt alone (`signoff sim`), commit 764d104, gear `xtrtol=3`, six conversions at once, beside two to seven helper runs | 44 minutes of wall time, 142 CPU-minutes for 29 conversions | |
| `rsd_threshold` with D1, three corners together beside 7 or 8 other runs (load 10 to 11), commit 608e897 | 18.9 to 19.3 CPU-minutes a corner | 15 CPU-minutes a corner |
| `flash_threshold` without a reset between trials, load about 10, commit 356b94b | 5.6 to 7.5 CPU-minutes a corner | 15 CPU-minutes a corner |
| Whole `.ci/run` of commit a8dfbb6 on 8 cores, nothing beside it, trim with six conversions at once a corner and a 100-minute time-out | 6058 s, SIGNOFF FAIL: trim fast 97 minutes, tt and slow past the time-out, `rsd_threshold` past its 40 minutes | 60 minutes, aim 30 |
| Whole `.ci/run` of commit 8130151 (the landing run of the last change, as the issue tracker records it; its output was not kept) | 6310 s, passed | 60 minutes, aim 30 |
| `rsd_threshold` with one `rcdelay` each way in the hold interlock, three corners together beside three supply runs, commit b8bfa9c | 8.8 to 9.2 CPU-minutes a corner | 15 CPU-minutes a corner |
| Trim bench in `.ci/run` of commit 3fb5787: gear `xtrtol=5`, one search decision a round, conversions ending 10 ns after CODE, hold interlock on `rcdelay` | 42.5 minutes of wall time, 23 conversions a corner; a search step took 2.5 to 3.5 minutes while the other benches ran and about 2 after | 40 minutes of rounds |
| `rsd_threshold` in the same run | 9.0 to 10.0 CPU-minutes a corner | 15 CPU-minutes a corner |
| Whole `.ci/run` of commit 3fb5787 on 8 cores, nothing beside it | 2613 s, SIGNOFF OPEN | 60 minutes, aim 30 |
| Model bench at tt (`signoff sim`) on the tree of commit 46c8100, 311 block runs two at a time beside three helper runs | 10.6 CPU-minutes for its runs, 17 s of it the model's 1000 instances; 5.5 minutes of wall time | 15 CPU-minutes a corner |
| `make flow`, controller with its own search, two threads, beside other runs | 233 s of wall time, 371 s of CPU | |
| Whole `.ci/run` of commit 49710bf on 8 cores, with the model, the flow and three planted faults, one transient run beside it for 53 minutes | 3619 s, SIGNOFF OPEN: the converter's rows 2910 s, the faults 680 s after them | 60 minutes, aim 30 |
| Trim bench in the same run | 45 to 48 minutes of wall time, 23 conversions a corner | 40 minutes of rounds |
| Model bench in the same run, four corner runs together beside the other benches | 12.0 to 12.3 CPU-minutes a corner, about 15 minutes of wall time | 15 CPU-minutes a corner |
| `rsd_threshold` in the same run | 8.7 to 9.8 CPU-minutes a corner | 15 CPU-minutes a corner |
| The controller's own search on transistors at tt (`make selftrim`), one transient of 149 us, gear `xtrtol=5`, beside the three corners of `make opposite` | 2351 s of analysis, 448,481 iterations | outside CI |

One whole-converter run holds about 0.85 GB, so the trim's four conversions at once a corner hold about 10 GB at three corners. An earlier run with one conversion per code of a round at three corners, eleven at once, was stopped by the kernel's out-of-memory killer.

With 13 to 16 runs sharing the 8 cores in the CI run of a8dfbb6, a trim round of three conversions a corner took 10 to 14 minutes of wall time, against about 5.5 minutes in the tt run with four to seven.

In the CI run of 3fb5787 every bench but the trim had ended about 20 minutes in, and from then on the trim's three searches kept only three of the 8 cores busy until their final conversions. The searches are one after another by the plan (offset, then gain, one conversion a step), so the cores left idle there are where the model and the flow of the next issue can run. The trim's time-out is 90 minutes and that of `rsd_threshold` 40. In the CI run of 49710bf the model bench ran its four corner runs and the flow in the first 16 minutes beside the trim's first rounds, and the planted faults ran only after the trim had ended, so the model bench's rerun for `short_rsd_half` at three corners added 11 minutes at the end.

## Earlier convergence runs

The first convergence run (`make convergence`, typical, schematic, commit 4e66aec) converted the mid tap, T14/T2 and +0.44 V in test mode, with about 20 runs sharing the cores:

| Setting | x, mid tap | x, T14/T2 | x, +0.44 V | Largest shift | CPU for one conversion |
|---|---|---|---|---|---|
| reference: gear, reltol=1e-4 | 524.6875 | 896.3125 | 797.9375 | | 1662 to 1716 s |
| gear, reltol=1e-3 (trtol 1) | 524.6875 | 896.3125 | 797.9375 | 0 | 964 to 982 s |
| trap, reltol=1e-3, xtrtol=5 | 524.8125 | 893.9375 | 832.0625 | 34.1 LSB | 368 to 415 s |

Trap with `xtrtol=5` stepped over the start of a comparator's regeneration and gave +0.44 V a flash digit of 3 in place of 2, so it is not used. Gear with `xtrtol=3` matched the reference on the same three cases at typical and to 1/8 LSB at slow (commit 584957e).

A later run on the circuit of commit 23c3053 tried a looser charge tolerance:

| Setting | Corner | x, mid tap | x, T14/T2 | x, +0.44 V | Largest shift |
|---|---|---|---|---|---|
| reference: gear, reltol=1e-4 | tt | 524.6875 | 897.1875 | 797.9375 | |
| gear, `xtrtol=3`, `chgtol=1e-13` | tt | 524.8125 | 897.1875 | 797.9375 | 1/8 LSB |
| gear, `xtrtol=3`, `chgtol=3e-14` | tt | 524.6875 | 897.1875 | 797.9375 | 0 |
| reference: gear, reltol=1e-4 | slow | 524.6875 | 897.3125 | 798.0625 | |
| gear, `xtrtol=3`, `chgtol=1e-13` | slow | 524.6875 | 897.5625 | 798.5625 | 0.5 LSB |
| gear, `xtrtol=3`, `chgtol=3e-14` | slow | 524.6875 | 897.3125 | 798.0625 | 0 |
| gear, `xtrtol=3` | slow | 524.6875 | 897.3125 | 798.0625 | 0 |

`chgtol=3e-14` passed those three cases and was used, but a conversion of about -0.6 V at slow that they did not contain came out 7 LSB high with it, because gear stepped over the -0.5 V flash comparator's regeneration (`doc/failures/chgtol-skipped-regeneration.md`). Neither looser tolerance is used now. In a copy of the `rsd_threshold` deck at tt, `chgtol=1e-13` moved one threshold from 18.75 to 106.25 mV, so the threshold decks keep the default too.

## Opposite-sign trim

`make opposite` runs the trim bench with -20 mV and -3% injected (the bench `opposite` of `records/kunpipe.toml`, the front MDAC extracted as in CI), outside CI. On the tree of commit db0b052, whose circuit and controller are those of the CI run of 49710bf, gear with `xtrtol=5`, it gave:

| Corner | Offset code | Ref2 code | Flash digit at T14/T2 | Offset after trim | Gain error after trim | Largest code error | Model against transistors |
|---|---|---|---|---|---|---|---|
| tt | 50 | 51 | 3 in every conversion | 0.31 LSB | 0.13 LSB | 1 LSB | 1 LSB |
| slow | 51 | 51 | 3 in every conversion | 0.19 LSB | 0.27 LSB | 0 LSB | 0 LSB |
| fast | 50 | 50 | 3 in every conversion | 0.19 LSB | 0.00 LSB | 1 LSB | 0 LSB |

The earlier runs (commits a4d1807 and 27b699f, gear with `xtrtol=3`) found codes 51/51 at tt and slow and 51/50 at fast, with at most 0.31 LSB of offset, 0.27 LSB of gain error and 1 LSB of code error.

## The controller's own search on transistors

`make selftrim` runs the controller's own search once on the transistor-level converter at tt in one transient of 149 us, with the trim bench's 20 mV and 3% injected, START high from reset and CAL raised with CAL_SEL 0 2.2 us after the first clock edge. On the tree of commit db0b052 (gear with `xtrtol=5`, 2351 s of analysis, 448,481 iterations) it loaded offset code 12 and Ref2 code 12, the codes that the Python search of the trim bench found at tt in the CI run of 49710bf. CAL_DONE rose 128.8 us after CAL, six cycles later than from idle, because the search waited for the conversion that START had running. An earlier run of the same deck raised CAL 30 ns after reset, before any clock edge, and the controller took it as a level held through reset and started no search, as it is meant to.
