Crossings of the operating ranges
=================================

The corners that CI runs move process, supply, temperature and passives together (tt, ss_cold, ff_hot). The specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow, so the ``chain``, ``unreg`` and ``comparator`` benches were run at the three corners below. The pump core is the drawn one, simulated from its extraction with the drawn well junctions (``build/pump_chain_extracted.spice``), as in the whole-circuit configuration. The clock driver, divider, comparator and comparator bias are schematic.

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

The figures come from one run of ``make crossings JOBS=2``, which calls ``signoff sim signoff/records/crossings.toml chain unreg comparator -j 2 --corner ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc``. The circuits and benches are those of commit 5ef2b7f, and the configuration is the one committed with this page. Each simulation ran on one thread. The nine runs took 25.3 CPU minutes in all: 2.3 to 2.6 minutes for each ``chain`` run, 5.8 to 6.2 minutes for each ``unreg`` run and 8 to 9 seconds for each ``comparator`` run. ``signoff sim`` judges no row, so the limits below were compared by hand.

Results
-------

The ``chain`` bench runs one chain alone, and the ``unreg`` bench runs both chains with the clock never gated, each with a 1.2 uA load over 200 us. The measures that feed the ``unreg`` figures (clock edge times, node probes at those edges and the 21 junction currents) stay in the run logs.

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
     - 7.855 V
     - 11.371 V
     - 15.876 V
   * - ``chain.vpump_early``, 180 to 190 us
     -
     - 7.851 V
     - 11.365 V
     - 15.870 V
   * - ``chain.vpump_drift_mv``
     -
     - 4.09 mV
     - 6.18 mV
     - 6.43 mV
   * - ``unreg.vpump_v`` (unregulated)
     - at least 4.4 V at 1.62 V, slow, -40 C
     - 8.179 V
     - 11.733 V
     - 16.179 V
   * - ``unreg.vpump_early``, 180 to 190 us
     -
     - 8.176 V
     - 11.729 V
     - 16.175 V
   * - ``unreg.vpump_drift_mv``
     -
     - 2.23 mV
     - 3.61 mV
     - 3.88 mV
   * - ``unreg.shortfall_mv``
     -
     - 1.906 mV
     - 0.923 mV
     - 0 mV
   * - ``unreg.junction_ua``
     -
     - 1.37e-4 uA
     - 8.48e-5 uA
     - 8.88e-5 uA
   * - ``unreg.s2_drop_mv``
     -
     - -11.20 mV
     - 0.558 mV
     - 1.85 mV
   * - ``unreg.gate_at_s1_mv``
     -
     - 6.57 mV
     - -81.36 mV
     - 45.62 mV
   * - ``comparator.rise_delay_ns`` (comparator_rise_delay, project)
     - at most 300 ns
     - 61.2 ns
     - 57.5 ns
     - 68.6 ns
   * - ``comparator.fall_delay_ns`` (comparator_fall_delay, project)
     - at most 300 ns
     - 67.2 ns
     - 64.1 ns
     - 73.4 ns
   * - ``comparator.supply_shift_mv`` (comparator_supply_shift, project)
     - at most 0.1 mV
     - 0.0015 mV
     - 0.002 mV
     - 0.0005 mV
   * - ``comparator.hysteresis_mv``
     -
     - 1.631 mV
     - 3.170 mV
     - 2.682 mV
   * - ``comparator.offset_mv``, no mismatch
     -
     - -0.931 mV
     - -0.931 mV
     - -0.934 mV

The limit of chain_unregulated is the drawn core's, and that of unregulated is the specification's, which sets it at the slow, cold, low-supply crossing alone. The comparator rows marked project come from the architecture's budgets, not from the specification. The comparator_offset row judges the sigma of 30 mismatch samples, which this run does not make, so the nominal offset has no limit here.

Every run completed at each crossing, and every figure with a limit met it.

Notes
-----

At ff_hot_high_rc the unregulated output reaches 16.18 V with both chains and 15.88 V with one, and its average still rose by 3.9 mV between the last two 10 us windows. This is 0.2 V below the kit's p-well to deep n-well breakdown of 16.38 V (Design notes, Gate drive of the series switch). No breakdown current shows, but ``junction_ua`` holds only the deep n-well to substrate junctions, because the p-well junctions run with no area and their current is not simulated. The output reaches this level only with the clock never gated.

At ss_cold_low_rc the bottom plate of C7 stands at least 11.2 mV above node 6 at the end of each of the last three ``clka``-low halves, so ``s2_drop_mv`` is negative. At ff_hot_low_vdd the gate of S2 is at least 81 mV below ground as ``clka`` crosses mid-rail on its way up, the only negative ``gate_at_s1_mv`` of the three crossings.
