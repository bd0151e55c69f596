# Controller flow on sky130hd

`make flow` takes `rtl/controller.sv` through the stock OpenROAD-flow-scripts flow for sky130hd and then times the routed controller. The design configuration is `flow/config.mk` and the constraints are `flow/controller.sdc`. The flow's work folders are written under `build/flow` and are rebuilt from empty on every run.

The flow synthesises with Yosys (slang front end), places at 30% utilisation, builds the clock trees, routes and fills. It is given two corners, so every timing repair works on both:

| Corner | Liberty | Converter corner that it covers |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss, 1.7 V, -40 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff, 1.9 V, 85 C |

The slow library is slower than the converter's slow corner (0.1 V lower), and the fast library faster than its fast corner (0.05 V higher and colder). After routing, `flow/timing.tcl` times the final layout in one OpenROAD session per corner, with that corner's library alone, the flow's extracted parasitics, the SDC and propagated clocks. The SDC sets 5% derates, early and late, on cells and nets.

The script prints these figures:

| Figure | Meaning |
|---|---|
| violations | detailed routing's DRC count, plus antenna, slew, capacitance and fanout violations at both corners |
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup and hold slack at slow, recovery and removal included |
| setup_slack_fast_ns, hold_slack_fast_ns | the same at fast |

The script fails if the flow fails, if a figure is missing or unreadable, or if a corner has no constrained path.

## Constraints

CLK runs at 1 MHz. The controller's switch enables (C0P, C1P, C0N, RA_AMP1, RB_SMP1, RA_SMPR2, RB_AMP2, AMP_R and RUN_P) gate the sampling switches together with the early phases P1E and P2E. An enable must settle before its early phase falls, or the top plates open late and the strobes sit closer to the opening than the strobe margins count. An early phase falls 0.41 ns (fast) to 0.81 ns (slow) after its CLK edge, the earlier of its two edges at mid-supply (`clock_overlap`, `early_delay_ns`, schematic), and the constraint counts 0.7 ns, as the plan does. The enables are launched on both edges:

| Edge | Enables |
|---|---|
| rising | C0P, C1P, RA_AMP1, RB_SMP1, RUN_P |
| falling | C0N, RA_SMPR2, RB_AMP2 |
| both | AMP_R (RUN_P and not the falling-edge STOP_N) |

The SDC gives every enable an output delay of half a period less 0.7 ns against both edges, so each must settle within 0.7 ns of the edge that launches it. The clock's insertion delay inside the controller counts against this budget, because P1E and P2E are derived from the same CLK pin. The ports are found by name pattern (`c0*`, `c1*`, `ra_*`, `rb_*`, `amp_*` and `run_*`).

The comparator decisions (FLASH, RSD_HI, RSD_LO and FINAL_Q) are strobed inside a window that opens as an early phase falls and closes about 10 ns later. A comparator decides within 5 ns, and the controller reads each decision on the next edge, a phase later. The decisions are therefore constrained to change between 1 and 20 ns after either edge. The host pins are taken as driven on the falling edge and read on the rising one. TRIM_LOAD is a clock of its own for the trim code registers, whose values cross into CLK with a bound of 10 ns and no hold check.

## Results

The last run gave these figures (`make -s flow` on the controller of commit 590cb92 with its own trim search, 263 s of wall time and 417 s of CPU with two threads):

| Figure | Value | Limit |
|---|---|---|
| violations | 0 | 0 |
| setup_slack_slow_ns | -1.7131 | at least 0 |
| hold_slack_slow_ns | 0.5161 | at least 0 |
| setup_slack_fast_ns | -0.0964 | at least 0 |
| hold_slack_fast_ns | 0.1310 | at least 0 |

The controller before its own search (commit b87b64f) read -1.4041 and 0.0082 ns of setup slack at slow and fast.

Every setup miss is a switch enable, which settles up to 2.4 ns after its edge at slow against 0.7 ns. Every other setup path has more than 8 ns to spare. `doc/failures/enable-settling.md` gives the cause and the fix that was tried and withdrawn.
