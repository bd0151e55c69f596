Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it, from the
requirements and the plan alone. Each row below is a fault that a concrete case showed, with the fix
and the run that covers it. No limit of the specification was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In test mode only the front MDAC saw the ladder taps while the flash still read VIN, so at
       T14/T2 the flash gave Df = 0, the residue clipped and the gain search ran to its end.
     - blocks
     - ``input_mux`` selects VIN, T8/T8 or T14/T2 ahead of both the flash and the front MDAC.
     - ``trim`` bench, which fails unless every gain-search conversion has Df = 3.
   * - R2
     - One LSB of code at +0.6 V is 2.67 LSB of gain error, so a search resolved to 1 LSB ended
       1.9 to 3.7 LSB off.
     - misses trim_gain
     - Three more RSD cycles in test mode give x to 1/8 LSB (FINE[2:0]); the gain search targets
       x(T14/T2) - x(T8) = 384 and keeps the nearer final code.
     - ``trim_gain``; ``tests/test_search.py`` with the step 2% low and 5% high.
   * - R3
     - Finite front OTA gain leaves a step of 128/(A beta) LSB at each front transition.
     - misses trim_gain, code_error
     - Front OTA designed for 72 dB at typical over +/-0.3 V swing.
     - ``front_ota_gain``, ``trim_gain``.
   * - R4
     - An offset DAC switched to VR2 changes its step when the later Ref2 trim moves VR2.
     - misses trim_offset
     - The offset DAC switches between ladder taps, each bit one 13 fF sub-unit over a doubling tap
       span, so its step is a ratio of like capacitors times a ladder ratio.
     - ``trim_offset``.
   * - R5
     - 20 mV in series with the OTA inputs is more than 20 mV at the converter input, and the range
       fell short.
     - misses trim_offset
     - The trim bench injects at the ``input_mux`` outputs; natural offset budgeted at 8 mV.
     - ``trim`` bench, ``front_offset_spread``.
   * - R6
     - A trim DAC fed from the constant-gm bias into a poly resistor has a step that follows
       1/(mobility R), 0.098% at slow.
     - misses trim_gain
     - Ref2's unit current is (VREFP - VREFN) across like resistors, copied by mirrors.
     - ``ref2_trim_step`` at every corner, ``ref2_error_spread``.
   * - R7
     - Reference fed through 100 ohm drops 1.8 mV across the ladder and Ref2 currents.
     - misses trim_gain
     - Every bench feeds VREFP and VREFN from 1 ohm with 100 nF at the pin and prints their currents.
     - ``trim`` bench (``iref_p_ua``, ``iref_n_ua``).
   * - R8
     - At ss, -40 C a standard PMOS pair leaves no room for its tail.
     - blocks
     - pfet_01v8_lvt input pairs with the well on the source; Ref2 inputs at about 0.44 V; top
       plates sampled at T6 and T3.
     - ``tail_headroom_mv`` of ``ref2_ac`` at slow; the amplifier benches at the slow and cold
       crossing (``doc/crossings.rst``), now on the extracted ``fc_ota``.
   * - R9
     - A switched-capacitor CMFB node with no DC path took 22 cycles to settle after power-up.
     - can block the trim rows
     - The CMFB control node is preset to its bias replica in every hold, and the controller holds
       both amplifiers while RESET_N is low.
     - ``cm_startup``.
   * - R10
     - An amplifier left open while its capacitors sample rails, so the next amplify phase starts
       from a 2.1 V step.
     - misses front_settle
     - Outputs are shorted and held at the T7 level whenever the amplifier is idle.
     - ``front_settle`` from the held state.
   * - R11
     - Only capacitor matching was budgeted for DNL.
     - misses dnl_yield
     - DNL budget of 0.5 LSB split over front gain, unit ratio and Ref2 residual.
     - ``dnl_yield`` (model), ``ref2_residual``.
   * - R12
     - A trim driven by the controller in one transient would take 56 to 117 minutes a corner.
     - blocks CI
     - Each search step is its own test-mode conversion from the reset state, driven through the
       trim pins from Python. The bench takes one search decision a round and runs the final
       conversions in parallel. The controller's own search runs once on transistors at tt in
       one transient of 149 us outside CI (``make selftrim``), which took 2351 s of analysis and
       loaded the codes that the Python search found.
     - Trim bench time in the README; CI wall time printed by ``.ci/run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Idle amplifier outputs held on ladder tap T7 push their common-mode current into the ladder
       and tilt the T14/T2 pair by 2.5 mV per uA, which the trim turns into gain error.
     - misses trim_gain under mismatch
     - The hold level, VCMREF and the top-plate levels come from a second resistor string in
       ``ladder``, so no amplifier current enters the calibration taps.
     - ``ladder_taps``; ``trim`` bench.
   * - S2
     - The gain search compares single readings, so noise enters the gain error 2.7 times magnified,
       and the budget left it out.
     - misses trim_gain at yield
     - The model trims every instance with the bench's searches and fresh noise on every reading,
       and the project row ``model_trim_gain`` gates gain error after trim at 2 LSB in 99% of
       1000 instances. It misses at fast (92.3%) and at slow at 85 C (98.4%), with VR2 giving
       375 of the 416 uV rms of input noise at fast (``doc/failures/vr2-noise-gain-trim.md``).
       The final code from a line through the readings is not built.
     - ``model_trim_gain``, listed in ``signoff/pending``.
   * - S3
     - No mismatch run measures the capacitor ratios that set DNL, so the model would run on a
       budgeted sigma.
     - misses dnl_yield at yield
     - ``benches/cap_ratio.sp`` draws the front and RSD arrays' unit, half-unit and offset-step
       ratios, coupling included, from seeded mismatch samples. The model bench runs it with 200
       samples at its corner and takes every ratio's mean and sigma.
     - ``unit_ratio_spread`` over 200 samples; ``dnl_yield`` (model).
   * - S4
     - Trim codes could not be read out, and nothing chose the tap pair from the pins.
     - blocks production trim
     - CAL_SEL[1:0] selects the tap pair or the input in test mode, TRIM_OFFSET_Q and TRIM_REF_Q
       read the registers back, and TRIM_LOAD writes them with CAL low or high.
     - ``logic`` bench (trim registers), ``trim`` bench.

Review of the first converter
-----------------------------

A reading of the landed netlists, benches and logs of the first converter, with single runs of
the trim bench's decks where a figure was needed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The RSD and final comparators strobed 0.67 ns after the late phase ended, when the amplifier
       had no feedback around it, and called residues 0.1 V beyond their threshold.
     - misses code_error at corners
     - Every comparator strobes inside the window between the fall of the early phase and the
       fall of the late phase, from ``netlist/strobes.spice``. The RSD comparators read their
       own stage's output through ``tgate_wide``, so the strobe's own kick drains before the decision
       (``doc/failures/rsd-threshold-kick.md``).
     - ``rsd_threshold`` at every corner.
   * - R14
     - The flash strobed 0.2 ns before P1 fell at typical, with nothing checking the margin at slow
       or fast.
     - misses code_error at corners
     - The early-to-late window is 9 ns at typical (7.2 ns fast, 11.8 ns slow). The flash strobes
       about 4 ns and the RSD comparators about 4.5 ns into it.
     - ``strobe_margin`` (``supply`` bench) at every corner; ``make crossings``.
   * - R15
     - The trim bench's ngspice runs went without the kit's init and spent 86 s expanding the netlist.
     - blocks CI at corners
     - ``kunpipe/spice.py`` writes the kit's init into every run folder.
     - Simulation time table in the README.
   * - R16
     - ngspice ran Sparse 1.3, and the corners share the 8 cores.
     - blocks CI at corners
     - ``.options klu`` in every whole-converter transient deck (never in ``.noise``); two search
       decisions a round and at most four conversions at once for each corner, which also keeps
       the three corners within the machine's memory.
     - CI wall time printed by ``.ci/run``.
   * - R17
     - The time step alone could move a trim reading by most of an LSB, and no run showed the
       settings converged.
     - figures of unknown accuracy
     - The convergence run compares the bench's setting with gear at reltol=1e-4. Trap with
       ``xtrtol=5`` moved one reading by 34 LSB at typical and is not used. ``chgtol=3e-14`` read
       the reference's x in the first run's three cases but stepped over a flash regeneration at
       slow in a case that run did not contain (R34), so the decks keep the default chgtol. Gear
       with ``xtrtol=3`` read -0.40 V at fast 3/8 LSB high on commit b8bfa9c, and gear with
       ``xtrtol=5``, which read all 14 cases within 1/8 LSB, replaced it
       (``doc/failures/xtrtol3-convergence.md``). ``bypass=1`` cut 41% of the CPU but moved
       -0.64 V at fast by 1/2 LSB and is not used.
     - ``make convergence``, recorded in ``doc/simulation.md``.
   * - R18
     - A decision strobed inside the window reached the DAC of the set still amplifying.
     - blocks code_error
     - Each RSD set takes its decisions through two kit latches of its own, closed while that set
       amplifies.
     - ``rsd_threshold``, ``code_error`` at every corner.
   * - R19
     - A strobe's kick, carried through the amplifying set's feedback unit onto the summing
       nodes, stayed there into the next residue.
     - misses dnl_yield
     - The summing nodes are reset in every non-overlap as well as while idle.
     - Traced RSD stage gain: 2.03 before (``doc/failures/strobe-kickback.md``), 1.998 to 2.000
       over the seven RSD amplify phases of a traced normal conversion of +0.75 V at tt,
       schematic, commit bcf5945, each taken as (r(k+1) + D VR2) / r(k).
   * - R20
     - The front top plates open on the later of P1E and C0N, and a routed controller may delay C0N.
     - degrades margin
     - Strobe margins are measured at the switch gates (TOP, TRK, AT, BT, AA, BA, AF, AR, BR).
       The flow holds every enable to 0.7 ns after its edge. The routed controller's enables
       settle 1.8 to 2.1 ns after it at slow and miss by 1.40 ns. A delay of the phases behind
       CLK met the flow but let a time step skip a D1 regeneration at fast, and was withdrawn
       (``doc/failures/enable-settling.md``).
     - ``strobe_margin``; ``early_delay_ns`` of ``clock_overlap``; ``flow_setup_slow``, listed
       in ``signoff/pending``.
   * - R21
     - With the offset injected the other way, the +0.5 V flash comparator called T14/T2 low in
       every gain-search conversion.
     - misses trim_gain and code_error
     - 4.5 pF on the flash inputs (``doc/failures/flash-kickback.md``) and 1.56 pF on each flash
       tap (``doc/failures/flash-threshold-fast.md``), so inputs and taps take like kicks.
     - ``flash_threshold`` at every corner; the opposite-sign trim (``make opposite``).

Review of the corners and the drawn front MDAC
----------------------------------------------

A reading of the netlists, layout scripts, extractions and logs at the end of the corners work,
with runs of the ``rsd_threshold`` deck extended to the first RSD decision, of trim-step decks
with other solver options, and of a trim with injected errors and inputs other than the bench's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The first RSD decision D1 reads the front residue through the narrow source switches in the
       c0 P2 window, and ``rsd_threshold`` searched only the c1 decisions from a 200 ohm stand-in
       for the front. Extended to D1 on that stand-in, the deck put D1's thresholds 88 mV (tt),
       6 mV (slow) and 123 mV (fast) from plus and minus 0.2 V.
     - misses the rsd_threshold row
     - The two switches from the front output to the RSD comparators are ``tgate_medium``, four
       times ``tgate``, and conduct from the fall of P1 at the start of c0 P2. ``rsd_threshold``
       searches D1 behind the front MDAC itself (``benches/rsd_threshold_front.sp``) and reads the
       threshold on r0 just before strobe 1. D1 read 10.3 mV (tt), 42.0 mV (slow) and 19.0 mV
       (fast) at commit 608e897, and ``front_settle`` 0.24, 1.40 and 0.08 mV
       (``doc/failures/d1-front-kick.md``). The RSD OTA's gain at 0.7 V of output swing, which r1
       can reach, is printed as ``swing_gain_db``.
     - ``rsd_threshold`` with D1 at every corner; ``rsd_ota_swing_gain`` (listed in
       ``signoff/pending``); the crossings.
   * - R23
     - The input selects followed CAL and CAL_SEL at once and TRIM_LOAD wrote the trim registers at
       once, so a change 0.3 us into a conversion read taps 59 to 71 mV short, and a TRIM_LOAD in
       c0 P2 changed offset DAC bits after the top plates opened.
     - blocks the pin-driven trim
     - The controller holds CAL, CAL_SEL and the loaded codes from the clock edge that launches a
       conversion until its last decision is read, and passes changes through at once otherwise.
       A change given in mid-conversion first reaches the second DONE after it in continuous
       conversion.
     - ``logic`` bench (changes in mid-conversion, while idle, in continuous conversion and
       through reset); ``trim`` bench.
   * - R24
     - ``unit_ratio_spread`` read 0.040% over 30 samples, against about 0.057% from the kit's
       coefficient with the routing coupling.
     - figure doubtful
     - The row runs 200 samples. At tt on the extracted array the six unit ratios read 0.050 to
       0.057% and the twelve half units 0.061 to 0.068% (README, Results).
     - ``unit_ratio_spread``; ``dnl_yield``, whose model takes these sigmas from its own run.
   * - R25
     - The OTA's layout script routes every net on a track in netlist order, and its differential
       nets have unlike neighbours (up to 15 fF against 1 fF).
     - degrades matching, breaks the layout rule
     - Not built yet: routes by hand in mirrored pairs, a cross-coupled input pair and interleaved
       CMFB capacitors.
     - Listed in ``signoff/pending``.
   * - R26
     - The front MDAC is two drawn cells joined by the schematic, with 30 fF estimated on the
       outputs and nothing on the summing nodes.
     - figure incomplete
     - Not built yet: the front MDAC drawn as one core with its wiring extracted.
     - Listed in ``signoff/pending``.
   * - R27
     - The noise budget left out the flash and front hold capacitors and the input pair's gate
       capacitance.
     - budget incomplete
     - The model carries kT/C of the front and RSD sampling capacitors, as the capacitor-ratio
       deck reads them, and .noise estimates of the front OTA in its gain-4 network and of VR2
       under its DAC load. Both .noise runs are larger than budgeted (front OTA 103 uV, VR2
       288 uV at the input at tt), and the model's SNDR is 59.0 dB at slow at 85 C.
     - ``sndr`` (model).
   * - R28
     - HOLD and the amplify enables AA and BA switched on the same phase edges, and HOLD fell only
       0.07 to 0.14 ns before AA rose.
     - unmeasured margin
     - AA and BA close only after HOLD has fallen, and HOLD rises only after both have opened,
       through one ``rcdelay`` in each path (three kit delay cells at first, which cost a sixth of
       a conversion's time steps: ``doc/failures/hold-delay-time-steps.md``). Each gap is read
       less the two time steps at its edges. The smallest read 1.045 ns at fast, 1.372 at tt
       and 2.142 at slow (``signoff sim ... supply``, commit b8bfa9c;
       ``doc/failures/hold-overlap.md``).
     - ``hold_gap`` (at least 0.5 ns) from the ``supply`` bench at every corner, beside
       ``strobe_margin``.
   * - R34
     - With ``chgtol=3e-14``, gear stepped over the -0.5 V flash comparator's regeneration at
       slow and a conversion of about -0.6 V came out 7 LSB high, while the convergence run's three
       cases passed.
     - figures wrong
     - The conversions keep the default chgtol, the trim bench fails any conversion whose flash
       decision contradicts more than 40 mV of overdrive at its strobe, and the convergence run has
       one input in each flash segment at slow and fast (``doc/failures/chgtol-skipped-regeneration.md``).
     - The decision check in every conversion of the ``trim`` bench (``tests/test_trim.py``);
       the convergence run, 14 cases within 1/8 LSB with the bench's setting on commit b8bfa9c
       (``doc/simulation.md``).

Review of the change to the plan
--------------------------------

A reading of the changed plan against the landed netlists, logic and benches, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A rule that waited for a conversion boundary in every case would hold a selection made in
       the trim bench's quiet lead until the first clock edge, and leave the taps 0.49 us to settle.
     - blocks trim_gain
     - While no conversion runs, changes take effect at once, so the lead still gives the taps
       about 2 us.
     - ``logic`` bench (changes while idle); ``trim`` bench.
   * - R30
     - With the input pair's gate capacitance the front feedback factor is about 0.156, and the
       extracted OTA's 69.6 dB at fast give A beta of about 470 against the 800 budgeted for DNL.
     - misses dnl_yield at fast
     - ``front_ota_ac`` takes beta from the closed loop with the extracted OTA's own input
       capacitance. At commit 5e16cfb it read 0.162, 0.175 and 0.147 and A beta 886, 1033 and 441
       (tt, slow, fast), so fast stays below 800 and the model must show the DNL yield. The
       model takes A and beta from that deck and gives 100% DNL yield at every corner.
     - ``front_ota_ac`` prints ``front_beta`` and ``front_loop_gain`` at every corner;
       ``dnl_yield`` (model).
   * - R31
     - The array alone puts 91 fF on each summing node and the OTA's input about 7 fF, so a 100 fF
       budget leaves no room for the wiring.
     - blocks the assembly's summing-node figure
     - The array keeps its 100 fF row, and the drawn assembly, wiring and input included, is
       budgeted at 115 fF. Not built yet.
     - Listed in ``signoff/pending``.
   * - R32
     - The trim's rounds times one contended conversion came to 66 to 70 minutes a corner, and the
       first RSD decision adds searches.
     - blocks CI
     - CI inside 60 minutes, trim rounds 2.5 minutes over. ``flash_threshold`` runs its trials
       without a reset (5.6 to 7.5 CPU-minutes a corner). The hold interlock's delay cells, which
       cost a sixth of every conversion's time steps, became one ``rcdelay`` each way, which
       brought ``rsd_threshold`` to 9.0 to 10.0 CPU-minutes a corner. The conversions run gear with
       ``xtrtol=5`` (R17), take one search decision a round and end 10 ns after CODE is published.
       The clean-clone ``.ci/run`` of commit 3fb5787 took 2613 s, with the trim at 42.5 minutes
       (``doc/simulation.md``). Its time-out of 90 minutes ends a stuck trim inside CI's 120.
     - CI wall time printed by ``.ci/run``; ``cpu-time`` in ``signoff/pending``.
   * - R33
     - Nothing said what CAL falling or RESET_N does to a running search.
     - undefined state
     - RESET_N restores both codes to 32 and drops a waiting TRIM_LOAD. CAL falling or RESET_N ends
       the controller's own search with CAL_DONE low, CAL keeping the codes in use and RESET_N
       restoring 32.
     - ``logic`` bench (reset test, CAL falling and RESET_N mid-search).

Reports against the datasheet
-----------------------------

Runs of the whole converter as the datasheet told a user, made outside the project's records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - Restored codes failed conversions soon after power-up while the trim DAC gate sat near VDDA.
       Codes trimmed at 27 C missed gain error at fast.
     - misleads
     - Datasheet: wait 51 us; trim where used.
     - ``make powerup``, codes 0, 32, 63.
