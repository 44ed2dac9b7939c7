Design review
=============

The plan was reviewed against the specification before design work (rows 1 to 8), and the first whole circuit was run, read and reviewed again (rows 9 to 16). The changed design (the last stage's gate drive, the comparator's preamplifier and the compensated divider) was then reviewed from the specification and the netlists alone, with short block runs of the reviewer's own (rows 17 to 20). The landing with the extracted core was run whole on a clean clone and its netlists read again, which gave rows 21 to 26. The design with the fail-safe start, the over-voltage limit and the deep n-wells on the stage nodes was then reviewed from the specification and the netlists alone, with short block runs of the reviewer's own, which gave rows 27 to 32. Each fault below was fixed in the architecture or the circuit, or is listed as open. The last column names the bench and figure, or the open item in ``signoff/pending``, that covers each case.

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
     - ``loop`` bench, ``pulses_per_event`` at every corner; ``logic`` bench, one ``clk_a`` pulse per regulated event and no pass right after a passed period, with the planted fault ``logic_passed_from_b``
   * - 3
     - With one divider tap the hand-over drops ``vout`` by the filter drop and settling becomes 325 to 397 us.
     - blocks settling
     - A start tap, selected by ``byp`` through transmission gates, regulates ``vpump`` at the final ``vout`` during start-up.
     - ``loop`` bench, ``handover_mv`` and ``settle_us`` at ss_cold
   * - 4
     - Filter and divider sized at tt only fail PSRR and the divider current at ff_hot, and the output resistance of the modified chain is (4k - 6)/(fC).
     - blocks psrr_10k and the divider limit
     - Divider of 5.2 MOhm at tt, one of two equal chains in regulation.
     - ``psrr`` bench at every corner; ``loop`` bench ``idiv_ua`` at every corner; ``tests/test_model.py``, the charge-sharing recursion against the stage equation's open voltage and R_out of 22 / (fC); ``model`` bench, ``model_agreement`` at every corner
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
     - ``mismatch`` bench, ``vout_v`` at every corner. It reads each sample's own trip from ``vpump``, which droops to it within the run, rather than ``vout`` relaxing through the filter, so it runs one pass instead of two. Two ss_cold samples run to 1.5 ms (``make mismatch-long``) agree with it within 0.66 mV (design notes)
   * - 8
     - The budgets ignored the resistor corners and the temperature coefficient of res_xhigh_po, which ngspice drops.
     - erodes accuracy margin
     - Regulation tap centred between the corners. The error budget carries the coefficient on R_f alone, and the datasheet states that its figures at ss_cold and ff_hot hold every res_xhigh_po at 25 C.
     - ``mismatch`` bench at every corner; ``doc/error_budget.rst``, the coefficient's shift of the filter drop at each corner from the kit's value
   * - 9
     - The comparator decides in 1.4 to 1.6 us behind the divider's tap, so each regulated event is two to five pulses and lifts ``vpump`` by about 100 mV, and ripple is 5.9 to 8.8 mV.
     - blocks ripple, psrr_10k
     - A preamplifier ahead of a faster latch, and the regulation tap compensated by MIM capacitors so that it follows the steps of ``vpump``.
     - ``comparator`` bench (``rise_delay_ns``, ``fall_delay_ns``, ``hysteresis_mv``, ``supply_shift_mv``) at every corner; ``loop`` bench ``pulses_per_event`` and ``event_step_mv`` (row ``event_step``) at every corner
   * - 10
     - Events 57 to 80 us apart fall inside the two-period fit at 10 kHz, and at tt ``vout`` still drifts by 10 mV across it, so the fit holds ripple and drift as well as the supply path.
     - false fail or pass on psrr_10k
     - Two runs from the same state with the tone's sign reversed; the rejection comes from half the difference of the two fits.
     - ``psrr`` bench, ``rejection_db`` beside ``rejection_single_db`` at every corner; pytest case with ripple that does not follow the tone
   * - 11
     - The loop window at tt holds the filter's settling tail (peaks 4.0286, 4.0218, 4.0178 V), so ``ripple_mv`` and ``vout_v`` read high.
     - false fail on ripple
     - Every window figure from one ``--window-start`` in the post script, with the drift across the window printed.
     - ``loop`` bench ``window_drift_mv`` at every corner; pytest case of an exponential plus a sawtooth
   * - 12
     - DH carries about 10 uA into SG through every ``clka``-high half (4.7 uA on average a chain at ss_cold), and SG and S1 switch together, so S2 is still on when S1 grounds C7.
     - erodes output and supply current
     - The gate of S2 is driven from a boost node through a pfet that is off while node 6 is high, and SG is driven from the fall of ``clkb``, ahead of S1.
     - ``unreg`` bench ``dh_charge_pc`` at every corner on the schematic (design notes, before and after); on the extracted core ``gate_at_s1_mv`` and ``supply_current`` of the ``loop`` bench
   * - 13
     - The gate of S2 reaches only node 6, so the bottom plate of C7 stops a threshold below it (2.1 V against 2.9 V at ss_cold).
     - erodes the modified stage's gain
     - A boost capacitor, charged from node 6 while ``clka`` is high and lifted while it is low, gives the gate of S2 a level above node 6.
     - ``unreg`` bench ``s2_drop_mv`` at every corner; ``chain`` bench ``vpump_v``
   * - 14
     - The deep n-wells at ``vpump`` start below the first p-wells and the inner p-wells climb ahead of ``vpump``, forward-biasing their junctions after each enable, which the runs do not show because the junctions have no area.
     - start-up substrate current, latch-up hazard
     - None kept. Selectors that hold the deep n-well at the higher of ``vdd`` and ``vpump`` were tried and left 567 to 666 mV (design notes).
     - ``loop`` and ``stress`` benches ``well_forward_mv`` (rows ``well_forward``, ``well_forward_stress``); open in ``signoff/pending``
   * - 15
     - The mismatch estimator's centre is about 30 mV below the loop's ``vout_v`` at tt and ff_hot, because it missed the rise of ``vpump`` after the event's last pulse and took the first event after a start from the operating point.
     - false pass or fail on accuracy
     - Each sample starts in the state of a settled regulated cycle (controller, comparator latch and the regulation chain set from a nominal run) just above every sample's trip, and takes the mean of ``vpump`` over its first whole cycle.
     - ``mismatch`` bench with ``--samples 0`` against the loop bench's ``vout_v`` at every corner, within 1.1 mV (design notes); the 1.5 ms comparison is ``make mismatch-long``
   * - 16
     - The 90 mismatch samples take 450 of 587 CPU minutes, and CI 83 of its 120 minutes before the drawn core is added.
     - blocks every later landing
     - Shorter psrr runs from near the regulated state, the comparator bench short, and mismatch samples of about 1.3 CPU minutes from a settled regulated cycle.
     - CI wall time and each bench's CPU time in the README's results
   * - 17
     - One pulse of the regulation chain lifts ``vpump`` by 34 mV at tt and 52 mV at ff_hot, and the review took the droop that follows as 1.3 mV a millisecond, a limit cycle of 15 to 25 ms that the 160 us filter cannot smooth.
     - none (the case does not hold)
     - None. The load of 0.88 uA on 670 pF droops at 1.3 mV a microsecond, so the cycle is about 20 us, well inside the filter's time constant.
     - ``loop`` bench ``ripple_mv`` and ``event_step_mv`` at every corner
   * - 18
     - At ff, 1.98 V, 85 C the boost node peaks at 5.35 V to the substrate with ``vpump`` at 4.1 V and 5.44 V with ``vpump`` at 4.3 V, and SB sees about 5.2 V from source to drain in the gap after ``clka`` falls.
     - erodes the stress margin
     - None yet. A clamp from the boost node to ``vpump`` or a smaller swing of the boost capacitor is the remedy if the stress figure comes near its limit.
     - ``stress`` bench ``max_pair_v`` at ff_hot, over start-up and regulation
   * - 19
     - The inverter that drives the boost capacitor's plate is pulled past both rails by node 6's edges through the capacitor: its output falls to -0.55 to -0.60 V on every ``clka`` fall at every corner and rises to 2.47 V at ff_hot, so its pfet_01v8 and nfet_01v8 see 2.56 V and 2.47 V while conducting.
     - hazard (1.8 V devices above their rating)
     - Fixed. A 14 by 14 um MIM capacitor from the plate to ``vdd`` holds the plate by charge sharing, because node 6's edges reach it faster than any inverter answers. On the schematic the plate now stays between -0.064 V and the supply at every corner, and the last stage's 1.8 V devices see at most 1.91 V at tt and 2.09 V at ff_hot, where ``clka`` itself reaches 2.056 V on the 1.98 V supply. Delaying the inverter's input alone left the plate at -0.38 to 2.19 V at tt (design notes, Boost plate and series-switch gate below ground).
     - ``stress`` bench ``thin_oxide_v`` at ff_hot; the 40 us block runs on the schematic and the extracted core in the design notes
   * - 20
     - S1 turns off while node 6 is still falling, so the bottom plate of C7 and the gate of S2 are dragged to -0.67 to -0.71 V and -0.36 to -0.49 V on every ``clka`` fall, clamped by the drain junctions of S1 and SG to the substrate (1 to 4 fC a cycle).
     - hazard (substrate injection beside the deep n-wells and the logic)
     - Fixed. S1's gate is driven from ``clka`` through two inverters, so S1 turns off 0.30 to 0.36 ns after ``clka`` falls, once node 6 has fallen and several nanoseconds before SG releases the gate of S2 (the clock driver's gap, 5.0 ns at ff_hot), and turns on 0.23 to 0.60 ns after ``clka`` rises. C7's plate and the gate of S2 now dip to -0.21 to -0.28 V and -0.22 to -0.34 V for about 50 ps on the schematic (-0.08 to -0.09 V and -0.15 to -0.19 V on the extracted core), and the forward charge of S1's and SG's drain junctions fell from 0.96 and 0.011 fC a cycle to under 0.001 fC at tt, and from 4.7 and 4.5 fC to under 0.001 fC at ff_hot.
     - ``stress`` bench ``substrate_forward_mv``; the 40 us block runs on the schematic and the extracted core in the design notes
   * - 21
     - ``en`` rises while ``vref`` is 0 V, a reference that is still starting or missing. The comparator's bias comes from ``vref``, so it is unbiased, its second stage is held high and ``cmp`` reads "below the trip" (0.13 mV against 1.98 V with ``vref`` valid, block run at ff_hot with ``vpump`` 0.25 V above the trip). The controller passes every period to both chains with ``byp`` high.
     - destroys devices and the sensor from a late reference
     - Fixed. ``comparator_bias`` gives ``bias_ok`` from a replica of its current against a resistor, the comparator holds its second stage low ("stop") until ``bias_ok`` is high, and the controller passes no period while the synchronised ``bias_ok`` is low and starts its count only on a high sample with a valid bias (design notes, Fail-safe start).
     - ``failsafe`` bench at every corner, ``clock_edges`` (row ``failsafe_edges``, none while ``vref`` is absent) and ``start_us`` (row ``failsafe_start``)
   * - 22
     - With the clock never gated one chain reaches 16.41 V in 100 us at ff_hot, past the 16.38 V p-well to deep n-well breakdown, with about 10 V on the gates of S2, SG and SB, 16.2 V across the bypass level shifter, and the regulation tap clamped at 2.57 V through the drain junction of ``xrp`` into the n-well on ``vdd``. Any single failure of the loop ends there.
     - destroys devices after any single failure of the loop
     - Fixed. The ``overvoltage`` block compares a tap of its own on the divider string (``sense``) with ``vref`` through a thick-oxide input pair and its own bias branch, and while ``over`` is high the controller passes no period to either chain (design notes, Over-voltage limit). The trip follows ``vref``, so the datasheet bounds ``vref`` from above.
     - ``overvoltage`` bench ``trip_v`` at every corner with 30 mismatch samples (row ``overvoltage_trip``); ``make open-loop`` (``signoff/records/open_loop.md``), the whole circuit at ff_hot for 150 us with ``cmp`` held low on a patched copy
   * - 23
     - While the IP is disabled the deep n-wells on ``vpump`` sit at 2 mV and the p-wells of D1 to D7 at 1.58 down to 0.23 V (loop bench operating point, tt), so the junctions would conduct for as long as the IP is off and at every start (1.5 to 1.7 V in the loop bench).
     - off-state supply current and substrate injection, latch-up hazard
     - Fixed. Each stage's deep n-well and n-well ring sit on that stage's own cathode, S2's on node 7 and DB's on the boost node, in the schematic and the drawing (design notes, Deep n-wells on the stage nodes). The stage nodes then carry the deep n-wells below ground at the first clock edges of a start, which ``substrate_forward_mv`` now includes.
     - ``loop`` bench ``well_forward_mv`` from time 0 (row ``well_forward``) and ``stress`` bench ``well_forward_mv`` (row ``well_forward_stress``); ``stress`` bench ``substrate_forward_mv`` over the deep n-wells (row ``substrate_forward``)
   * - 24
     - The pending row for the drawn chain's LVS covered the whole check, so a real layout error would have left CI open. The mismatch came only from well-junction diodes in the drawn cell's schematic, which no extraction of this kit produces.
     - no LVS gate on the drawn core
     - Fixed. The junctions stand in ``pump_wells``, a simulation-only cell that the layout script writes from the drawn boxes, with the wells and stage nodes as ports of ``pump_chain``. LVS of Magic's own extraction is a plain check, and a second planted layout fault (a well switch's gate on the wrong node) passes DRC and fails LVS.
     - ``signoff/pump_chain.toml``: ``lvs`` and the ``[[fault]]`` entries ``layout_dnwell_spacing`` (drc) and ``layout_well_switch_gate`` (lvs); ``tests/test_pump_wells.py`` compares ``design/pump_wells.spice`` with the drawing
   * - 25
     - The psrr bench started from a ``.ic`` guess 30 us before the tone, before the loop had settled. From a settled loop the rejection was 46.8, 49.2 and 43.4 dB at tt, ss_cold and ff_hot against the bench's 46.1, 54.0 and 49.9 dB, because the tone moves the event timing and what a two-period fit keeps of it depends on the tone's phase against the event cycle.
     - false margin on the main figure
     - Fixed. The bench starts from the settled regulated cycle of the mismatch bench, and the tone starts at a chosen phase of the corner's event period. ``make psrr-phases`` fits eight starts a period at each corner and tone, and the bench in CI uses the worst phase of that record (design notes, Supply rejection against the tone's start).
     - ``psrr`` bench at every corner (rows ``psrr_10k``, ``psrr_100k``); ``signoff/records/psrr_phases.md``
   * - 26
     - In the ``unreg`` bench ``shortfall_mv`` and ``junction_ua`` started at 0 and took a maximum, so they printed 0 when every measurement behind them failed.
     - false pass
     - Fixed. Every measure starts from a value that cannot pass, and each figure is printed only when every measure behind it passed, so a failed measure leaves the figure missing and its row fails.
     - ``unreg`` bench at every corner (row ``unregulated`` and its printed figures)
   * - 27
     - The well-junction cards in ``pump_wells`` run with no area, and a kit junction card with no area carries no current at all in ngspice (0 A from 0.3 to 1.1 V forward on the deep n-well card, against 0.18 mA at 0.5 V with an area of 1 um2), so no bench can show a well junction conducting.
     - verification gap (hides any forward-biased well junction)
     - None in the circuit. The cards with their drawn areas stall the transient (design notes, Well junctions that ngspice cannot step, and Deep n-wells on the stage nodes), so the benches watch the junction voltages instead (``well_forward_mv``, ``substrate_forward_mv``), and ``pump_wells`` carries each junction's zero-bias capacitance as a capacitor.
     - open: ``well_junction_forward`` in ``signoff/pending``; ``loop`` and ``stress`` benches ``well_forward_mv`` and ``substrate_forward_mv``
   * - 28
     - With the deep n-wells on the stage nodes, the first fall of ``clkb`` after enable takes node 5 to -1.10 V at ff_hot, -1.04 V at tt and -1.00 V at ss_cold, and nodes 3, 4 and 6 to -0.45 to -0.74 V (one chain from the disabled state with the reservoir and the divider as load), so the substrate to deep n-well junctions are forward-biased at every start. Given an area, the junction clamps node 5 at -0.74 V with a model peak of 25 mA.
     - substrate injection at every start, latch-up hazard
     - Fixed for a start from an operating point with ``en`` low. After a power-up by the datasheet's rule the stage nodes still fall below ground (``power_up_substrate_forward`` in ``signoff/pending``). The clock drivers rest with both phases low while the IP is disabled, released by the first period that the controller passes, so every stage node first moves up from its resting level, and from such an operating point a soft start raises the plates' swing over about 55 us (design notes, Stage nodes below ground at start-up). The stress bench, which starts there, gave 180.9 mV at ff_hot, on the gate of S2, with every stage node higher.
     - ``stress`` bench ``substrate_forward_mv`` over the deep n-wells (row ``substrate_forward``), from an operating point with ``en`` low; after a power-up, open: ``power_up_substrate_forward`` in ``signoff/pending``
   * - 29
     - On every falling anode edge the p-wells of D6, D7, Dout and DB stand 0.66 to 0.76 V above their anodes for 1.3 to 2.7 ns at ff_hot, with ``vpump`` held at 4.75 V (one chain, schematic). The same run with the deep n-wells on ``vpump`` gives 0.66 to 0.82 V and wider well switches 0.62 to 0.78 V, so the stage node's edge rate sets it. The MOS junction's current is simulated, but the lateral and vertical npn that it would turn on are not modelled.
     - possible charge loss from each stage node, not confirmed
     - None yet. A slower fall of the stage nodes or a well bootstrapped to the anode are the remedies if the npn current proves significant.
     - open: ``well_to_anode`` in ``signoff/pending``
   * - 30
     - The controller's only reset is ``en`` low, so with ``en`` high while ``vdd`` ramps its flip-flops come up arbitrary. With ``ready`` up the start mode is skipped with ``vpump`` at 0 V and the bypass open, and settling takes about 160 us plus 4.6 filter time constants, far past 300 us. With the ``bias_ok`` synchroniser up, up to two periods can pass before the bias is valid. Found from the netlist, not simulated, because a flip-flop's power-up state in ngspice is not a property of the circuit.
     - breaks settling and the fail-safe start after a power-up with ``en`` high
     - None in the circuit. The datasheet requires ``en`` low while ``vdd`` ramps and for at least 100 us after it is within its range, with ``clk`` running.
     - ``logic`` bench, ``unknown_outputs`` (reset test from unknown flop states); ``startup`` and ``startup_clock`` benches, whose runs with ``en`` high through the ramp are printed apart as ``wrong_en_high`` and listed in ``signoff/pending``
   * - 31
     - The comment of the over-voltage block said that ``over`` is high while the block is unbiased, but with ``vpump`` at 1.0 V, ``en`` high and ``vref`` removed ``over`` stayed low at ff_hot, while ``bias_ok`` fell and stopped the pump.
     - wrong documentation of a safety path
     - Fixed in the comment and the design notes. The fail-safe start rests on ``bias_ok``, not on ``over``.
     - ``failsafe`` bench at every corner
   * - 32
     - At ff_hot the comparator's preamplifier outputs reach 2.07 to 2.08 V on the edges of ``vref`` and ``en``, the over-voltage block's output 2.07 V and -0.20 V on the edges of ``vref``, and both reference drains 2.04 V.
     - hazard (1.8 V devices near their rating)
     - None. Each stays under the ``thin_oxide`` row's 2.1 V.
     - ``stress`` bench ``thin_oxide_v`` at ff_hot (row ``thin_oxide``, open at 2.155 V from the boost plate's inverter)
