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
below at both crossings, one run at a time, and prints each run's figures as it goes. Each run
leaves its deck, log and the command's output (``sim.log``) in
``build/signoff/crossings-BENCH-CROSSING``. The target fails if any run exits with an error or
prints no figures. To run some benches again, name them::

   make crossings CROSSING_BENCHES="clock_overlap"

The whole set takes about 30 minutes, most of it in ``supply``, ``front_settle`` and ``comparator_speed``.

Results
-------

The table below comes from ``make crossings`` at commit 934f8ae, with fc_ota and front_array drawn and
extracted (C only) and every other block on its schematic. ``front_settle`` at ``slow_low_rc`` was
run again alone after the front array's layout changed during the first run, and ``supply`` was
added to the set and run after the others. The crossing configuration has no rows, so the last
column compares each figure with the row that ``signoff/kunpipe.limits.toml`` (the specification's)
or ``signoff/kunpipe.toml`` (the project's) holds at the sign-off corners.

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
     - error_mv 0.0018, residue_v 0.8003
     - specification, front_settle, at most 2 mV
     - yes
   * - ``front_settle``
     - ``fast_high_rc``
     - error_mv 1.619, residue_v 0.7975
     - specification, front_settle, at most 2 mV
     - yes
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
     - strobe_margin_ns 2.657, idd_ua 143.5
     - project, strobe_margin, at least 1 ns; specification, supply_current (at most 240 uA)
     - yes
   * - ``supply``
     - ``fast_high_rc``
     - strobe_margin_ns 4.983, idd_ua 127.4
     - project, strobe_margin, at least 1 ns; specification, supply_current (at most 240 uA)
     - yes

Every block worked at both crossings, and every figure that a row holds met it. Three figures come
closer to their limits here than at any sign-off corner:

- The ladder's mid-tap resistance at ``fast_high_rc`` is 38754 ohm, 3% under the 40000 ohm row,
  because high resistors at 85 C give the highest resistance of any case run. The slow corner gives
  36304 ohm.
- The front residue error at ``fast_high_rc`` is 1.62 mV against the 2 mV row. The last clean-clone
  CI run gave 1.14 mV at the slow corner as the worst sign-off figure.
- The window from an early phase's fall to its late phase's fall is 7.26 ns at ``slow_low_rc``,
  about the fast corner's 7.2 ns, because low resistors shorten the delay leaf while slow
  transistors lengthen the gates. The strobes keep 2.66 ns from the window's edges there, against
  2.73 ns at the fast corner.

The comparator bench contains no kit resistors or capacitors, so its figures at ``slow_low_rc`` are
those of the slow corner. Its rsd_threshold_error_mv of -49.7 mV there is the lone comparator's and
is held by no row. The RSD comparators' thresholds inside the stage are the row ``rsd_threshold``.

Run ``make crossings CROSSING_BENCHES="clock_overlap supply"`` again after any change to
``cells/clockgen.spice``, ``cells/rcdelay.spice`` or ``netlist/strobes.spice``.
