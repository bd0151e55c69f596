# kunpipe

kunpipe is a 10-bit, 100 kS/s fully differential cyclic ADC hard macro for SKY130 (sky130A). It runs from a 1.8 V supply, takes a 1 MHz clock and a 0.8 V reference from the bench, and converts in 10 clock cycles. A 2.5-bit flash and a gain-4 front MDAC resolve the first two bits, and one 1.5-bit redundant-signed-digit (RSD) stage, reused seven times, and a final comparator resolve the rest. Both stages take their reference from the half-reference buffer Ref2. A production trim sets the front offset DAC and the Ref2 trim by successive approximation against taps of the converter's own ladder, so the gain after trim is tied to the ladder and not to capacitor ratios.

```
            VREFP VREFN
               |    |
           +---v----v---+  T1..T15, VCM, S2..S64
           |   ladder   |------------------------------+
           +------------+                              |
VINP,VINN  +-----------+  AINP,AINN  +-------+  Df     |
---------->| input_mux |--------+--->| flash |---+     |
 T8, T14/T2+-----------+        |    +-------+   |     |
                                |                v     v
                                |    +------------------+  FOUT  +-----------+  HI,LO,FQ
                                +--->| front MDAC (x4)  |------->| RSD stage |---------+
                                     | front_array, OTA |        | x2, 7 uses|         |
                                     +------------------+        +-----------+         |
                                              ^  VR2                  ^ VR2            |
                                           +--+-------+---------------+                |
                                           |   ref2   |<- TRIM[5:0]                    |
                                           +----------+                                v
CLK --> clockgen --> P1, P2, P1E, P2E --> switch gating     +-------------------------------+
                                                           | controller (SystemVerilog)    |--> CODE, FINE,
RESET_N, START, CAL, CAL_SEL, TRIM_* ---------------------->| cycles, digits, code, trim    |    DONE, TRIM_*_Q
                                                           +-------------------------------+
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 49710bf, on 2026-12-22, with an empty HOME and one other run beside it for its first 53 minutes (the controller's own search on transistors, `make selftrim`). It took 3619 s. Every bench that uses fc_ota or front_array simulated their C-only extraction, and every other block its schematic. Both drawn cells ended SIGNOFF PASS in their own configurations (DRC, LVS and one row each), and the converter's configuration ended SIGNOFF OPEN: every row that the run did not meet stands in `signoff/pending` with its reason. `doc/datasheet.md` is the user guide, with the trim procedures, offset and gain after trim at each corner, the model's linearity and noise and its plots.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Largest code error at the 8 inputs after trim (transistors) | 1 LSB | 1 LSB | 1 LSB | 2 LSB |
| Offset after trim (transistors) | 0.19 LSB | 0.06 LSB | 0.31 LSB | 1 LSB |
| Gain error after trim (transistors) | 0.00 LSB | 0.53 LSB | 0.53 LSB | 2 LSB |
| Model against transistors at the 8 inputs | 1 LSB | 1 LSB | 1 LSB | 1.5 LSB at tt |
| Supply current (transistors) | 138.3 uA | 102.7 uA | 184.2 uA | 240 uA at tt |
| DNL yield after trim, 1000 instances (model) | 100% | 100% | 100% | 99% |
| INL yield after trim, 1000 instances (model) | 100% | 100% | 100% | 99% |
| Gain error within 2 LSB after trim, 1000 instances (model, project row) | 99.3% | 99.8% | 92.3% | 99% |
| SNDR at -1 dBFS (model) | 59.1 dB | 59.0 dB at 85 C | 57.9 dB | 57 dB at slow, 85 C |
| `rsd_threshold` (schematic) | 10.3 mV | 42.0 mV | 19.0 mV | 50 mV |
| Strobe margin, hold gap (schematic) | 4.12, 1.38 ns | 4.57, 2.10 ns | 2.73, 1.02 ns | 1, 0.5 ns |

The trim found offset code 12 at every corner and Ref2 code 12 (tt, slow) and 10 (fast). The controller's flow routes with no violation and no hold miss, and misses setup at both library corners on the switch enables (`doc/flow.md`). The model's gain-error yield misses at fast because of noise on the gain search's single readings, most of it from Ref2 (`doc/failures/vr2-noise-gain-trim.md`).

The 200-sample capacitor-ratio run of the model bench at tt (extracted array) gave these sigmas, beside the kit's mismatch coefficient of 0.47% over the square root of the area in um2:

| Ratio | Measured sigma | From the kit's coefficient |
|---|---|---|
| Front DAC unit over the feedback unit (six) | 0.050 to 0.057% | 0.062% for 20 sub-units of 2.4 by 2.4 um, about 0.057% with the routing coupling |
| Front half unit over half the feedback unit (twelve) | 0.061 to 0.068% | 0.076% for 10 sub-units against 20, less with the coupling |

All rows of the converter's configuration, as the run printed them (signoff calls every run "on the schematic"; the rows marked extracted layout and every bench that contains the front MDAC ran with it extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Corrected code at 8 DC inputs within plus and minus 0.75 V, after trim, largest error (transistors, typical) | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Corrected code at 8 DC inputs within plus and minus 0.75 V, after trim, largest error (transistors) | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Offset after trim without averaging, from 20 mV injected at the input and 3% on Ref2 (transistors) | at most 1 | 0.3125 | LSB | fast | 0.0625 | 0.3125 | met on the schematic |
| Gain error after trim without averaging, from 20 mV injected at the input and 3% on Ref2 (transistors) | at most 2 | 0.53333 | LSB | slow | 0 | 0.53333 | met on the schematic |
| Front OTA DC gain (extracted layout) | at least 66 | 69.553 | dB | fast | 69.553 | 75.423 | met on the schematic |
| Front OTA phase margin in its feedback network (extracted layout) | at least 55 | 86.189 | deg | fast | 86.189 | 87.035 | met on the schematic |
| Front residue error 400 ns into the amplify phase, from its final value (extracted layout) | at most 2 | 1.3975 | mV | slow | 0.0811 | 1.3975 | met on the schematic |
| Supply current at 100 kS/s (transistors, typical) | at most 240 | 138.25 | uA | tt | 138.25 | 138.25 | met on the schematic |
| Supply current at 100 kS/s, stretch (transistors, typical) | at most 160 | 138.25 | uA | tt | 138.25 | 138.25 | met on the schematic (stretch) |
| Front OTA common-mode loop phase margin | at least 45 | 84.594 | deg | slow | 84.594 | 85.38 | met on the schematic |
| RSD OTA phase margin in its feedback network | at least 45 | 84.139 | deg | fast | 84.139 | 85.162 | met on the schematic |
| RSD OTA common-mode loop phase margin | at least 45 | 83.972 | deg | slow | 83.972 | 84.752 | met on the schematic |
| Ref2 phase margin with its decoupling and DAC load | at least 45 | 58.105 | deg | fast | 58.105 | 66.481 | met on the schematic |
| Bias current after supply ramps, over its operating-point value | at least 0.95, at most 1.05 | 1 |  | slow | 1 | 1 | met on the schematic |
| Largest stage output common-mode error from T7 at the first amplify phase after a 1 us supply ramp and reset | at most 10 | 6.3305 | mV | slow | 1.4913 | 6.3305 | met on the schematic |
| Natural offset at the converter input, 3 sigma about the mean, so that 20 mV injected stays inside the offset DAC range | at least -8, at most 8 | 7.067 | mV | tt, 3sigma of 30 samples | -5.5208 | 7.067 | met on the schematic |
| Natural error of VR2 and the gain path, 3 sigma about the mean, so that 3% injected stays inside the Ref2 trim range | at least -1.3, at most 1.3 | 0.85076 | % | tt, 3sigma of 30 samples | -0.84026 | 0.85076 | met on the schematic |
| Comparator offset, 3 sigma about the mean, inside the flash's 100 mV redundancy | at least -30, at most 30 | -21.508 | mV | tt, 3sigma of 30 samples | -21.508 | 17.025 | met on the schematic |
| Instances of 1000 with DNL within 0.8 LSB after trim (model) | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic |
| Instances of 1000 with INL within 1.5 LSB after trim (model) | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic |
| SNDR, -1 dBFS sine near 45 kHz, with kT/C noise and .noise estimates (model, slow corner at 85 C) | at least 57 | 58.998 | dB | slow temp=85 | 58.998 | 58.998 | met on the schematic |
| SNDR, stretch (model, slow corner at 85 C) | at least 59 | 58.998 | dB | slow temp=85 | 58.998 | 58.998 | missed on the schematic (stretch) |
| Model against transistors on the trimmed code at the 8 inputs (typical) | at most 1.5 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Self-checking controller bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations from the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | -1.7131 | ns | tt | -1.7131 | -1.7131 | missed |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.5161 | ns | tt | 0.5161 | 0.5161 | met |
| Worst setup slack, fast corner, 5% derate | at least 0 | -0.0964 | ns | tt | -0.0964 | -0.0964 | missed |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.131 | ns | tt | 0.131 | 0.131 | met |
| Ref2 trim step, 0.15% of Vref within -2% and +5%, mean over codes 0 to 32 and 32 to 63 | at least 0.147, at most 0.1575 | 0.15141 | % | fast | 0.15141 | 0.15243 | met on the schematic |
| VR2 error at the end of each amplify phase under the switched DAC load | at most 0.15 | 0.0632 | mV | tt | 0.0064 | 0.0632 | met on the schematic |
| Comparator decision at 1 mV overdrive | at most 5 | 1.3743 | ns | slow | 0.596 | 1.3743 | met on the schematic |
| Largest error of a flash comparator's threshold inside the front end, kickback and timing included | at most 40 | 1.5625 | mV | tt | 1.5625 | 1.5625 | met on the schematic |
| Largest error of an RSD comparator's threshold inside the stage, from plus or minus 0.2 V | at most 50 | 41.969 | mV | slow | 10.338 | 41.969 | met on the schematic |
| RSD OTA DC gain in its feedback network over plus and minus 0.7 V of output difference | at least 72.4 | 66.312 | dB | fast | 66.312 | 72.83 | missed on the schematic |
| Smallest margin of a comparator strobe to its window's edges at the switch gates | at least 1 | 2.7258 | ns | fast | 2.7258 | 4.5673 | met on the schematic |
| Smallest gap at half supply between the RSD summing-node hold and the amplify switches AA and BA at their gates, in either order, less the two time steps in which its edges cross. 0.5 ns covers the 10 to 90% edges of the two gates of each pair together at the slow corner (at most 0.29 ns), so one switch is off before the other starts to conduct | at least 0.5 | 1.0204 | ns | fast | 1.0204 | 2.0966 | met on the schematic |
| Front DAC unit over the feedback unit, sigma over the mismatch samples | at most 0.06 | 0.056285 | % | tt, sigma of 200 samples | 0.056285 | 0.056285 | met on the schematic |
| Largest error of the -0.8 and +0.8 V stage residues at the first amplify phase after the supply ramp | at most 20 | 5.7772 | mV | fast | 1.1296 | 5.7772 | met on the schematic |
| Instances of 1000 with gain error within 2 LSB after trim, noise on every search reading (model) | at least 99 | 92.3 | % | fast | 92.3 | 99.8 | missed on the schematic |
| input_mux on-resistance over 0.5 to 1.3 V | at most 1000 | 608.41 | ohm | slow | 205.92 | 608.41 | met on the schematic |
| Non-overlap between P1/P1E and P2/P2E | at least 3 | 4.6581 | ns | fast | 4.6581 | 8.2607 | met on the schematic |
| Main ladder mid-tap resistance | at most 40000 | 36304 | ohm | slow | 29021 | 36304 | met on the schematic |

## Set-up

`signoff` is a tool that this project needs: it is installed on the machine and judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. On a machine with ngspice, Icarus Verilog, Magic and signoff, these two commands run the sign-off of all three configurations and the tests:

```
make signoff
make test
```

To see the converter work first, `make convert VIN=0.23` converts one input (in volts, differential) at typical with mid-scale trim codes on the transistor-level converter and prints the code beside the ideal one. It takes about 2 minutes of CPU.

`.ci/run` does both sign-off and tests from a clean clone, installs what it uses, and prints `signoff/pending`, the list of everything that is not met or not built yet. More make targets run what CI does not: `make convergence` (the solver check), `make opposite` (the trim with -20 mV and -3% injected, at every corner), `make crossings` (`doc/crossings.rst`), `make selftrim` (the controller's own search on the transistor-level converter at typical), `make powerup` (Ref2's settling after a supply ramp at trim codes 0, 32 and 63, which sets the wait before the first conversion in `doc/datasheet.md`) and `make plots` (the datasheet's plots from a sign-off run's model files, with `RUN` naming the run). `doc/simulation.md` records their results, the solver settings and the run times. `make flow` runs the controller's OpenROAD flow alone (`doc/flow.md`).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.7 to 1.9 V |
| VDDD, VSSD | supply | clock generator, switch drivers and controller |
| VINP, VINN | input | differential input, common mode 0.9 V, full scale plus and minus 0.8 V |
| VREFP, VREFN | input | 1.3 V and 0.5 V, at most 1 ohm with 100 nF at the pins |
| CLK | input | 1 MHz, a conversion takes 10 cycles |
| RESET_N | input | asynchronous reset, low active, restores both trim codes to 32, drops a TRIM_LOAD still waiting for its conversion to end and ends the controller's own trim search |
| START | input | converts continuously while high, ignored while the controller's own trim search runs |
| CAL | input | test mode: three more RSD cycles and FINE[2:0]. CAL low selects the input |
| CAL_SEL[1:0] | input | with CAL high: 0 the controller's own trim search (see Automatic trim), then the mid tap T8/T8, 1 the mid tap T8/T8, 2 the taps T14/T2, 3 the input, each converting in test mode |
| TRIM_OFFSET[5:0], TRIM_REF[5:0] | input | trim codes, mid-scale 32 |
| TRIM_LOAD | input | rising edge captures TRIM_OFFSET and TRIM_REF, with CAL low or high. The codes take effect as described in the trim procedure |
| CODE[9:0] | output | corrected code, published one cycle after the last decision |
| FINE[2:0] | output | eighths of an LSB below CODE in test mode |
| DONE | output | high for one cycle when a new code is published |
| CAL_DONE | output | high from the end of the controller's own trim search until CAL falls or CAL_SEL leaves 0 |
| TRIM_OFFSET_Q[5:0], TRIM_REF_Q[5:0] | output | trim codes in use, for the microcontroller to store. They hold at the temperature and supply at which the trim ran, so run the trim again where those differ (`doc/datasheet.md`) |

## Layout

The front MDAC's two cells are drawn by Magic scripts from the kit's device generators, and `make layout` builds their GDS. Each has its own configuration of kind analog with one row on the block alone, and `signoff/kunpipe.toml` simulates both from their C-only extraction, so the converter's benches run with the front MDAC extracted.

| Cell | Script | Configuration | Matching | Picture |
|---|---|---|---|---|
| front_array | `layout/front_array.tcl` | `signoff/front_array.toml` | 13 rows of 24 MIM sites, P and N rows alternating with each N row the P row opposite it turned through 180 degrees, a dummy row between channel pairs and a ring of dummies, every unit routed with the same coupling to its summing node | `doc/front_array.png` |
| fc_ota | `layout/fc_ota.tcl` | `signoff/fc_ota.toml` | input pair interleaved P N N P N P P N, sinks and loads interleaved, guard rings around each row | `doc/fc_ota.png` |

`make array-ratios` extracts the array and prints each unit's capacitance to its summing node, coupling included, and its ratio to the feedback unit.

![front_array](doc/front_array.png)

![fc_ota](doc/fc_ota.png)

## Timing of the decisions

Every comparator strobes inside a window that opens when an early phase falls and closes when its late phase falls. When the window opens, the sampling capacitors' top plates are already open, so a strobe's kick cannot reach the sample. Until it closes, the front MDAC still tracks its input and the RSD amplifier still holds its residue in closed loop.

| Edge | Typical | Slow | Fast | Source |
|---|---|---|---|---|
| Early to late fall (window) | 9.0 ns | 11.8 ns | 7.2 ns | `clock_overlap`, `early_ns`, schematic |
| Non-overlap | 6.0 ns | 8.3 ns | 4.7 ns | `clock_overlap`, `gap_ns`, schematic |

The flash strobes about 4 ns and the RSD comparators about 4.5 ns into the window, and both strobes end when the window closes. Each RSD set takes its decisions through two latches of its own that close while the set amplifies, so a decision strobed for the other set never reaches the DAC of the set still amplifying. The RSD summing nodes are reset in every non-overlap, and that hold is interlocked with the amplify switches: AA and BA close only after HOLD has let go, and HOLD returns only after both have opened, with about 1 ns between them at every corner (`hold_gap`). The RSD comparators read the front residue for D1 through switches four times `tgate` that conduct from the start of c0 P2, and their own stage's output for D2 to D7 through switches sixteen times `tgate`, so a strobe's kick drains before the decision forms. The comparators' output latches only follow the regenerating nodes while their clock is high.

## Trim procedure

The trim runs in test mode (CAL high), one conversion per search step, with no averaging.

1. Set CAL_SEL to 1 so that both converter inputs read the mid tap T8. Search TRIM_OFFSET from its most significant bit down so that the continuous code x = CODE + (FINE + 0.5)/8 crosses 512, then keep whichever of the two final codes reads nearer 512. A higher code raises x.
2. Set CAL_SEL to 2 so that the inputs read T14/T2 (+0.6 V). Search TRIM_REF the same way so that x(T14/T2) - x(T8) reaches 384. A higher code raises VR2 and lowers the span.
3. Load each new code with a rising edge on TRIM_LOAD, and read the codes in use back on TRIM_OFFSET_Q and TRIM_REF_Q.

While no conversion runs, a change of CAL or CAL_SEL and a new pair of codes from TRIM_LOAD take effect at once. A conversion holds its settings from the rising CLK edge that launches it until its last decision is read, which is the rising edge into c5 (5 us after the launch) in normal mode and the falling edge in c6 (6.5 us after it) in test mode. A change given in that window waits for that edge, so no conversion ever sees two settings. A TRIM_LOAD edge in the window is not lost, because the codes on the pins at the edge are kept and applied at the last decision. After the last decision, changes take effect at once again.

In continuous conversion (START held high), a change given while a conversion holds its settings first reaches the DONE of the following conversion, which is the second DONE after the change. That conversion is launched 5 us (normal) or 3.5 us (test) after the change took effect.

Allow 2 us between the moment a new selection takes effect and the launch edge of a conversion that must read the new taps, or discard that conversion. The hold capacitors on the converter inputs pull the selected taps when the selection changes, and the taps recover through the main string with a time constant of about 145 ns at slow (`doc/failures/tap-settling.md`). The trim bench sets its pins in reset and just after it, while no conversion runs, about 2 us before its first clock edge.

The trim bench (`python3 -m kunpipe.trim`, the bench `trim` of `signoff/kunpipe.toml`) runs this procedure on the transistor-level converter with 20 mV injected at the input_mux outputs and Ref2's output raised by 3%. It takes one search decision a round, one conversion each, and then converts the 8 inputs, both ends of full scale and the mid tap in parallel. `make opposite` runs the same procedure with -20 mV and -3% injected, outside CI (`doc/simulation.md`). Every conversion of the bench fails with its own message if a flash comparator decides against more than 40 mV of overdrive at its strobe.

## Automatic trim

The controller can run both searches of the trim procedure itself. Raise CAL with CAL_SEL at 0. The controller takes the request through a two-stage synchroniser, waits for a conversion in progress to end, and then searches the offset DAC with both inputs on the mid tap T8 and Ref2 at code 32. It then searches the Ref2 trim with the inputs on T14/T2 and the offset code it found. Each search makes the decisions of the procedure above: six trials from the most significant bit down, then the nearer of the final pair, the lower code on a tie. x is taken to 1/8 LSB from CODE and FINE, and the span is measured from x(T8) of the kept offset code as the offset search read it. Every trial is one test-mode conversion, launched on the second rising CLK edge after the inputs or the trim code moved, so the taps and VR2 get 2 us at 1 MHz before the front samples. CODE, FINE and DONE show each of these conversions.

When both codes are in use, CAL_DONE rises and TRIM_OFFSET_Q and TRIM_REF_Q show the codes for the microcontroller to store. They stay in use after CAL falls, until the next TRIM_LOAD edge or reset. A search that refuses all six trials converts code 0 as well, which adds one conversion.

| Event | Rising CLK edge after CAL rises | Time at 1 MHz |
|---|---|---|
| search starts, trial codes 32 and 32 in use | 3 | 3 us |
| first conversion launched | 5 | 5 us |
| each further conversion launched | 10 after the previous one | 10 us |
| CAL_DONE rises, 12 conversions | 123 | 123 us |
| CAL_DONE rises, code 0 read in one or both searches | 133 or 143 | 133 or 143 us |

| Input during the search | Effect |
|---|---|
| CAL falls or CAL_SEL leaves 0 | the search ends at the third rising CLK edge after it with CAL_DONE low, no further conversion is launched, and the codes in use then stay |
| RESET_N low | the search ends with CAL_DONE low and both codes return to 32 |
| START | ignored |
| TRIM_LOAD | ignored, the search's codes stay in use until the next TRIM_LOAD edge after the search ends |

CAL held high with CAL_SEL at 0 through reset starts no search. To run the search again, or after such a reset, take CAL low for at least two CLK cycles and raise it again. With CAL high and CAL_SEL at 0 after CAL_DONE, START converts the mid tap in test mode.

## Files

| Folder | Contents |
|---|---|
| cells/ | the leaf blocks, one SPICE subcircuit a file |
| netlist/ | the parents: flash, front MDAC, RSD stage, comparator strobes and the top level |
| rtl/ | the controller and its ngspice co-simulation wrapper |
| benches/ | ngspice decks and the controller's Icarus testbench |
| kunpipe/ | code correction, trim search, trim bench, RSD threshold searches, strobe and hold margins, convergence run, array ratios, the model of errors and noise with its bench, the controller's flow script, the datasheet plots |
| flow/ | the controller's OpenROAD design configuration, constraints and timing script |
| layout/ | the Magic scripts of the drawn cells, fc_ota and front_array, and their picture scripts |
| signoff/ | the sign-off configurations (the converter, and one for each drawn cell), the specification's limits and the pending list |
| records/, crossings/ | configurations of the runs kept outside CI: convergence, the opposite-sign trim, the controller's own search on transistors, Ref2's power-up, one conversion, and the crossings |
| doc/ | the datasheet and its plots, the design review, the crossings, simulation time and solver settings, the controller's flow, the layout pictures and a note for each design failure |
| tests/ | tests of the Python code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
