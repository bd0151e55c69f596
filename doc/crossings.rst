Crossing runs
=============

The sign-off corners move transistors, supply, temperature and passives together. The slow corner
pairs ss transistors with high resistors and capacitors, and the fast corner pairs ff transistors
with low ones at 1.9 V. The specification's ranges also allow the crossed cases, and each block's
shortest bench is run once at two of them, outside CI, before the corners count as closed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``slow_low_rc``
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ``fast_high_rc``
     - ff
     - 1.7 V
     - 85 C
     - high

Both crossings keep VREFP at 1.3 V, VREFN at 0.5 V and the input common mode at 0.9 V. They are
the two corners of ``crossings/kunpipe.toml``, a configuration of kind models with the same cells
and decks as ``signoff/kunpipe.toml`` and no rows. It stays outside ``signoff/``, so CI does not run
it.

Running the crossings
---------------------

From the project's root, run::

   make crossings

This runs ``signoff sim crossings/kunpipe.toml BENCH --corner CROSSING -j 2`` for every bench
below at both crossings, four runs at a time, and prints each run's figures when all have ended. Each run
leaves its deck, log and the command's output (``sim.log``) in
``build/signoff/crossings-BENCH-CROSSING``. The target fails if any run exits with an error or
prints no figures. To run some benches again, name them::

   make crossings CROSSING_BENCHES="clock_overlap"

The three benches of the last run took about 30 minutes of wall time together beside a convergence run and a trim run (load average 9 to 13 on the 8 cores), with ``rsd_threshold`` at 11.0 and 12.5 minutes of CPU a crossing.

Results
-------

The table below comes from ``make crossings`` at commit 934f8ae, with fc_ota and front_array drawn and
extracted (C only) and every other block on its schematic. ``front_settle`` at ``slow_low_rc`` was
run again alone after the front array's layout changed during the first run, and ``supply`` was
added to the set and run after the others. ``flash_threshold``, ``rsd_threshold``, ``front_settle``
and ``supply`` were run again at commit 36cdbbd (``make crossings CROSSING_BENCHES="rsd_threshold
supply flash_threshold front_settle"``), after the threshold decks, the RSD stage's switches from
the front output and the hold interlock changed. ``rsd_threshold``, ``front_settle`` and ``supply``
were run again at commit b8bfa9c (``make crossings CROSSING_BENCHES="supply rsd_threshold
front_settle"``), after each path of the hold interlock went from three delay cells to one
``rcdelay`` and the hold gaps came to be read less the time steps at their edges, and their rows
below are from that run. The crossing
configuration has no rows, so the last column compares each figure with the row that
``signoff/kunpipe.limits.toml`` (the specification's) or ``signoff/kunpipe.toml`` (the project's)
holds at the sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 40 22 8

   * - Bench
     - Crossing
     - Figures
     - Row
     - Meets
   * - ``ladder_taps``
     - ``slow_low_rc``
     - tap_ohm 27186, segment_error_pct 0.0137, tap_error_mv 0.50
     - project, ladder_tap_impedance, at most 40000 ohm
     - yes
   * - ``ladder_taps``
     - ``fast_high_rc``
     - tap_ohm 38754, segment_error_pct 0.0097, tap_error_mv 0.34
     - project, ladder_tap_impedance, at most 40000 ohm
     - yes
   * - ``mux_ron``
     - ``slow_low_rc``
     - ron_ohm 608.4
     - project, mux_on_resistance, at most 1000 ohm
     - yes
   * - ``mux_ron``
     - ``fast_high_rc``
     - ron_ohm 258.9
     - project, mux_on_resistance, at most 1000 ohm
     - yes
   * - ``comparator_speed``
     - ``slow_low_rc``
     - decision_ns 1.374, wrong_decisions 0, rsd_threshold_error_mv -49.7
     - project, comparator_decision, at most 5 ns
     - yes
   * - ``comparator_speed``
     - ``fast_high_rc``
     - decision_ns 0.694, wrong_decisions 0, rsd_threshold_error_mv -14.8
     - project, comparator_decision, at most 5 ns
     - yes
   * - ``front_ota_ac``
     - ``slow_low_rc``
     - dc_gain_db 75.77, pm_deg 86.28, cm_pm_deg 85.28
     - specification, front_ota_gain (66 dB), front_ota_pm (55 deg), front_cm_pm (45 deg)
     - yes
   * - ``front_ota_ac``
     - ``fast_high_rc``
     - dc_gain_db 71.91, pm_deg 86.84, cm_pm_deg 84.62
     - specification, front_ota_gain (66 dB), front_ota_pm (55 deg), front_cm_pm (45 deg)
     - yes
   * - ``front_settle``
     - ``slow_low_rc``
     - error_mv 0.0111, residue_v 0.8003
     - specification, front_settle, at most 2 mV
     - yes
   * - ``front_settle``
     - ``fast_high_rc``
     - error_mv 2.024, residue_v 0.7976
     - specification, front_settle, at most 2 mV
     - no
   * - ``rsd_ota_ac``
     - ``slow_low_rc``
     - pm_deg 84.46, cm_pm_deg 84.78, dc_gain_db 74.86
     - specification, rsd_ota_pm and rsd_cm_pm, at least 45 deg
     - yes
   * - ``rsd_ota_ac``
     - ``fast_high_rc``
     - pm_deg 84.68, cm_pm_deg 83.73, dc_gain_db 71.95
     - specification, rsd_ota_pm and rsd_cm_pm, at least 45 deg
     - yes
   * - ``ref2_ac``
     - ``slow_low_rc``
     - pm_deg 61.14, dc_gain_db 71.09, tail_headroom_mv 354
     - specification, ref2_pm, at least 45 deg
     - yes
   * - ``ref2_ac``
     - ``fast_high_rc``
     - pm_deg 64.51, dc_gain_db 61.93, tail_headroom_mv 709
     - specification, ref2_pm, at least 45 deg
     - yes
   * - ``ref2_step``
     - ``slow_low_rc``
     - step_pct 0.1524 and 0.1524, vr2_error_pct 0.065
     - project, ref2_trim_step, 0.147 to 0.1575 %
     - yes
   * - ``ref2_step``
     - ``fast_high_rc``
     - step_pct 0.1522 and 0.1523, vr2_error_pct 0.195
     - project, ref2_trim_step, 0.147 to 0.1575 %
     - yes
   * - ``ref2_settle``
     - ``slow_low_rc``
     - residual_mv 0.0222, supply_ua 60.5
     - project, ref2_residual, at most 0.15 mV
     - yes
   * - ``ref2_settle``
     - ``fast_high_rc``
     - residual_mv 0.0092, supply_ua 51.4
     - project, ref2_residual, at most 0.15 mV
     - yes
   * - ``startup``
     - ``slow_low_rc``
     - ibias_ratio 1, cm_error_mv 0.29, residue_error_mv 1.20
     - specification, bias_startup (0.95 to 1.05), cm_startup (at most 10 mV); project, startup_residue (at most 20 mV)
     - yes
   * - ``startup``
     - ``fast_high_rc``
     - ibias_ratio 1, cm_error_mv 3.01, residue_error_mv 2.16
     - specification, bias_startup (0.95 to 1.05), cm_startup (at most 10 mV); project, startup_residue (at most 20 mV)
     - yes
   * - ``flash_threshold``
     - ``slow_low_rc``
     - threshold_error_mv 1.5625, read_margin_ns 1.49
     - project, flash_threshold, at most 40 mV
     - yes
   * - ``flash_threshold``
     - ``fast_high_rc``
     - threshold_error_mv 1.5625, read_margin_ns 1.49
     - project, flash_threshold, at most 40 mV
     - yes
   * - ``rsd_threshold``
     - ``slow_low_rc``
     - D1 -44.6 and +45.9, sets A and B -31.9 and +31.9, final -1.9, threshold_error_mv 45.9
     - project, rsd_threshold, at most 50 mV
     - yes
   * - ``rsd_threshold``
     - ``fast_high_rc``
     - D1 +18.9 and -21.4, sets A and B +13.1 and -13.1, final -1.9, threshold_error_mv 21.4
     - project, rsd_threshold, at most 50 mV
     - yes
   * - ``clock_overlap``
     - ``slow_low_rc``
     - gap_ns 5.345, early_ns 7.261
     - project, clock_gap, at least 3 ns
     - yes
   * - ``clock_overlap``
     - ``fast_high_rc``
     - gap_ns 8.064, early_ns 12.72
     - project, clock_gap, at least 3 ns
     - yes
   * - ``supply``
     - ``slow_low_rc``
     - strobe_margin_ns 2.644, idd_ua 144.0, hold_gap_ns 1.392 (return 2.440)
     - project, strobe_margin (at least 1 ns) and hold_gap (at least 0.5 ns); specification, supply_current (at most 240 uA)
     - yes
   * - ``supply``
     - ``fast_high_rc``
     - strobe_margin_ns 4.943, idd_ua 128.1, hold_gap_ns 1.906 (return 2.005)
     - project, strobe_margin (at least 1 ns) and hold_gap (at least 0.5 ns); specification, supply_current (at most 240 uA)
     - yes

Every block worked at both crossings. One figure misses the row that holds it at the sign-off
corners, and it stands in ``signoff/pending``:

- The front residue error at ``fast_high_rc`` is 2.024 mV against the 2 mV row, in the runs of
  commits 36cdbbd and b8bfa9c alike. It was 1.62 mV before the two switches from the front output
  to the RSD comparators grew to four times ``tgate``, which D1 needs
  (``doc/failures/d1-front-kick.md``), so the extra load on the front output costs 0.4 mV there.
  The worst sign-off figure is 1.40 mV at slow. No mend has been tried yet.

At commit 36cdbbd the ``supply`` run at ``fast_high_rc`` read a hold gap of 0.024 ns, where one
0.37 ns time step of the bench's solver covered the fall of P1, AA, the three delay cells and HOLD's
return at one edge, and the reference setting read 1.28 ns on the same 4.8 us. The hold gaps are now
read less the two time steps in which their edges cross, so a step that covers a whole gap reads as
an overlap, and both crossings read more than 1.39 ns.

Three figures come closer to their limits here than at any sign-off corner:

- The ladder's mid-tap resistance at ``fast_high_rc`` is 38754 ohm, 3% under the 40000 ohm row,
  because high resistors at 85 C give the highest resistance of any case run. The slow corner gives
  36304 ohm.
- D1's threshold at ``slow_low_rc`` is 45.9 mV from nominal, against 42.0 mV at the slow corner and
  the 50 mV row. The reference taps' kick sets it, not the signal path.
- The window from an early phase's fall to its late phase's fall is 7.26 ns at ``slow_low_rc``,
  about the fast corner's 7.2 ns, because low resistors shorten the delay leaf while slow
  transistors lengthen the gates. The strobes keep 2.64 ns from the window's edges there, against
  2.73 ns at the fast corner.

The comparator bench contains no kit resistors or capacitors, so its figures at ``slow_low_rc`` are
those of the slow corner. Its rsd_threshold_error_mv of -49.7 mV there is the lone comparator's and
is held by no row. The RSD comparators' thresholds inside the stage are the row ``rsd_threshold``.

Run ``make crossings CROSSING_BENCHES="clock_overlap supply"`` again after any change to
``cells/clockgen.spice``, ``cells/rcdelay.spice``, ``netlist/strobes.spice`` or the RSD stage's
gating.
