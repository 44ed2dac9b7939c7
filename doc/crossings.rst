Crossings of the operating ranges
=================================

The corners that CI runs move process, supply, temperature and passives together (tt, ss_cold, ff_hot). The specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow, so the ``chain``, ``unreg``, ``comparator``, ``failsafe`` and ``overvoltage`` benches were run at the three corners below. The pump core is the drawn one, simulated from Magic's extraction of ``build/pump_chain.gds`` with its well junctions in ``pump_wells``, as in the whole-circuit configuration. The clock driver, controller, divider, comparator, comparator bias, over-voltage limit, filter and bypass switch are schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high

Run
---

The figures come from one run of ``make crossings JOBS=1``, which calls ``signoff sim signoff/records/crossings.toml chain unreg comparator failsafe overvoltage -j 1 --corner ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc``. The circuits and benches are those of commit ab10c46, the final circuit with the fail-safe start, the over-voltage limit, the deep n-wells on the stage nodes and the clock driver's start latch and soft start, and the configuration is the one committed with this page. Each simulation ran on one thread. The fifteen runs took 61 minutes of wall time together, beside eight other simulations on eight cores (the open-loop and supply-rejection records). ``signoff sim`` judges no row, so the limits below were compared by hand.

Results
-------

The ``chain`` bench runs one chain alone, and the ``unreg`` bench runs both chains with the clock never gated, each with a 1.2 uA load over 200 us. The measures that feed the ``unreg`` figures (clock edge times, node probes at those edges and the junction currents) stay in the run logs. The ``failsafe`` bench enables the whole circuit with ``vref`` at 0 V and raises it at 30 us; the ``overvoltage`` bench ramps ``vpump`` up and down through a source impedance into the divider and the limit.

.. list-table::
   :header-rows: 1
   :widths: 34 24 14 14 14

   * - Figure
     - Limit
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ff_hot_high_rc
   * - ``chain.vpump_v`` (chain_unregulated)
     - at least 4.4 V at every corner
     - 7.526 V
     - 10.928 V
     - 15.352 V
   * - ``chain.vpump_early``, 180 to 190 us
     -
     - 7.522 V
     - 10.925 V
     - 15.348 V
   * - ``chain.vpump_drift_mv``
     -
     - 3.16 mV
     - 3.90 mV
     - 3.96 mV
   * - ``unreg.vpump_v`` (unregulated)
     - at least 4.4 V at 1.62 V, slow, -40 C
     - 7.811 V
     - 11.242 V
     - 15.611 V
   * - ``unreg.vpump_early``, 180 to 190 us
     -
     - 7.810 V
     - 11.241 V
     - 15.609 V
   * - ``unreg.vpump_drift_mv``
     -
     - 1.48 mV
     - 1.87 mV
     - 2.05 mV
   * - ``unreg.shortfall_mv``
     -
     - 4.145 mV
     - 4.943 mV
     - 2.319 mV
   * - ``unreg.junction_ua``
     -
     - 3.17e-5 uA
     - 2.54e-6 uA
     - 1.90e-5 uA
   * - ``unreg.s2_drop_mv``
     -
     - 0.599 mV
     - 0.663 mV
     - 1.062 mV
   * - ``unreg.gate_at_s1_mv``
     -
     - 3.80 mV
     - 20.15 mV
     - 36.39 mV
   * - ``comparator.rise_delay_ns`` (comparator_rise_delay, project)
     - at most 300 ns
     - 61.0 ns
     - 57.4 ns
     - 68.3 ns
   * - ``comparator.fall_delay_ns`` (comparator_fall_delay, project)
     - at most 300 ns
     - 67.0 ns
     - 64.0 ns
     - 73.2 ns
   * - ``comparator.supply_shift_mv`` (comparator_supply_shift, project)
     - at most 0.1 mV
     - 0.0015 mV
     - 0.0025 mV
     - 0.0005 mV
   * - ``comparator.hysteresis_mv``
     -
     - 1.631 mV
     - 3.170 mV
     - 2.682 mV
   * - ``comparator.offset_mv``, no mismatch
     -
     - -0.936 mV
     - -0.933 mV
     - -0.934 mV
   * - ``failsafe.clock_edges`` (failsafe_edges, project)
     - at most 0
     - 0
     - 0
     - 0
   * - ``failsafe.start_us`` (failsafe_start, project)
     - at most 10 us
     - 2.401 us
     - 2.401 us
     - 2.400 us
   * - ``overvoltage.trip_v`` (overvoltage_trip, project), no mismatch
     - 4.5 to 5.0 V
     - 4.748 V
     - 4.719 V
     - 4.725 V
   * - ``overvoltage.release_v``
     -
     - 4.714 V
     - 4.696 V
     - 4.669 V

The limit of chain_unregulated is the drawn core's, and that of unregulated is the specification's, which sets it at the slow, cold, low-supply crossing alone. The rows marked project come from the architecture's budgets, not from the specification. The comparator_offset row judges the sigma of 30 mismatch samples, and overvoltage_trip judges 30 mismatch samples too; this run makes no samples, so the nominal offset has no limit here and the nominal trip is only compared with the row's window.

Every run completed at each crossing, and every figure with a limit met it.

Notes
-----

At ff_hot_high_rc the unregulated output reaches 15.61 V with both chains and 15.35 V with one, and its average still rose by 2.1 and 4.0 mV between the last two 10 us windows. This is 0.8 V below the kit's p-well to deep n-well breakdown of 16.38 V (Design notes, Gate drive of the series switch), and the output reaches this level only with the clock never gated and the over-voltage limit left out, as the ``unreg`` and ``chain`` benches do. ``junction_ua`` holds only the n-well of SB, because the isolated wells' junctions run with no area and their current is not simulated.

Against the record on the circuit of commit 5ef2b7f, the unregulated output fell by 0.37 V at ss_cold_low_rc, 0.49 V at ff_hot_low_vdd and 0.57 V at ff_hot_high_rc with both chains (0.33, 0.44 and 0.52 V with one). That circuit came before the clock driver's hold capacitors, the last stage's delayed S1, the wells' move to the stage nodes and the start-up changes; for the wells' move alone the design notes give 0.33 V at ss_cold, most of it from the well junctions' capacitance. ``s2_drop_mv`` is now positive at every crossing, and the gate of S2 no longer falls below ground as ``clka`` rises (``gate_at_s1_mv`` 3.8 to 36 mV).

The fail-safe start counted no clock edge while ``vref`` was absent and passed the first ``clk_a`` pulse 2.40 us after ``vref`` reached 1.2 V at every crossing, the same two falling clock edges of the synchroniser as at the three corners. The nominal over-voltage trip stays within 30 mV over the crossings (4.719 to 4.748 V), inside the 30-sample spans of the corners (4.651 to 4.819 V in the design notes).
