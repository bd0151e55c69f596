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

RESULTS

## Set-up

`signoff` is a tool that this project needs: it is installed on the machine and judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. On a machine with ngspice, Icarus Verilog and signoff, these two commands run the sign-off and the tests:

```
make signoff
make test
```

`.ci/run` does both from a clean clone, installs what it uses, and prints `signoff/pending`, the list of everything that is not met or not built yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.7 to 1.9 V |
| VDDD, VSSD | supply | clock generator, switch drivers and controller |
| VINP, VINN | input | differential input, common mode 0.9 V, full scale plus and minus 0.8 V |
| VREFP, VREFN | input | 1.3 V and 0.5 V, at most 1 ohm with 100 nF at the pins |
| CLK | input | 1 MHz, a conversion takes 10 cycles |
| RESET_N | input | asynchronous reset, low active |
| START | input | converts continuously while high |
| CAL | input | test mode: three more RSD cycles and FINE[2:0] |
| CAL_SEL[1:0] | input | with CAL high: 0 and 1 the mid tap T8/T8, 2 the taps T14/T2, 3 the input |
| TRIM_OFFSET[5:0], TRIM_REF[5:0] | input | trim codes, mid-scale 32 |
| TRIM_LOAD | input | rising edge writes the trim codes, with CAL low or high |
| CODE[9:0] | output | corrected code, published one cycle after the last decision |
| FINE[2:0] | output | eighths of an LSB below CODE in test mode |
| DONE | output | high for one cycle when a new code is published |
| CAL_DONE | output | end of the automatic trim search, held low until that search is built |
| TRIM_OFFSET_Q[5:0], TRIM_REF_Q[5:0] | output | trim codes in use, for the microcontroller to store |

## Trim procedure

The trim runs in test mode (CAL high), one conversion per search step, with no averaging.

1. Set CAL_SEL to 1 so that both converter inputs read the mid tap T8. Search TRIM_OFFSET from its most significant bit down so that the continuous code x = CODE + (FINE + 0.5)/8 crosses 512, then keep whichever of the two final codes reads nearer 512. A higher code raises x.
2. Set CAL_SEL to 2 so that the inputs read T14/T2 (+0.6 V). Search TRIM_REF the same way so that x(T14/T2) - x(T8) reaches 384. A higher code raises VR2 and lowers the span.
3. Load each new code with a rising edge on TRIM_LOAD, and read the codes in use back on TRIM_OFFSET_Q and TRIM_REF_Q.

The trim bench (`python3 -m kunpipe.trim`, the bench `trim` of `signoff/kunpipe.toml`) runs this procedure on the transistor-level converter with 20 mV injected at the input_mux outputs and Ref2's output raised by 3%. It takes three search decisions per round from parallel conversions of every code that those decisions can need, which finds the same codes as the one-step search, and then converts the 8 inputs, both ends of full scale and the mid tap in parallel.

## Simulation time

The budget is 12 s of one thread for each simulated microsecond of the whole converter at typical, and 20 minutes for the trim bench at one corner. Both are exceeded.

| Run | Measured | Budget |
|---|---|---|
| `signoff sim signoff/kunpipe.toml trim --corner tt`, schematic, at commit e146b99, sharing the 8 cores with a sweep of the short benches | 50 min wall and 315 CPU-minutes for 39 conversions of 6.2 to 7.2 us | 20 min a corner |
| One normal conversion at tt (the trim bench's deck with `rusage all` added, 5 runs sharing the cores) | 44 s of netlist expansion, then 276 s of analysis for 6.2 us, so 45 s a simulated us | 12 s a us |
SIMCI

The time goes to three places:

- Every kit transistor and poly resistor is a subcircuit with its own model cards, and ngspice expands them in a time that grows with the square of their number. The converter has about 1150 transistors and 180 resistors, and each run spends 44 s expanding them before its operating point (`doc/failures/expansion-time.md`).
- One conversion of 6.2 us takes about 4600 accepted and 1700 rejected time points and 25000 Newton iterations, at about 11 ms an iteration. Most of the points lie within a few nanoseconds of the two clock edges of each cycle, where the clock generator, the standard-cell switch drivers and the comparators switch in tens of picoseconds.
- A test-mode conversion lasts 7.2 us and not the planned 5.5 us, because each decision is read at the second clock edge after it and CODE follows one cycle after the last decision.

The trim bench makes the same decisions as the one-step search, but takes three of them a round from parallel conversions of every code that they may need. It runs two rounds for each search, of 7 and up to 9 conversions, and a final round of 11, about 10 minutes a round on 8 cores.

## Files

| Folder | Contents |
|---|---|
| cells/ | the leaf blocks, one SPICE subcircuit a file |
| netlist/ | the parents: flash, front MDAC, RSD stage and the top level |
| rtl/ | the controller and its ngspice co-simulation wrapper |
| benches/ | ngspice decks and the controller's Icarus testbench |
| kunpipe/ | code correction, trim search, trim bench |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | the design review and a note for each design failure |
| tests/ | tests of the Python code, with their inputs in tests/cases/ |
