# Summing-node hold overlapped the amplify switches

The RSD summing nodes are held at VREFN while the stage is idle and reset in every non-overlap (R19). On the landed converter (commit aa3cf2c), traced at half supply, HOLD fell only 0.07 ns (fast) and 0.14 ns (slow) before AA rose, and rose 0.06 to 0.10 ns before AA or BA fell. The hold switch and an amplify switch then conducted together at the start and the end of each amplify phase, and the sampled top plates saw the hold level for the overlap.

## Cause

HOLD (an o21ai_1 of P1, P2 and RUN_P) and the amplify enables AA and BA (and2_2 of a phase and the controller's enable) switch on the same phase edges. Nothing ordered the two, so only the difference between one gate stage and two separated them, and on the falling phase edge the faster o21ai returned HOLD before the and2 had let go.

## Fix

`netlist/rsd_stage.spice` interlocks the three gates. AA and BA are and3b_2 gates that also take HOLD through three dlygate4sd3_1 cells, so they close only after HOLD has fallen. HOLD is a nor2b_1 of the o21ai's output and of AA or BA through three more delay cells, so it rises only after both have fallen. The falls of AA and BA still follow P1 and P2 alone, so the RSD windows end where they did.

The supply bench saves HOLD with the strobes, and `kunpipe/strobes.py` prints every gap at half supply and the smallest as `hold_gap_ns`, which the `hold_gap` row holds to at least 0.5 ns. That covers the 10 to 90% edges of the two gates of each pair together at the slow corner (at most 0.29 ns, HOLD falling in 0.12 ns and AA rising in 0.17 ns, or AA falling in 0.09 ns and HOLD rising in 0.20 ns), so one switch is off before the other starts to conduct. Two delay cells in each path gave 0.74 ns at the fast corner in a deck of the stage's gating alone, which left too little margin over that limit.

Only edges from the release of RESET_N on are measured. Before it the controller's outputs are unknown, and at the fast corner they briefly enabled the stage at the start of the run. BA closed for 0.25 ns, less than the delay chain, so HOLD returned as BA fell. No conversion runs then, and the reset that follows holds the summing nodes again.

The supply bench (schematic, front MDAC extracted, the interlock of commit 9aaa36b) gave these gaps. The fast run was repeated at commit b29ede6 with RESET_N in the record.

| Corner | HOLD falls to AA or BA rises | AA or BA falls to HOLD rises | Strobe margin |
|---|---|---|---|
| tt | 1.356 ns | 1.401 ns | 4.157 ns |
| slow | 1.212 ns | 1.284 ns | 4.567 ns |
| fast | 1.053 ns | 1.079 ns | 2.731 ns |

A deck of the stage's gating alone, driven by clockgen at the fast corner, read the old gating with this measurement as 0.063 to 0.070 ns from HOLD's fall to the amplify switch's rise and -0.047 to -0.042 ns from its fall to HOLD's rise, and its RSD window ends 3 ps earlier than the new gating's. The smallest strobe margin is still the flash's 2.731 ns at fast, as on the landed converter.

Each path's three delay cells have since been replaced by one `rcdelay` with `l=20`, because they cost a sixth of every conversion's time steps (`doc/failures/hold-delay-time-steps.md`). Each gap is now read less the two time steps in which its edges cross, so a coarse step can only shrink it. The supply bench of commit b8bfa9c (`signoff sim signoff/kunpipe.toml supply`, one corner a run, fc_ota and front_array extracted) gave:

| Corner | HOLD falls to AA or BA rises | AA or BA falls to HOLD rises | Shortest hold in a non-overlap | Strobe margin |
|---|---|---|---|---|
| tt | 1.372 ns | 2.124 ns | 3.53 ns | 4.155 ns |
| slow | 2.142 ns | 3.477 ns | 4.34 ns | 4.568 ns |
| fast | 1.045 ns | 1.670 ns | 2.85 ns | 2.730 ns |
