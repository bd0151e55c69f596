# Threshold searches ran past their time

In the last clean-clone CI run, `flash_threshold` and `rsd_threshold` timed out at their 30 minutes at every corner while the trim bench shared the cores. On this machine, with eight to ten runs sharing the eight cores, the flash deck of commit bcf5945 took 20 min 48 s at tt for its 36 trials.

## Cause

Each trial simulated far more than the decision it read. The flash trial ran 620 ns from an operating point with the clock low. Of its 652 time points, 222 fell around the clock's rise at 50 ns, which moves nothing in that deck but the clock generator and the strobe logic, and about 200 fell in c0 P2 after the strobe, before the decision was read at 610 ns. The RSD trials ran 1.6 us or 2.1 us and crossed four or five clock edges, where each edge costs about 300 time points with gear and `trtol=1`. Every trial also re-read the deck after `alterparam`.

## Fix

Each trial now starts from an operating point in the phase just before the deciding edge and stops 15.5 to 16 ns after it, where the decisions are read. The output latches take no input once the strobe has fallen, so a later read gives the same decision. Each deck checks that the strobe has ended at least 1 ns before the read and that every decision has resolved, and prints no figure otherwise.

- The flash trial starts in c0 P1 with the clock high and runs 36 ns through one edge, about 280 time points.
- The RSD trial starts in c0 P2 with set A tracking the front residue. It runs through two edges for set A and the final comparator and through three for set B.
- The input moves by `alter` on sources in series with the common mode, so no parameter needs re-expansion.
- The flash deck asks for KLU. The RSD deck does not: with KLU, some of its trials took four to ten times as many Newton iterations as with Sparse, depending on the operating point and the input.

Single trials traced against the old decks followed them within 0.5 mV at the flash inputs and taps and within 0.3 mV at the RSD output, through each strobe. At tt the new flash deck gave the old deck's six figures exactly, since every trial decided the same way.

The RSD searches now span 160 mV each side of the nominal threshold in seven steps, where they spanned 80 mV in six. The resolution stays 2.5 mV, and the set A thresholds at tt, which lie beyond 80 mV, are found rather than clipped at the window's edge. Both decks count the searches that never saw both decisions, since such a figure is only a lower bound.

On this machine, with eight to ten runs sharing the cores, `flash_threshold` took 9 min 45 s at tt, 9 min 5 s at slow and 10 min 38 s at fast, and `rsd_threshold` took 18 min 11 s, 18 min 56 s and 19 min 53 s. The slow and fast flash runs used earlier versions of the deck that set the input between trials by `alterparam` or by `alter` without `reset`, and the tt run of each version gave the same figures. The flash bench's `minutes` is now 20. The RSD bench keeps 30, which leaves it only about half again its time on this machine, so it may still run out of time when the trim bench shares the cores in CI.

## Time of one flash trial

Beside the trim bench in CI the flash deck above still took about 20 minutes of wall time a corner. One trial at tt, run by hand with ngspice's `rusage` on this machine, spent its time as follows.

| Part | CPU | Share |
|---|---|---|
| Re-expansion and parsing after `reset` | 2.1 s | 14% |
| Operating point (100 failed direct iterations, then gmin stepping, 278 iterations) | 2.3 s | 16% |
| Transient (254 accepted and 100 rejected time points, 1670 iterations) | 10.4 s | 70% |

The transient is the largest part, but its time points gather at the clock's fall, the strobe's regeneration and the phase's end, which the figure needs. The 20 ns before the fall cost only 14 points, and `itl4=40` left the rejected points as they were, since they come from the truncation error and not from Newton failures. The deck keeps gear, `trtol=1` and the default chgtol, and three changes remove the rest.

- The transient stops 1.5 ns after the strobe has ended, where it stopped 5.5 ns after. The first trial still runs to 36 ns and sets the stop of the others from its own strobe. This removed 12% of the transient iterations.
- The operating point goes straight to gmin stepping (`noopiter`). The direct solve failed at every trial of the old deck at tt and at fast (36 of 36), and ngspice's gmin stepping starts from zero node voltages and states, so the operating point is found the same way as before.
- For that reason the trials need no `reset`, and the deck is expanded once.

At fast, with 8 cores loaded to about 10, the old deck took 7.8 CPU-minutes and the new one 5.6, with every trial's strobe end equal to the old one's and every decision on the same side. At tt 35 of 36 strobe ends were equal and one moved by 0.6 ps. The slow run took 7.5 CPU-minutes and the tt run 6 min 51 s of wall time. All three corners gave 1.5625 mV, as the old deck did, and a read margin of at least 1.49 ns. The bench's `minutes` is now 25.
