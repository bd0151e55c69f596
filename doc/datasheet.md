# kunpipe datasheet

kunpipe is a 10-bit, 100 kS/s fully differential cyclic ADC hard macro for SKY130 microcontrollers. It converts a differential input of plus and minus 0.8 V around 0.9 V in 10 cycles of a 1 MHz clock and draws about 138 uA from 1.8 V. A 2.5-bit flash and a gain-4 front MDAC resolve the first two bits, and one 1.5-bit redundant-signed-digit (RSD) stage, reused seven times, and a final comparator resolve the rest. Both stages subtract multiples of the half reference VR2, which the buffer Ref2 makes from the reference pins. A production trim sets the front offset DAC and the Ref2 trim against taps of the converter's own ladder, so the gain after trim is tied to the ladder and not to capacitor ratios. You can run the trim through the pins or let the controller run it.

Every figure on this page names the run that made it and says whether it comes from the model, from the schematic, or from the extracted layout. The converter's benches simulate the drawn front MDAC cells (fc_ota and front_array) from their C-only extraction and every other block from its schematic.

## Block diagram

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

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDDA, VDDD | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Reference | VREFP 1.3 V and VREFN 0.5 V, each at most 1 ohm with 100 nF at the pin |
| Input | differential, common mode 0.9 V, full scale plus and minus 0.8 V (1 LSB is 1.5625 mV) |
| Clock | 1 MHz, one conversion in 10 cycles |

The sign-off corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, high resistors and capacitors) and fast (ff, 1.9 V, 85 C, low resistors and capacitors). The model also runs slow at 85 C for the SNDR.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| VDDD, VSSD | supply | clock generator, switch drivers and controller |
| VINP, VINN | input | differential input |
| VREFP, VREFN | input | reference pins |
| CLK | input | 1 MHz |
| RESET_N | input | asynchronous reset, low active, restores both trim codes to 32 and ends a running search |
| START | input | converts continuously while high, ignored during the controller's own search |
| CAL | input | test mode: three more RSD cycles and FINE[2:0]. CAL low selects the input |
| CAL_SEL[1:0] | input | with CAL high: 0 the controller's own trim search, 1 the mid tap T8/T8, 2 the taps T14/T2, 3 the input |
| TRIM_OFFSET[5:0], TRIM_REF[5:0] | input | trim codes, mid-scale 32 |
| TRIM_LOAD | input | rising edge captures TRIM_OFFSET and TRIM_REF |
| CODE[9:0] | output | corrected code, published one cycle after the last decision |
| FINE[2:0] | output | eighths of an LSB below CODE in test mode |
| DONE | output | high for one cycle when a new code is published |
| CAL_DONE | output | high from the end of the controller's own search until CAL falls or CAL_SEL leaves 0 |
| TRIM_OFFSET_Q[5:0], TRIM_REF_Q[5:0] | output | trim codes in use, for the microcontroller to store. They hold at the temperature and supply at which the trim ran, so run the trim again where those differ (Offset and gain after trim) |

## Power-up

Hold RESET_N low while the supplies ramp. While RESET_N is low, each amplifier's common-mode control node is preset to its bias replica, and both trim codes return to 32.

Ref2's trim DAC takes its cell current from a reference loop whose gate node starts near VDDA after a supply ramp and is pulled down by a small tail current across the gates of all the DAC's cells. Until that node has come down, the DAC carries no current, and VR2 keeps its code-32 value whatever code is loaded. At code 32 the DAC's two halves cancel, so this costs little. At any other code, VR2 misses its trimmed value by the whole Ref2 correction until the DAC has started, 37 to 39 mV at codes 0 and 63 (table). Conversions soon after power-up with another code loaded were seen to fail by the whole trim correction until then, in a transistor-level run of the whole converter reported with issue 20 and not repeated for this page.

The table gives the time after a 1 us supply ramp ends from which VR2 stays within 0.15 mV of its final value, and its largest error from 2 us after the ramp on. The code is held on the trim inputs from the start of the ramp, the reference pins are fed from 1 ohm with 100 nF, and VR2 drives the DAC load (`make powerup`, the bench `ref2_powerup` of `records/kunpipe.toml`, on the circuit of commit 27f7b4e, schematic).

| Corner | Ref2 code | Within 0.15 mV for good from | Largest error from 2 us after the ramp |
|---|---|---|---|
| tt | 0 | 36.2 us | 39.0 mV |
| tt | 32 | 1.0 us | 0.13 mV |
| tt | 63 | 36.3 us | 37.8 mV |
| slow | 0 | 50.2 us | 39.0 mV |
| slow | 32 | 49.0 us | 0.17 mV |
| slow | 63 | 49.5 us | 37.8 mV |
| fast | 0 | 27.5 us | 38.8 mV |
| fast | 32 | 0.8 us | 0.13 mV |
| fast | 63 | 27.5 us | 37.4 mV |

At code 32 and slow, VR2 strays to 0.17 mV from its final value while the DAC starts, so it is within 0.15 mV for good only 49.0 us after the ramp.

Wait at least 51 us after the ramp ends before the first conversion, whatever trim code is loaded: the longest time in the table is 50.2 us (slow, code 0). The 2 us that also cover the ladder taps (below) are enough only at code 32, at tt and fast. Codes restored with TRIM_LOAD can be loaded at any time after reset; convert no sooner than 51 us after the ramp and 2 us after the load.

The controller's own search holds Ref2 at code 32 through its offset search, and launches the first conversion of its gain search no sooner than 65 us after CAL rises, later than the longest time in the table. You can raise CAL 2 us after the ramp ends. The offset search reads near mid-scale, where VR2's 0.17 mV at slow moves x by about 0.01 LSB or less (an estimate, not simulated).

## Conversion

Raise START and the converter converts continuously, one conversion every 10 cycles. CODE is published one cycle after the last decision, and DONE is high for one cycle with each new code. The code is

    code = 511 + 128 Df + sum(k = 1..7) Dk 2^(7-k) + b,  clipped to 0..1023

with the flash digit Df from -3 to 3, the RSD digits Dk from -1 to 1 and the final bit b. In test mode (CAL high) the RSD stage runs three more cycles and FINE[2:0] gives the code to 1/8 LSB, so the trim reads x = CODE + (FINE + 0.5)/8.

## Trim through the pins

The trim runs in test mode, one conversion per search step, with no averaging.

1. Set CAL high and CAL_SEL to 1, so that both converter inputs read the mid tap T8. Search TRIM_OFFSET from its most significant bit down so that x crosses 512, then keep whichever of the two final codes reads nearer 512. A higher code raises x.
2. Set CAL_SEL to 2, so that the inputs read T14/T2 (+0.6 V). Search TRIM_REF the same way so that x(T14/T2) - x(T8) reaches 384. A higher code raises VR2 and lowers the span.
3. Load each new code with a rising edge on TRIM_LOAD, and read the codes in use back on TRIM_OFFSET_Q and TRIM_REF_Q.

While no conversion runs, a change of CAL or CAL_SEL and a new pair of codes from TRIM_LOAD take effect at once. A conversion holds its settings from the rising CLK edge that launches it until its last decision is read, 5 us after the launch in normal mode and 6.5 us after it in test mode. A change given in that window waits for that moment, so no conversion ever sees two settings. In continuous conversion, the first DONE that carries a change given during a conversion is the second DONE after the change.

Allow 2 us between the moment a new selection takes effect and the launch of a conversion that must read the new taps, or discard that conversion. The hold capacitors on the converter inputs pull the selected taps when the selection changes, and the taps recover through the main string with a time constant of about 145 ns at slow.

## Trim by the controller

Raise CAL with CAL_SEL at 0, and the controller runs both searches itself. It searches the offset DAC with the inputs on T8 and Ref2 at code 32, then the Ref2 trim with the inputs on T14/T2 and the offset code that it found. Each search makes exactly the decisions of the procedure above. Every trial is one test-mode conversion, launched on the second rising CLK edge after the inputs or the trim code moved, so the taps and VR2 get 2 us before the front samples. CODE, FINE and DONE show each of these conversions. When both codes are in use, CAL_DONE rises, and TRIM_OFFSET_Q and TRIM_REF_Q show the codes for the microcontroller to store. They stay in use after CAL falls, until the next TRIM_LOAD edge or reset.

| Event | Rising CLK edge after CAL rises | Time at 1 MHz |
|---|---|---|
| search starts with trial codes 32 and 32 | 3 | 3 us |
| first conversion launched | 5 | 5 us |
| each further conversion launched | 10 after the one before | 10 us |
| CAL_DONE rises after 12 conversions | 123 | 123 us |
| CAL_DONE rises when one or both searches also read code 0 | 133 or 143 | 133 or 143 us |

| Input during the search | Effect |
|---|---|
| CAL falls or CAL_SEL leaves 0 | the search ends at the third rising CLK edge after it with CAL_DONE low, no further conversion is launched, and the codes in use stay |
| RESET_N low | the search ends with CAL_DONE low and both codes return to 32 |
| START | ignored |
| TRIM_LOAD | ignored, and the search's codes stay in use until the next TRIM_LOAD edge after the search ends |

CAL held high with CAL_SEL at 0 through reset starts no search. To run the search again, take CAL low for at least two CLK cycles and raise it again.

The controller's own search was run once on the transistor-level converter at tt, with the trim bench's 20 mV and 3% injected, START held high from reset and CAL raised 2.2 us after the first clock edge (`make selftrim` on commit db0b052, front MDAC extracted). It loaded offset code 12 and Ref2 code 12, the codes that the trim bench's Python search found at tt in the CI run of commit 49710bf. CAL_DONE rose 128.8 us after CAL, six cycles later than from idle, because the search first waited for the conversion that START had running.

## Offset and gain after trim

The trim bench runs the procedure on the transistor-level converter with 20 mV injected at the input_mux outputs and Ref2's output raised by 3%, then converts 8 inputs from -0.75 to +0.75 V. Offset is abs(x - 512) at T8/T8, and gain error is abs((x(+0.75) - x(-0.75))/960 - 1) times 1024, both after trim (the clean-clone `.ci/run` of commit 49710bf, front MDAC extracted, every other block on its schematic).

| Corner | Offset code | Ref2 code | Offset after trim | Gain error after trim | Largest code error at the 8 inputs | Model against transistors |
|---|---|---|---|---|---|---|
| tt | 12 | 12 | 0.19 LSB | 0.00 LSB | 1 LSB | 1 LSB |
| slow | 12 | 12 | 0.06 LSB | 0.53 LSB | 1 LSB | 1 LSB |
| fast | 12 | 10 | 0.31 LSB | 0.53 LSB | 1 LSB | 1 LSB |
| Limit | | | 1 LSB | 2 LSB | 2 LSB | 1.5 LSB (tt) |

Each row comes from a trim run at that corner, so the figures hold for a trim run at the temperature and supply of use. Codes stored from the controller's own search on the ff process at 27 C and 1.8 V were seen to miss the 2 LSB gain-error limit when kept for use at the fast corner (85 C, 1.9 V), in a transistor-level run reported with issue 20 and not repeated for this page. Run the trim, or the controller's own search, again wherever the temperature or supply differs from those of the stored codes.

The flash digit was 3 in every conversion of the gain search at every corner. With -20 mV and -3% injected instead (`make opposite`, outside CI, on the same circuit), the trim found offset codes 50 and 51 and Ref2 codes 50 and 51, and left at most 0.31 LSB of offset, 0.27 LSB of gain error and 1 LSB of code error at every corner. The model column compares the model's codes at the 8 inputs, with the same trim codes and its parameters from nominal block runs at the corner, against the transistors' codes.

## Supply current

The `supply` bench converts twice and averages the supply current over the second conversion. The trim bench reads the reference pins' currents over its conversions (the largest of any conversion). Both come from the clean-clone `.ci/run` of commit 49710bf, schematic with the front MDAC extracted.

| Corner | Supply current | VREFP current | VREFN current |
|---|---|---|---|
| tt | 138.3 uA | 62.7 uA | 46.2 uA |
| slow | 102.7 uA | 56.8 uA | 41.8 uA |
| fast | 184.2 uA | 71.0 uA | 52.3 uA |

The limit is 240 uA at typical, and the stretch goal 160 uA.

## Linearity and noise

The model takes its parameters at each corner from block runs that its bench makes itself: 200 capacitor-ratio samples of the extracted front array and the RSD sets, seeded samples of the front offset, the comparator offset, Ref2's error and the ladder taps, the amplifier and Ref2 decks, and .noise runs of the front OTA and of Ref2. Its noise figures are kT/C and .noise estimates, because ngspice has no periodic noise analysis. It trims each of 1000 seeded instances from the same injected errors with the searches of the trim bench, with noise on every reading, and finds every code's transition by successive approximation on the input. INL is taken against the endpoint line.

The figures below come from the model bench in the clean-clone `.ci/run` of commit 49710bf. The slow corner at 85 C is run for the SNDR row.

| Corner | DNL yield | INL yield | Largest DNL | Largest INL | Gain error within 2 LSB | Largest gain error | Input noise | SNDR |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 100% | 100% | 0.52 LSB | 0.45 LSB | 99.3% | 2.53 LSB | 325 uV rms | 59.1 dB |
| slow, -40 C | 100% | 100% | 0.42 LSB | 0.42 LSB | 99.8% | 2.13 LSB | 238 uV rms | 59.6 dB |
| slow, 85 C | 100% | 100% | 0.48 LSB | 0.47 LSB | 98.4% | 2.53 LSB | 329 uV rms | 59.0 dB |
| fast, 85 C | 100% | 100% | 0.61 LSB | 0.74 LSB | 92.3% | 3.33 LSB | 416 uV rms | 57.9 dB |
| Limit | at least 99% | at least 99% | 0.8 LSB | 1.5 LSB | at least 99% | 2 LSB | | 57 dB at slow, 85 C (stretch 59 dB) |

The yields count instances after trim. The gain-error yield is the project's own row and misses at fast. Most of that miss is noise on the gain search's single readings, and most of the noise is Ref2's: its .noise estimate under the DAC load is about 500 uV rms at fast, three quarters of which reaches the input where the gain search reads. Without noise on the readings, the largest gain error after trim at fast is 2.13 LSB.

The SNDR is that of the nominal instance, trimmed with noise, for a -1 dBFS sine of 1847 cycles in 4096 samples (45.09 kHz). The plots below are made by `make plots` from the model bench's parameter files of that run: DNL and INL of the nominal instance before and after its trim, and the histograms of the 1000 instances at fast, 85 C, and the spectrum at slow, 85 C.

![DNL and INL](linearity.png)

![Histograms](histograms.png)

![Spectrum](spectrum.png)

## Sign-off results

Every row of the converter's configuration, as the clean-clone `.ci/run` of commit 49710bf printed it. signoff calls every run "on the schematic"; the rows marked extracted layout and every bench that contains the front MDAC ran with fc_ota and front_array extracted. The rows that are not met stand in `signoff/pending` with their reasons.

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

## Layout

The front MDAC's two cells are drawn by Magic scripts from the kit's device generators. Both pass DRC and LVS in their own sign-off configurations.

![front_array](front_array.png)

![fc_ota](fc_ota.png)
