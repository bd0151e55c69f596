# Flash comparators misread the T14/T2 pair

With the offset injected the other way, the +0.5 V flash comparator called T14/T2 low in every gain-search conversion, and the trim stopped on its check that the flash digit is 3 there (design review, R21). A traced conversion of +0.23 V at typical, schematic, at commit 547903d showed the same comparator deciding high for an input 0.25 V below its threshold.

## Cause

Three faults added up.

- The strobe kicks its inputs. At the strobe, T3 rose by 77 mV and AINN by 26 mV in that trace. The six comparators all kick AINP and AINN, which then held only about 0.25 pF once the front array's top plates had opened, while each tap feels two comparators on its 0.52 pF. The kick also depends on the gate level, so it does not cancel between the pair's inputs.
- The comparators' output latches lost their decision at reset (`comparator-reset-flip.md`) and after their window (`strobe-past-window.md`).
- The searches that measured the thresholds ran with too coarse a time step and resolved some comparators the wrong way (`comparator-timestep.md`). Threshold figures measured before that fix are not kept.

## Fix

- The input multiplexer carries 4.5 pF on each output (`input_mux`), so the kicks on AINP and AINN are small against the thresholds. A first attempt with 1.25 pF left the outer comparators tens of millivolts off, and tripling the taps' decoupling with it made them worse.
- The comparators' latches are gated by their clock, and every strobe ends with its window.
- `flash_threshold` searches each comparator's flip point inside the front end at every corner, against a project row of 40 mV. Whether the row holds is in the README's results; where it misses, `signoff/pending` says so.
