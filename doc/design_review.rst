Design review
=============

The plan was reviewed against the specification before design work, and each fault below was fixed in the architecture. The last column names the bench and figure, or the open item in ``signoff/pending``, that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stage p-well tied statically to its diode's cathode is forward-biased to the drain by 2 VDD less V_D while the diode blocks, so the chain cannot climb.
     - blocks unregulated, regulation, settling
     - Two cross-gated nfet_g5v0d10v5 switches hold each p-well at the lower channel terminal.
     - ``stage`` bench (``well_low_v``, the well against the anode while blocking); ``unreg`` bench (``vpump_v`` and ``junction_ua``) at every corner
   * - 2
     - ``cmp`` sampled at the end of a passed period still sees ``vpump`` before that period's charge, so every regulation event is two pulses, which breaks ripple, PSRR and accuracy at ff_hot.
     - blocks ripple, psrr_10k, accuracy
     - In regulation a passed period blocks the next one.
     - ``loop`` bench, ``pulses_per_event`` at every corner; the logic bench case is open (``bias_pump:spec:logic_bench`` in ``signoff/pending``)
   * - 3
     - With one divider tap the hand-over drops ``vout`` by the filter drop and settling becomes 325 to 397 us.
     - blocks settling
     - A start tap, selected by ``byp`` through transmission gates, regulates ``vpump`` at the final ``vout`` during start-up.
     - ``loop`` bench, ``handover_mv`` and ``settle_us`` at ss_cold
   * - 4
     - Filter and divider sized at tt only fail PSRR and the divider current at ff_hot, and the output resistance of the modified chain is (4k - 6)/(fC).
     - blocks psrr_10k and the divider limit
     - Divider of 5.2 MOhm at tt, one of two equal chains in regulation.
     - ``psrr`` bench at every corner; ``loop`` bench ``idiv_ua`` at every corner; the model test of R_out is open (``model`` in ``signoff/pending``)
   * - 5
     - A high-resistance diode held to 0.3 uA cannot charge the gate of S2 within one half period at ss_cold.
     - blocks model_agreement, erodes settling
     - The anode of DH moves to node k - 2, which is high while ``clka`` is low.
     - ``unreg`` bench, ``shortfall_mv`` (gate of S2 150 ns after a ``clka`` fall against the end of that phase) at every corner
   * - 6
     - Ten stages reach about 22.8 V at ff_hot, beyond the well breakdowns of 16.4 V and 17.0 V.
     - blocks model_agreement at ff_hot
     - k = 7.
     - ``unreg`` bench at tt and ff_hot, ``vpump_v`` and ``junction_ua``
   * - 7
     - A 200 us mismatch run from a nominal start shows about 63% of each sample's offset.
     - false pass on accuracy, CI time
     - Two passes a sample, the second from the first one's regulation point, failing a sample that still drifts by more than 1 mV.
     - ``mismatch`` bench, ``vout_v`` at every corner. It reads each sample's own trip from ``vpump``, which droops to it within the run, rather than ``vout`` relaxing through the filter, so it runs one pass instead of two. The 1.5 ms comparison run of one ss_cold sample is open (``mismatch_long`` in ``signoff/pending``)
   * - 8
     - The budgets ignored the resistor corners and the temperature coefficient of res_xhigh_po, which ngspice drops.
     - erodes accuracy margin
     - Regulation tap centred between the corners, the coefficient carried in the error budget.
     - ``mismatch`` bench at every corner; the error budget is open (``error_budget`` in ``signoff/pending``)
