Design notes
============

Each entry records a design failure met while building the schematic, its cause and its fix. Figures name the run that made them.

Stage diode drop
----------------

The stage diode was sized with ``bench/stage.sp`` (one nfet_g5v0d10v5 diode in its isolated well with both well switches, the anode swinging 1.8 V either side of the cathode at 1 MHz through 47 kOhm). With 20/0.5 um the drop while it conducts is 0.835 V at 20.5 uA (tt) and 0.954 V at 18.0 uA (ss_cold), from ``signoff sim signoff/bias_pump.toml stage`` at each corner, schematic. A DC sweep of the bare device in a scratch deck gave 0.875 V (10/0.5 um) and 0.833 V (20/0.5 um) at 20 uA at tt, so the width was doubled from the plan's 10 um.

These drops are about 80 mV above the plan's 0.75 V at tt and at the top of its 0.85 to 0.95 V range at ss_cold. The stage equation still gives about 6.9 V open-circuit at ss_cold (VDD 1.62 V, a = 0.99, dS = 0.5 V), well above the 4.4 V row, so k = 7 and C = 55 pF (30 MIM units of 1.82 pF, 54.5 pF) were kept. The well follows the anode within 0.4 mV while the diode blocks.

Well junctions that ngspice cannot step
---------------------------------------

Cause: the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` and ``diode_ps2dn`` carry a series resistance of 0.9 nOhm per um2, which ngspice 45 turns into an internal node with about 1e11 S of conductance. On a node of high impedance, such as a p-well between its two well switches, every transient stalled at steps of 1e-13 s or stopped with "timestep too small", at any drawn area from 1 um2 up. Gear integration, larger gmin and rshunt did not help.

Fix: the p-well to deep n-well junctions are instantiated with ``area=0`` and their bottom area carried in the sidewall term (``perim`` plus 0.98 times the area, because the two capacitance coefficients of the model are within 2%). This keeps the junction capacitance and breakdown and lets the runs complete. The forward current of these junctions is lost, because ngspice computes the saturation current from the area alone, so ``junction_ua`` of the unreg bench holds only the deep n-well to substrate junctions, which keep their full areas on the low-impedance ``vpump`` node. This is listed in ``signoff/pending``.

Controller flip-flops in ngspice
--------------------------------

Cause: at ngspice's default truncation tolerance (trtol 7), the transistor netlists of the kit's flip-flops changed state on the wrong clock edge, and the synchroniser and the start-up counter misbehaved without any error. In the first whole-circuit loop run this showed as ``byp`` rising again after the controller had entered regulation.

Fix: every run uses ``method=gear trtol=0.1``, set once in ``[spice]`` of ``signoff/bias_pump.toml``. A run with the step held to 0.05 ns matched the RTL, and so did this setting with 1 and 10 ns steps.

The setting costs time. Copies of the tt loop deck were run with trtol 7 and 1 beside the sign-off run. With trtol 7 the whole 450 us took 10 CPU minutes against about 20 at trtol 0.1, but ``vout`` settled at 3.76 V, because the controller again left its states on wrong edges. With trtol 1 the first 30 us (both chains pumping) ran 1.6 times faster than at trtol 0.1, but the whole run was stopped unfinished after 19 CPU minutes, about what the whole trtol 0.1 run took, so trtol 0.1 stays and trtol 1 was not checked against the RTL.

Clock driver
------------

The first sizing (160 um output pfet) rose in 17 ns at tt and would have failed the 20 ns edge at ss_cold, so the output pfet was widened to 320 um at L = 0.18 um. Plain output feedback in the non-overlap generator let the phases overlap by 1.6 ns at the 10% points at tt, because a 10 to 20 ns edge takes several ns to fall from the NOR threshold to 10%. A low-threshold sense inverter (0.42/4 pfet) and a slow-releasing hold inverter (0.42/4 nfet) fixed it. With L = 0.15 um output devices the idle driver leaked 10.2 uA at ff_hot, and L = 0.18 um brought it to 3.8 uA. These figures come from scratch decks of the driver with a 4 x 55 pF plus 4 x 3 pF load per phase.

Cause: the long-channel devices of the sense and hold inverters carry 14 fF of gate each, and their channel charge was pushed into nodes of a few femtofarads at every edge. The hold nodes fell to -0.68 V and the sense nodes rose to 2.25 V at ff_hot, so 1.8 V devices saw 2.64 V and the hold inverters' drains were forward-biased to the substrate. The stress bench found it (``thin_oxide_v`` 2.64 V and ``substrate_forward_mv`` 681 mV at ff_hot, before the fix).

Fix: each weak device is a minimum-size one behind a 116 kOhm res_xhigh_po (0.69 by 40 um), and each hold node carries a 4 by 4 um MIM capacitor of about 32 fF, which sets the release delay. A 12 us copy of the ``chain`` bench with the driver's nodes saved (``signoff sim`` at each corner, extracted chain) gave these figures, the last 4 us of each run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - hold node, lowest
     - -0.69 to -0.045 V
     - -0.70 to -0.028 V
     - -0.68 to -0.063 V
   * - sense node, lowest and highest
     - -0.38 and 2.07 V to -0.038 and 1.88 V
     - -0.31 and 1.88 V to -0.067 and 1.70 V
     - -0.41 and 2.25 V to -0.018 and 2.05 V
   * - gap between the phases at 0.19 V
     - 7.6 to 7.5 ns
     - 11.3 to 14.1 ns
     - 6.2 to 5.0 ns

Without the hold capacitors and with 174 kOhm, the hold nodes still fell to -0.33 V at ff_hot, pushed down through the NOR's pfet gate when its output fell, and the gap shrank to 2.5 ns.

Comparator
----------

A regular pfet_01v8 latch load needs about 1.2 V of gate drive at ss_cold at 0.4 uA, which left both latch nodes at 0.43 V and the input pair in triode, so the loads and the bias mirror were changed to pfet_01v8_lvt. A short 0.42/1 second-stage pfet did not track the latch, and at ff_hot the hysteresis vanished and the offset reached 7.8 mV, so it was made a copy of the 1/8 load.

Cause of the slow decision: with 5 mV of overdrive behind the divider's tap the first comparator decided in 1.39 us rising and 0.87 us falling at tt, and 1.61 us and 1.07 us at ss_cold, against 300 ns in the architecture. The uncompensated tap had a time constant of about 1 us at ss_cold, from the divider's own capacitance and the comparator's input, and the single-stage latch regenerated weakly (its cross pair only 7.5% over the diodes, on nodes of about 230 fF). Its offset sigma was 2.13 mV, because the latch's pfet mismatch reached the input almost unscaled and the 1.41 um divider alone gave about 1.0 mV.

Fix: a preamplifier (nfet pair 32/4 um with res_xhigh_po loads, gain about 10) now sits ahead of a smaller latch (pair 8/2 um, lvt diodes 4/2 um, cross pair 1.5 times the diodes). The divider is 2.85 um wide, and its regulation tap is compensated by MIM capacitors (about 3.9 pF from ``vpump``, 7.3 pF to ground), so the tap follows a step of ``vpump`` at once, overshoots it by about 10% for the first microsecond while the upper resistors' own capacitance settles, and keeps under 1% after 4 us. The ``comparator`` bench (the real divider driven from a ``vpump`` source, the sample flip-flop on the output) gave these figures, ``signoff sim`` on a scratch configuration, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - rise delay, 5 mV overdrive
     - 63.6 ns (was 1743)
     - 72.7 ns (was 2119)
     - 58.2 ns (was 1451)
   * - fall delay, 5 mV overdrive
     - 69.1 ns (was 1298)
     - 78.9 ns (was 1647)
     - 63.0 ns (was 981)
   * - hysteresis at the tap
     - 2.44 mV
     - 1.31 mV
     - 3.14 mV
   * - offset sigma, 30 samples, comparator and divider
     - 0.795 mV
     - 0.777 mV
     - 0.819 mV

The comparator and its bias now draw 13.0 uA at tt against 3.9 uA before. A resistor load was chosen for the preamplifier because pfet loads left the input pair only about 0.12 V above its tail at ss_cold. The hysteresis follows temperature (1.5 mV at -40 C and 3.2 mV at 85 C at tt), and was not re-centred on 2 mV.

Start tap hand-over
-------------------

Cause: the first start tap (31 kOhm step, ratio 0.3038) put the start-mode trip of ``vpump`` just at the final ``vout``. Both chains keep pumping through the comparator's delay after the trip, so start mode overshot its trip by about 0.15 V, and ``vout`` fell back by that much after ``byp`` fell. The tt loop run showed 82 mV at the hand-over and 165 us of settling, and the ff_hot run 141 mV.

Fix: the step was raised to 66 kOhm (ratio 0.3105), which sets the start-mode trip about 0.15 V below the final ``vout``. The tt loop run then gave 43.6 mV at the hand-over and 91.6 us of settling, with ``vout`` at 4.015 V (``signoff sim signoff/bias_pump.toml loop --corner tt``, schematic).

Ripple and pulses per event
---------------------------

In regulation each event is three passed periods, two periods apart, because ``cmp`` rises 1.4 us after ``vpump`` crosses its trip and the sample at the end of the next blocked period still reads low. In the first tt run the three pulses lifted ``vpump`` by about 6, 40 and 42 mV. The 450 us tt loop run (``signoff sim``) gave 8.0 mV peak-to-peak at ``vout`` and the 400 us run in CI (``.ci/run`` of commit 28e20ff) 8.8 mV, against the specification's 5 mV. A faster comparator was the fix (see Comparator), and each event is now one pulse.

Mismatch bench
--------------

Cause: the first mismatch bench started ``vpump`` and ``vout`` at the nominal regulation point and measured ``vout`` in two 35 us passes, failing any sample whose drift, carried over 200 us, exceeded 1 mV. Every sample failed. While the controller counts its 16 start periods, ``byp`` is high and the bypass switch ties ``vout`` to ``vpump``. After the hand-over ``vout`` relaxes by the filter drop (about 60 mV at tt) with the 160 us filter time constant, so no sample can hold 1 mV within a run short enough for CI.

Fix: each sample now starts ``vpump`` and ``vout`` together at 4.075 V, above the trip of every sample and below the start-mode trip, and runs 85 us, because at ss_cold the first event takes twelve pulses (22 us). Nothing pumps until ``vpump`` has drooped to the sample's own trip in regulation. The post script takes the trip (``vpump`` at the first ``clk_a`` rise) and the top of that event, and gives the sensor node's DC point from the middle of the sawtooth that they bound, less the sensor current through R_f. The chain's inner nodes start from the operating point with the clocks at rest. In the first runs (two samples a corner, with the start at 4.09 V) the first event took six pulses and lifted ``vpump`` by 77 to 81 mV at tt, three pulses and 65 to 71 mV at ff_hot, and twelve pulses and 35 mV at ss_cold. The figure is an estimate built on the droop being linear. The two-pass bench with a 200 us hold of the architecture was not run, and is listed in ``signoff/pending``.

Bench lengths
-------------

At trtol 0.1 the whole circuit runs at about 3 CPU seconds a microsecond in regulation and 8 while both chains pump, so the benches were cut to keep ``make test`` within the CI time. The first whole ``signoff run`` (loop 450 us, psrr from a start at 0 V with the tone from 300 us, mismatch 90 us) was stopped after 60 minutes with the psrr runs still to come, which put the whole at about 115 minutes on 8 cores. The psrr bench starts ``vpump`` and ``vout`` at 4.02 V, which is above the start-mode trip and near the final ``vout``. The controller regulates from 20 us. With the first circuit and the tone from 120 us it gave 30.2 dB at tt and 38.9 dB at ss_cold, against 27.3 dB at tt from the start at 0 V. The benches now run as follows: the loop 650 us, averaged from 550 us (see Loop window on the extracted core); the psrr bench twice from the same start with the tone from 30 us (see Supply rejection from two runs); the mismatch bench from the regulated state to its second event (see Mismatch bench from the regulated state). Their run times at each corner are in the README's results.

Supply rejection from two runs
------------------------------

Cause: the psrr fit took in regulation ripple and the drift of ``vout`` from its ``.ic`` start as well as the supply path. Events came about 80 us apart at tt, close to the 100 us period of the tone, and ``vout`` still rose by about 10 mV across the fit window. The single fit gave 26.2 to 38.9 dB over the corners.

Fix: each psrr run now simulates the same start twice, the second time with the tone's sign reversed (``alterparam`` and ``reset``, which keep a mismatch sample). Both runs are identical up to the tone's start, which the post script checks on ``vdd`` before fitting. The post script fits both runs over the same two periods from the tone's start, which the deck writes into the raw files, and takes the rejection from half the difference of the two complex fits, so that ripple and drift which do not follow the tone cancel. The single-run figure is printed beside it as ``rejection_single_db``. A first trial at tt on the earlier circuit, with the tone from 5 us and fitted over two periods of 10 kHz, gave 43.5 dB from the difference and 35.5 dB from one run (a scratch copy of the bench through ``signoff sim``, schematic). The tone now starts at 30 us, ten microseconds after the controller enters regulation, and each run of the pair took about 1.6 CPU seconds a microsecond at tt.

Simulator settings
------------------

The whole circuit takes about 800 time points a microsecond while both chains pump, at about 8 ms a point with ngspice's default sparse solver. Copies of the first 12 us of the tt loop run gave 75 CPU seconds at trtol 0.1, 73 s with a ten times larger print step, and 67 s with reltol 3e-3, so the step is set by the circuit's edges rather than by the truncation tolerance. The KLU solver stopped at the operating point with a singular matrix at the internal node of the p-well junction card, and with the junction card without series resistance (``diode_pw2dn_noresistor``) at node 7 of the chain and then at the body nodes of the g5v0d10v5 devices, so the sparse solver stays.

Deep n-well at start-up
-----------------------

Cause: the deep n-wells are at ``vpump``, which starts at 0 V, while the p-well of the first stage sits near ``vdd`` and the inner stages' p-wells climb ahead of ``vpump``. The p-well of D1 stood 1613 mV above its deep n-well 5 us after enable in a 30 us copy of the tt loop bench, and 1434 mV in a 40 us copy of the unreg bench (``signoff sim``, schematic, figures from the loop post script's ``well_forward_mv`` code).

Tried: three selectors that hold one chain's deep n-wells at the higher of ``vdd`` and ``vpump``, each in the 40 us unreg copy at tt. Two cross-coupled pfet_g5v0d10v5 (``vdd`` to the deep n-well gated by ``vpump``, ``vpump`` to it gated by ``vdd``) left a dead zone of one threshold either side of ``vdd`` in which the deep n-well lagged ``vpump`` on the body diodes, so the p-well of Dout stood 666 mV above it at 6.1 us. Gating the ``vpump`` side from a diode-connected pfet 0.95 V below ``vdd`` closed the dead zone, and the deep n-well then followed ``vpump`` within 20 mV, but the p-well of D7 still stood 567 mV above it at 1.5 us, because the inner stages' p-wells climb above both ``vdd`` and ``vpump`` in the first microseconds. In the loop the 400 pF reservoir holds ``vpump`` back further. A selector of ``vdd`` and ``vpump`` alone cannot meet the 300 mV row, so none was kept, and ``well_forward`` stays listed in ``signoff/pending``. A deep n-well that is never below its own p-well would need each well's deep n-well on a node above it (such as the stage's anode), which departs from the specification's deep n-well at the output.

Two more starts were tried on the drawn core, each in a 40 us copy of the tt loop bench (``signoff sim``, figures of every p-well against ``vpump`` from the saved well nodes). With ``vpump`` and ``vout`` started at ``vdd`` by ``.ic`` (an ideal precharge, extracted core), D1 to D6 stayed below their deep n-wells, but at the first ``clka`` edges, 4.5 us after the start, the p-well of DB stood 589 mV above ``vpump``, that of D7 250 mV and that of Dout 177 mV, because node 6, node 7 and the boost node jump a full clock swing above the precharged output. With a thick-oxide diode from ``vdd`` precharging ``vpump`` to 0.97 V and DB's deep n-well moved to the boost node (schematic), D1 stood 767 mV and D7 1071 mV above ``vpump``, so a diode's precharge is too low. A precharge to the full ``vdd`` would need a pfet whose gate is lifted to ``vpump`` once pumping starts, and together with DB's deep n-well on the boost node it leaves about 250 mV at tt in the ideal start, with no margin at the other corners. That change adds a device to the output and is not made.

Gate drive of the series switch
-------------------------------

Cause: the first last stage charged the gate of S2 through a long diode-connected nfet (DH) from node 5. The high level of node 5 is the low level of node 6 plus one diode drop, so the gate reached only about node 6 and S2 worked as a source follower, leaving the bottom plate of C7 about 0.8 V below node 6 at ss_cold. While ``clka`` was high, SG held the gate near 0.1 V and DH carried about 10 uA into it, and SG and S1 switched on the same edge, so S2 was still on when S1 grounded C7.

Fix: DH is replaced by a boost node. A copy of the stage diode (DB) charges it from node 6 while ``clka`` is high, and a 14 by 14 um MIM capacitor on an inverted copy of ``clka`` lifts it by about one supply while ``clka`` is low, to about 5.9 V at ss_cold against 4.05 V on node 6. A pfet_g5v0d10v5 (SB, 0.42/1 um), whose gate is node 6, passes that level to the gate of S2. It is off while ``clka`` is high, because node 6 then stands above the boost node. SG (2/0.5 um) is driven from an inverted copy of ``clkb``, so the gate is grounded from the fall of ``clkb``, inside the driver's gap and before S1 turns on. The capacitor's plate follows ``clka`` through an inverter rather than ``clkb``, because a first version on ``clkb`` pulled the boost node below ground in the first gap and stopped the transient at 0.504 us at ss_cold.

The unreg bench, ``signoff sim`` at each corner, schematic, before and after:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vpump_v``, both chains
     - 9.589 to 12.392 V
     - 6.411 to 8.311 V
     - 11.885 to 16.197 V
   * - ``dh_charge_pc``, charge a period into the gate drive
     - 14.52 to 0.447 pC
     - 8.243 to 0.315 pC
     - 19.21 to 0.719 pC
   * - ``s2_drop_mv``, node 6 less C7's plate at the end of ``clka`` low
     - 638.7 to 0.36 mV
     - 792.5 to -5.0 mV
     - 475.0 to 1.22 mV

One chain's unregulated output at ss_cold (``chain`` bench) went from 6.168 V to 8.010 V on the schematic. With a full series stack the unregulated output at ff_hot is 16.2 V after 200 us and still rising about 0.4 mV a microsecond, close to the kit's p-well to deep n-well breakdown of 16.38 V and its deep n-well to substrate breakdown of 16.95 V. This happens only with the clock never gated. No breakdown current showed in that run (``junction_ua`` 1.1e-4 uA).

Regulation point with single-pulse events
-----------------------------------------

With the fast comparator and the full stack each regulated event is one pulse, which lifts ``vpump`` by about 37 mV at tt, 17 mV at ss_cold and 57 mV at ff_hot (``event_step_mv``), against up to about 100 mV before. The mean of the sawtooth fell with it, and the loop bench gave ``vout_v`` of 3.980 V at tt, 3.953 V at ss_cold and 4.004 V at ff_hot (``signoff sim`` of the loop bench at each corner, schematic, with the divider at ratio 0.2978). The start-mode overshoot also shrank, and the hand-over step became -5.7 mV at tt, -20.5 mV at ss_cold and +35.0 mV at ff_hot, so the ss_cold window still rose by 4.3 mV and read 5.48 mV of ripple.

Fix: the regulation tap was moved from 0.2978 to 0.2963, which raises ``vout`` by about 20 mV and centres it between ss_cold and ff_hot, and the start tap from 0.3105 to 0.3081, which raises the start-mode level by about 30 mV and brings the hand-over step nearer zero at ss_cold. The loop bench now runs 450 us and takes its window from 350 us. It then gave 4.004 V at tt, 3.978 V at ss_cold and 4.024 V at ff_hot, with hand-over steps of 10.1, -16.1 and 46.6 mV (``signoff sim`` at each corner, schematic, the runs of the README's results).

The window is not wholly settled at ss_cold and ff_hot. ``vout`` still rises by 2.39 mV across it at ss_cold and falls by 1.42 mV at ff_hot (``window_drift_mv``, taken at the same phase of the first and last whole event), so part of their 3.03 mV and 3.97 mV of ripple is the filter's settling from the hand-over step. At tt the drift is -0.61 mV against 1.71 mV of ripple.

Mismatch bench from a warm chain
--------------------------------

Cause: started at 4.075 V from the operating point with the clocks at rest, the chains are in a state that regulation never reaches. The operating point leaves them as if idle for ever. At ff_hot the chain's reverse leakage had charged it toward ``vpump``, and the first pulse lifted ``vpump`` by 190 mV against 57 mV in the loop, so no second event came within the run. At ss_cold the first pulse lifted it by 11 mV. The estimate from the middle of the first event's trip and top was also 2.8 mV low at tt, because ``vpump`` goes on rising for about 3 us after the pulse.

Fix: each sample now starts ``vpump`` and ``vout`` at 3.96 V, above the start-mode trip and below every sample's regulation trip. After the controller enters regulation, single pulses two periods apart lift ``vpump`` to its trip, which brings the running chain to its working state, and the figure is the mean of ``vpump`` over the last whole cycle (between the last two events) less the sensor current through R_f. Runs of 100 us give two regulated events after the climb at every corner. Tried first, and dropped: starting below the start-mode trip (the start mode's pulses of both chains overshot by up to 0.3 V at ff_hot and delayed the first regulated cycle beyond 60 us), and starting every node from 0 V with ``uic`` (the comparator's bias started late and both chains pumped ``vpump`` to 4.77 V).

Boost plate and series-switch gate below ground
-----------------------------------------------

Cause: the plate of the boost capacitor and the bottom plate of C7 left the rails at the clock edges (design review, rows 19 and 20). On the chain's schematic ``clka`` and node 6 switch in about 50 ps, because the pump nodes float and the driver's output carries little else. Node 6's edge reaches the boost node through DB and the plate through CB, and the plate's inverter cannot swing CB within the edge, so the plate follows the boost node whatever state the inverter is in. S1 turned off with ``clka`` while node 6 was still falling, so node 6 dragged C7's bottom plate below ground through D7, C7 and S2, and at the next rise of ``clka`` S1 pulled that plate down from about 3.9 V in 0.1 ns, which dragged the gate of S2 below ground through S2's gate capacitance.

Tried first: the plate's inverter four times wider (4/0.15 and 8/0.15 um) held the low excursion to -0.22 V at ff_hot and -0.29 V at tt, but the high one only fell to 2.22 and 2.08 V, and C7's plate and the gate of S2 did not move. Tried next: the plate's inverter and S1 both driven from ``clka`` delayed by two inverters, with no other change. At tt the plate still swung from -0.38 to 2.19 V, because node 6's edge lifts the plate before the inverter can act in either order.

Fix: a second 14 by 14 um MIM capacitor (CP, about the size of CB) from the plate to ``vdd`` holds the plate by charge sharing. S1's gate is driven from ``clka`` through two inverters (``clka_delayed``), the second 0.42/0.5 um, so S1 turns off 0.30 to 0.36 ns after ``clka`` falls, once node 6 has fallen and well before SG releases the gate of S2 (6.3 ns later at ff_hot, 7.6 ns at tt and 11.2 ns at ss_cold with the clock driver as it then stood, whose gap is now 5.0, 7.5 and 14.1 ns), and turns on 0.23 to 0.60 ns after ``clka`` rises. S2's source and drain areas in the schematic were swapped to match the drawing, which has node 6 on the middle strip.

The figures below come from a 40 us copy of the unreg bench with both chains on the schematic, taken over the last 10 us (``signoff sim`` on a scratch copy of ``signoff/bias_pump.toml`` whose chain has no layout keys, before at commit 60b0918). The forward charge is the integral of the drain junction current of S1 and of SG in their forward direction, per clock cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - plate of CB, lowest and highest
     - -0.055 and 1.800 V (was -0.548 and 2.265)
     - -0.045 and 1.622 V (was -0.533 and 2.072)
     - -0.064 and 1.980 V (was -0.559 and 2.466)
   * - C7's bottom plate, lowest
     - -0.254 V (was -0.721)
     - -0.208 V (was -0.706)
     - -0.284 V (was -0.701)
   * - gate of S2, lowest
     - -0.290 V (was -0.607)
     - -0.224 V (was -0.430)
     - -0.342 V (was -0.672)
   * - largest voltage across a terminal pair of a 1.8 V device in the last stage
     - 1.91 V (was 2.33)
     - 1.78 V (was 2.14)
     - 2.09 V (was 2.52)
   * - forward charge of S1 and SG a cycle
     - 0.000003 and 0.0000002 fC (was 0.96 and 0.011)
     - not run
     - 0.0003 and 0.0001 fC (was 4.71 and 4.54)
   * - ``vpump`` at 40 us
     - 10.354 V (was 10.348)
     - 6.834 V (was 6.828)
     - 13.795 V (was 13.789)

The largest pair at ff_hot includes ``clka`` itself, which the driver carries to 2.056 V on the 1.98 V supply. The lowest points of C7's plate and of S2's gate now last about 50 ps, while node 6 falls and pulls node 7 and C7's plate with it before S1 can answer, and after S1 turns off C7's plate rests at about -0.18 V at tt until S2 turns on. On the extracted core the same copy of the bench gives the plate from -0.057 to 1.802 V at tt, -0.054 to 1.631 V at ss_cold and -0.059 to 1.980 V at ff_hot (was -0.299 to 2.052, -0.327 to 1.879 and -0.265 to 2.220 V), C7's plate down to -0.085, -0.077 and -0.092 V (was -0.144, -0.132 and -0.160 V) and the gate of S2 down to -0.168, -0.146 and -0.189 V (was -0.190, -0.168 and -0.210 V), because the drawn wiring slows the edges.

Tried and not kept, each at tt: S1 twice as wide (20 um) left C7's plate at -0.27 V, and SG twice as wide (4 um) lifted the gate of S2 from -0.29 to -0.18 V but was not drawn, because it fights SB harder in the gaps. The second delay inverter at 0.42/0.15 um turned S1 on in 0.1 ns and let the gate of S2 fall to -0.41 V at ff_hot, and at 0.42/1 um its weak hold let S1's gate be kicked 0.18 V below ground.

Thin oxide and substrate junctions over the whole run
-----------------------------------------------------

The stress bench's post script also prints the largest voltage across any terminal pair of a 1.8 V device (``thin_oxide_v``) and the largest voltage of the substrate above any n-type region in it (``substrate_forward_mv``: nfet drains and sources on the substrate, n-wells, diode cathodes), from enable to the end of the run. Both figures hold the blocks designed here. The kit's standard cells in the controller are reported beside them, because the inner nodes of their series stacks float between input edges and their own gates kick them past the rails: -0.39 V in an a31o cell at the hand-over and 2.35 V across a device of the clock-gate cell at 4 us, at ff_hot.

On the circuit as it now stands (``signoff sim signoff/bias_pump.toml stress --corner ff_hot``, extracted core) ``substrate_forward_mv`` is 192 mV (the gate of S2, below -0.05 V for about 150 ps at a ``clka`` edge) against 681 mV before the clock driver's repair. ``thin_oxide_v`` is 2.28 V against the 2.1 V row, set by start-up alone. At enable, the comparator's latch tail, which floats near 1.6 V while the comparator is disabled, is lifted to 2.28 V through the tail device's gate as ``nbias`` comes up. At the first ``clka`` edges the plate inverter of each chain sees 2.16 V, before the boost node has charged. In regulation the worst is the clock driver's hold inverter at 2.07 V.

Tried, each in a 6 us copy of the stress bench (``signoff sim`` at ff_hot, about 30 CPU seconds): a minimum nfet that grounds the tail while the comparator is disabled held the tail at 0.59 V against the input pair, and at enable the tail's jump lifted the preamplifier's output to 2.50 V through the latch's input pair. A 5 by 5 um MIM capacitor on the tail and a 3 by 3 um one on the second stage's output brought the tail to 1.81 V, but the second stage still reached 2.07 V and the plate inverter's 2.16 V remained. Neither was kept, and the ``thin_oxide`` row is listed in ``signoff/pending``.

Drawn pump core
---------------

One chain is drawn by ``layout/pump_chain.py`` (gdstk) into ``build/pump_chain.gds``, 1140.0 by 227.5 um. The seven capacitors are identical 5 by 6 arrays of 30 by 30 um cap_mim_m3_1 units, and D1 to D7, Dout and DB are one stage tile each, in its own isolated p-well over deep n-well with a p-tap ring, an n-well ring on ``vpump`` and a substrate guard ring. The last stage's switches and its four clock inverters stand to the right of C7, and the boost capacitor and the plate's hold capacitor share one metal 3 plate beside the last array. Magic and KLayout report no DRC error (``signoff run signoff/pump_chain.toml --only drc``).

Magic's sky130 extraction has no well-junction device, and netgen's setup lists none, so the 21 junction diodes that the schematic carries have no counterpart in the layout. ``layout/extract_pump_chain.py`` runs Magic on the GDS and adds the junctions with their drawn areas and perimeters to its netlist, which ``signoff/pump_chain.toml`` names as the extracted netlist. signoff's pex check matches it against the whole schematic, junctions included. Its LVS check fails on the junctions alone, which is listed in ``signoff/pending`` as a tool limit, and LVS against a copy of the schematic without the 21 junction lines passes (a scratch configuration). The extracted wiring is 20.99 pF, most of it metal 3 to metal 4 overlap at the capacitor arrays, which Magic adds to each pump capacitor (about 4.4%).

One chain's unregulated output on the extracted netlist is 12.00 V at tt, 7.96 V at ss_cold and 15.78 V at ff_hot (``signoff sim signoff/pump_chain.toml chain``), and the unreg bench with both chains extracted gives 8.24 V at ss_cold (``signoff sim signoff/bias_pump.toml unreg``), against 8.75 V on the schematic before the last stage's edges were mended.

Every whole-circuit bench now simulates both chains from this extracted netlist, so the drawn wiring (20.99 pF a chain) is in the loop, and the schematic carries no estimated wire loads, because signoff's LVS refuses ideal capacitors. Each stage's p-well is a net of the chain (``xd1_well`` and so on) in the schematic as in the extraction, so the loop bench saves the same well nodes from both. The unreg bench no longer prints ``dh_charge_pc``: it read the boost diode's current through a device inside the stage cell, and Magic extracts that device as two fingers under numbered names, so the figure stands only as the schematic record above.

Loop window on the extracted core
---------------------------------

Cause: with the drawn chains in the loop, ``vout`` at ss_cold was still rising by 4.48 mV across the 350 to 450 us window, so ``ripple_mv`` read 5.64 mV against the 5 mV row, of which about 1.2 mV is ripple (loop bench, ``signoff sim``, extracted core, before the fix). The filter settles with a time constant of roughly 110 us at ff_hot, 160 us at tt and 220 us at ss_cold after the bypass opens, so the gap between ``vout`` at the hand-over and its final level decays only by about a factor of four before the window. The start mode stops where the last pulse of both chains carries ``vpump`` past the start trip, so the level at the hand-over lies anywhere within one step of both chains above the trip, about 34 mV at ss_cold, 76 mV at tt and 118 mV at ff_hot. On the extracted core the start mode ended at 3.943 V at ss_cold, 42 mV below the final ``vout``.

Fix: the start tap's step was cut from 61 to 53 kOhm (ratio 0.3081 to 0.3065, regulation ratio unchanged), which lifts the start trip by about 20 mV. At ss_cold the hand-over step fell from -30.1 to -9.2 mV and ``ripple_mv`` to 1.93 mV (drift 1.49 mV). At tt nothing moved (2.01 mV, hand-over 16.9 mV). At ff_hot the start mode now takes one more pulse of both chains, so the hand-over step rose from -14.7 to 61.8 mV and ``ripple_mv`` from 2.69 to 4.95 mV, of which 2.02 mV is drift. A step of 10 mV instead of 20 gave the same ff_hot result (a scratch copy of the divider), so no start tap keeps both ss_cold and ff_hot clear of the row with margin. The margin at ff_hot is thin, and the lasting fix is a hand-over whose level does not depend on where the last pulse of both chains falls (for example one chain for the last start periods, or the bypass held until ``vpump`` passes the final ``vout``), which changes the controller's modes.

The loop bench now runs 650 us and averages from 550 us, two hundred microseconds later than before, so the filter's settling from the hand-over has decayed by a further factor of about 2.5 at ss_cold and 6 at ff_hot before the window opens. The controller's modes stay as they were. On the circuit as it now stands (clock driver with its hold capacitors, last stage with its delayed S1 and plate capacitor) the loop bench gives the figures below, with ``window_drift_mv`` taken at the same phase of the first and last whole event in the window (``signoff sim signoff/bias_pump.toml loop`` at each corner, extracted core). The same run of the earlier circuit with the 650 us window gave drifts of -0.38, 0.55 and -0.43 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vout_v``
     - 4.0034 V
     - 3.9833 V
     - 4.0221 V
   * - ``ripple_mv``
     - 1.24 mV
     - 0.71 mV
     - 2.78 mV
   * - ``window_drift_mv``
     - -0.12 mV
     - 0.42 mV
     - -0.30 mV
   * - ``handover_mv``
     - 23.4 mV
     - -9.5 mV
     - 72.0 mV

At tt and ff_hot the drift is a tenth of the ripple. At ss_cold, where each event lifts ``vpump`` by only 17 mV, the ripple is 0.71 mV and the drift 0.42 mV, so ``vout_v`` there still sits about 1 mV below its settled value (the remaining tail, from the drift and the 220 us time constant). The longer run costs about 3, 6 and 1.5 CPU minutes more at tt, ss_cold and ff_hot.

Mismatch bench from the regulated state
---------------------------------------

Cause: a sample of the 100 us bench cost 4.3, 5.2 and 3.2 CPU minutes at tt, ss_cold and ff_hot on the schematic core, and about 380 of CI's CPU minutes for 90 samples. On the extracted core (``signoff sim signoff/bias_pump.toml mismatch --samples 0`` of commit 5ef2b7f) ngspice accepted 22,648, 30,698 and 19,620 time points. The controller's start count took the first 20 us (4,948 points at tt), and the climb from 3.96 V took 4 pulses at tt and 10 at ss_cold (13,500 points), of which the first 4 at ss_cold lifted ``vpump`` by nothing. Only the two regulated cycles after the climb carry the figure. Even these were not settled at ff_hot, where each cycle's mean fell by about 1 mV from the one before, because the operating point leaves the chain charged as if idle for ever.

Fix: each sample now starts in the state of a settled regulated cycle at the moment ``vpump`` droops through 4.055 V, and the run stops in the pulse of the second event. The controller's flip-flops start in regulation with enable high from the start, the comparator's latch starts high, and chain a (the chain that pumps in regulation) starts at its levels from the last whole cycle of a 200 us scratch run at each corner. ``vout`` starts at 4.055 V less its drop across the nominal R_f. The post script takes the last whole cycle whose first event follows a whole period of ``cmp`` high, which rules out an event that lifted ``vpump`` from below its trip. The first cycle's mean of ``vpump`` (4.0625, 4.0526 and 4.0720 V at tt, ss_cold and ff_hot) lies within 0.1 mV of the range of the settled cycles in the 200 us scratch runs (4.0622 to 4.0630, 4.0526 to 4.0534 and 4.0721 to 4.0729 V). The nominal figures and run times are these (``signoff sim signoff/bias_pump.toml mismatch --samples 0``, extracted core, and a scratch copy with ``rusage`` for the times, on a machine loaded with about seven other runs, and the 100 us bench's figures of commit 5ef2b7f in parentheses):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vout_v``
     - 4.0027 V (was 4.0014)
     - 3.9841 V (was 3.9850)
     - 4.0209 V (was 4.0245)
   * - ``step_mv``
     - 38.0 (was 37.2)
     - 16.8 (was 16.4)
     - 59.0 (was 67.9)
   * - accepted time points
     - 7,144 (was 22,648)
     - 6,285 (was 30,698)
     - 7,411 (was 19,620)
   * - ngspice analysis time
     - 76 s
     - 66 s
     - 87 s

With the loop bench's window from 550 us (see Loop window on the extracted core), the loop and this bench agree within 2 mV at every corner. On the circuit as it now stands, ``signoff sim signoff/bias_pump.toml mismatch --samples 0`` gives 4.0027 V at tt, 3.9841 V at ss_cold and 4.0210 V at ff_hot, and the loop bench 4.0034, 3.9833 and 4.0221 V, differences of -0.7, +0.8 and -1.1 mV (extracted core, both benches in the same worktree). Before the window moved, the loop read 4.0053, 3.9807 and 4.0259 V against this bench's 4.0027, 3.9841 and 4.0209 V, differences of -2.6, +3.4 and -5.0 mV, because its ``vout`` still relaxed from the hand-over step through the 350 to 450 us window (``window_drift_mv`` -1.29, 1.49 and -2.02 mV). In the loop's own raw files of that time, the mean of ``vpump`` over each whole cycle from 260 us gave 4.0024 to 4.0031 V, 3.9841 to 3.9850 V and 4.0206 to 4.0216 V by the same estimate, within 0.6 mV of this bench.

The first three samples at tt (``--samples 3``, default seed) read 4.0030, 4.0050 and 4.0040 V, against 4.0018, 4.0043 and 4.0026 V from the 100 us bench on the same core (a scratch copy of it), so each sample's shift from the nominal figure agrees within 0.6 mV. Nine samples at ss_cold (``--samples 9``) spread ``vout_v`` with a sigma of 2.76 mV and ``trip_v`` with 2.57 mV, which is 0.76 mV at the tap through the divider's 0.2963. The 100 us bench took 4.9 CPU minutes a sample at tt in that run and this bench 1.4 minutes averaged over the tt and ss_cold samples, under a similar load.

The 1.5 ms record (``make mismatch-long``, two ss_cold samples from the rise of ``en``, ``vout`` averaged from 1.3 to 1.5 ms) gave 3.98439 V and 3.98627 V, drifting by -0.015 and -0.009 mV a 100 us, against 3.98438 V and 3.98693 V from this bench on the same two samples, so the short figure agrees within 0.01 and 0.66 mV, inside one clock period's droop. The record was run on the sources of the commit that brought this paragraph's bench, with the extracted core.

Starting ``vout`` at each corner's regulation point in place of 4.055 V less the nominal drop moved the figures by -0.1, +0.7 and +0.4 mV, within one clock period's droop of ``vpump``, so the simpler start stays. Tried first, and dropped: chain a at its levels just before an event and ``vpump`` from 4.08 V gave a first cycle 1.5 mV below the settled ones at tt, because the chain then leaked for 20 us longer than in any regulated cycle before its event and fed less charge into ``vpump`` (the droop was 1.95 mV/us against 1.42 mV/us at the same level in a settled cycle). A start at 4.05 V without the latch's initial condition gave an event at 1.5 us from the start level at tt and ff_hot, because the operating point had settled the latch low, although 4.05 V is 10 mV above the nominal trip.

Fail-safe start
---------------

The comparator's bias comes from ``vref``, so with ``vref`` at 0 V the comparator is unbiased. Before this change its second stage was then held high by its own pfet and ``cmp`` read "below the trip", and the controller passed every period to both chains with ``byp`` high (0.13 mV against 1.98 V at ``cmp`` with ``vref`` at 0 and 1.2 V, ``vpump`` 0.25 V above the trip, in the block run at ff_hot of the design review of the corners and the drawn core).

``comparator_bias`` now has a ``bias_ok`` output. A replica pfet of twice the reference branch's size drives a res_xhigh_po of twice the reference resistor, so its node stands at about four times the reference's source voltage whatever the resistor corner, and two inverters square it. The replica draws about 0.5 uA. The comparator takes ``bias_ok`` and holds its second stage low until it is high, so an unbiased or disabled comparator reads "above the trip". The controller takes ``bias_ok`` and ``over`` through two flip-flops each on the falling clock edge, the edge that also updates the clock gates' enables, so the gates' latches only ever pass or block whole periods. While the synchronised ``bias_ok`` is low or ``over`` is high both gates are closed in every state. The start count begins only on a high sample with a valid bias, because the unbiased comparator's high output would otherwise end the start mode before ``vref`` arrives.

The detector's node and output, from a scratch deck of ``comparator_bias`` with the comparator's bias diode as load (``vref`` stepped from 0 to 1.2 V through 10 kOhm, ``signoff sim`` at each corner, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - detector node, ``vref`` at 0 V
     - 0.04 mV
     - 0.03 mV
     - 3.2 mV
   * - detector node, ``vref`` at 1.2 V
     - 1.670 V
     - 1.507 V
     - 1.823 V
   * - reference source voltage, ``vref`` at 1.2 V
     - 0.545 V
     - 0.489 V
     - 0.590 V
   * - ``bias_ok`` high, from the start of the ``vref`` step
     - 0.56 us
     - 0.59 us
     - 0.41 us

On a slow ramp of ``vref`` (1.2 V in 80 us) ``bias_ok`` rose at 0.74, 0.79 and 0.70 V of ``vref`` at tt, ss_cold and ff_hot (a scratch deck of the divider, ``comparator_bias``, the comparator with the sample flip-flop and ``overvoltage``, ``signoff sim`` at each corner, schematic). In the same run, with ``vpump`` at 4.30 V, 0.25 V above the regulation trip, the comparator's output read 1.80, 1.62 and 1.98 V with ``vref`` at 0 V, that is "above the trip", against 0.13 mV at ff_hot before the change.

The ``failsafe`` bench enables the whole circuit at 2 us with ``vref`` at 0 V through its 10 kOhm, raises ``vref`` to 1.2 V in 100 ns at 30 us and stops at 41 us. It counts every crossing of half ``vdd`` at ``clka`` and ``clkb`` of both clock drivers up to 30 us, and gives the time from ``vref`` reaching 1.19 V to the first ``clk_a`` pulse. ``signoff sim signoff/bias_pump.toml failsafe`` gave no edge at any corner and a start of 2.400, 2.401 and 2.400 us at tt, ss_cold and ff_hot (schematic blocks, extracted chains). The first pulse follows the two falling clock edges of the synchroniser after ``bias_ok`` rises, so it falls on the same clock edge at every corner. A run took 2.7, 3.1 and 3.2 CPU minutes at tt, ss_cold and ff_hot. The same deck on the circuit before this change (commit 630d958, tt) counted 204 edges and a start of 0.40 us, because both chains ran from enable.

The controller's new flip-flops renumbered the synthesised instances, so the mismatch bench's initial state names them again, with ``bias_ok`` taken and ``over`` clear. ``signoff sim signoff/bias_pump.toml mismatch --samples 0`` then gave 4.0027, 3.9841 and 4.0210 V at tt, ss_cold and ff_hot, the figures of the circuit before the change, from a regulated first cycle (1.8, 1.5 and 1.6 CPU minutes). The loop bench at tt (``signoff sim signoff/bias_pump.toml loop --corner tt``, 35.7 CPU minutes on a loaded machine, extracted core) gave ``vout_v`` 4.0035 V, ``ripple_mv`` 1.27 mV, ``settle_us`` 61.1 us, ``idd_ua`` 24.1 uA and ``idiv_ua`` 0.78 uA, against 4.0034 V, 1.24 mV, 60.1 us, 22.9 uA and 0.78 uA before. The supply current rose by about 1.2 uA, the bias detector and the over-voltage limit, and the start by about one clock period, the synchroniser of ``bias_ok``. The loop was not run at ss_cold or ff_hot.

Over-voltage limit
------------------

``overvoltage`` compares a tap of its own on the divider string (``sense``, ratio 0.2528) with ``vref`` in a five-transistor stage whose input pair and tail are nfet_g5v0d10v5, because ``sense`` would reach about 4 V if ``vpump`` ever ran open-loop toward 16 V. The pfet loads and the two output inverters stay under ``vdd``. It has its own reference branch and mirror from ``vref`` (about 0.3 uA each), so it shares no device with the regulation comparator or its bias, and it uses neither the regulation tap nor the start tap. The tap is made by splitting the lower divider resistor next to the regulation tap, so the divider carries no more current than before. The split adds one pair of resistor heads, and the lower piece is 0.05 um short to make up for it. The regulation and start ratios then stay within 2 ppm of their old values at every corner (0.296533 and 0.306757 at tt, an operating point of old and new dividers side by side). While it is disabled ``over`` is high. While it is enabled and unbiased its output is left to leakage: it rose with ``vpump`` at 4.05 V but stayed low with ``vpump`` at 1.0 V in a scratch run at ff_hot with ``vref`` removed, so the fail-safe start rests on ``bias_ok`` alone, which fell in that run.

The ``overvoltage`` bench drives the divider and the detector from a ``vpump`` source through 10 kOhm and 10 pF, 20 mV/us up from 4.3 to 5.2 V and back, and gives ``vpump`` at the rise and the fall of ``over``. ``signoff sim signoff/bias_pump.toml overvoltage`` with 30 mismatch samples a corner gave (schematic, about 1 CPU second a run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``trip_v``, nominal
     - 4.740 V
     - 4.756 V
     - 4.721 V
   * - ``trip_v``, 30 samples, lowest to highest
     - 4.670 to 4.800 V
     - 4.686 to 4.819 V
     - 4.651 to 4.777 V
   * - ``trip_v``, sigma of 30 samples
     - 31 mV
     - 31 mV
     - 31 mV
   * - ``release_v``, nominal
     - 4.696 V
     - 4.699 V
     - 4.688 V

The trip depends on ``vref`` and scales with it. A low ``vref`` lowers the regulation point and the trip together, which is safe, and below 0.65 to 0.80 V ``bias_ok`` stops the pump. A high ``vref`` raises both, so the datasheet must bound ``vref`` from above. With the spread of the 90 samples, the trip stays within 4.5 to 5.0 V for ``vref`` from 1.161 to 1.245 V, and under the 5.5 V stress limit for ``vref`` up to 1.37 V. The accuracy row already needs ``vref`` far closer to 1.2 V than that, so the datasheet's ``vref`` range covers the limit, and a reference that fails high above 1.37 V is not covered by it.

At the crossings of the ranges (ss at -40 C with low resistors and capacitors, ff at 1.62 V and 85 C, ff at 1.98 V and 85 C with high resistors and capacitors) the nominal trip was 4.748, 4.719 and 4.725 V. In the scratch deck of the fail-safe start at the same three crossings the comparator read above the trip and ``over`` was high with ``vref`` at 0 V, and ``bias_ok`` rose at 0.80, 0.65 and 0.69 V of ``vref`` (a scratch configuration with the corners of the crossings record, ``signoff sim``, schematic).

Cause of a kick at enable: the detector's output node, held at ``vdd`` by a minimum pfet while disabled, was lifted to 2.21 V through that pfet's gate at the rise of ``en`` (a 20 us copy of the stress bench at ff_hot). A 4 by 4 um MIM capacitor on the node brought it to 2.06 V, and moved the nominal trip up by about 12 mV.

The ``overvoltage_trip`` row had ``samples = 30`` without a ``corners`` key, so CI ran its samples at tt alone (4.670 to 4.800 V in the CI run of commit fca11f9), and the other corners' spans stood only in the table above. The row now lists all three corners. ``signoff sim signoff/bias_pump.toml overvoltage --corner tt,ss_cold,ff_hot --samples 30 -j 8`` on that change gave 4.670 to 4.800, 4.686 to 4.819 and 4.651 to 4.777 V, the spans of the table, with the row met over all 90 values (17 s of wall time for the 90 runs on eight cores).

Open-loop record
----------------

``make open-loop`` runs the whole circuit at ff_hot for 150 us on a copy whose controller sees ``cmp`` tied low (a deliberate test bug applied by the target), so both chains pump in the start mode until the over-voltage limit stops them. The figures and the command are in ``signoff/records/open_loop.md``. ``over`` first rose at 54.8 us with ``vpump`` at 4.726 V, and ``vpump`` peaked at 4.897 V, 0.171 V above that level, because the chains' last pulses arrive during the two synchroniser periods and the sample. No ``clk_a`` pulse followed, and ``vpump`` drooped to 4.756 V by 150 us. The taps stayed at or below 1.50 V (start tap), 1.45 V (regulation tap) and 1.24 V (``sense``), against 2.57 V on the regulation tap without the limit. Every kit device stayed under 5.5 V (5.14 V on the boost node's deep n-well junction, 5.08 V across SB), and the stress post script's ``max_pair_v`` read 5.79 V on the extracted wiring capacitance from node 7 to the substrate, because node 7 tops ``vpump`` by about 1 V at each pulse. That run was on the circuit with every deep n-well on ``vpump``, before the deep n-wells moved to the stage nodes and before the clock driver's soft start. The record was run again on the circuit of commit ab10c46 (``make open-loop``). The soft start delays the climb, so ``over`` first rose at 61.3 us with ``vpump`` at 4.767 V, two more pulses of both chains passed through the flops of ``over``, and ``vpump`` peaked at 4.939 V at 68.0 us, 0.172 V above its level at the trip, then drooped to 4.810 V by 150 us with no pulse. Every transistor of the blocks designed here stayed under 5.5 V, the highest 4.939 V from ``vpump`` to the bypass switch's gate, and the taps at or below 1.52 V (``tap`` on its start ratio) and 1.25 V (``sense``). Node 7 now carries the deep n-wells of D7 and of S2's well, so their junctions to the substrate see its 5.824 V at the top of a pulse, and about 5.2 to 5.5 V with the clocks stopped. The kit's deep n-well to substrate breakdown is 16.95 V, so nothing breaks down there, but the specification bounds every device at 5.5 V and this record does not meet that, so ``open_loop_stress`` stays in ``signoff/pending`` with these figures. Keeping node 7 under 5.5 V in this fault would take a trip under about 4.43 V (5.5 V less node 7's 0.9 V over ``vpump`` at the top of a pulse and the 0.17 V overshoot), below the 4.5 V floor of ``overvoltage_trip``. The other way is where node 7's deep n-wells sit, which the architecture puts on each stage's cathode; D7's p-well follows the lower of nodes 6 and 7, so a deep n-well on node 6 would also never stand below it, but that was not tried.

Thin oxide at enable, third attempt
-----------------------------------

With the fail-safe start the comparator's second stage is held low until ``bias_ok`` rises, about 0.2 us after ``en`` at ff_hot, so the second stage no longer follows the latch while ``nbias`` comes up. The latch tail still floats near 1.6 V while the comparator is unbiased, and on the new circuit without a capacitor it still rose to 2.26 V at enable (a 12 us copy of the stress bench at ff_hot, ``signoff sim``, extracted core). The 5 by 5 um MIM capacitor of the second attempt was put back on the tail, and the second stage's capacitor was left out. The stress bench at ff_hot (``signoff sim signoff/bias_pump.toml stress --corner ff_hot``, 21.5 CPU minutes, extracted core) then gave a tail of at most 1.81 V, the second stage 1.93 V, and a worst pair in the comparator of 2.057 V (the preamplifier's output, 0.29 us after enable). Over the whole run the comparator, its bias, the over-voltage limit and the divider stay at or below 2.06 V. ``thin_oxide_v`` reads 2.155 V, set by the boost plate's inverter in each chain at the first ``clka`` edges, so the row stays in ``signoff/pending``. With the capacitor and the new ports the comparator bench (``signoff sim signoff/bias_pump.toml comparator``, 30 samples a corner) gave rise and fall delays of 63.0 and 68.8 ns at tt, 72.1 and 78.6 ns at ss_cold and 57.8 and 62.8 ns at ff_hot, within 1 ns of the figures before, and an offset sigma of 0.77, 0.76 and 0.78 mV. In the same run ``over`` stayed under 1 mV after enable, so the start-mode overshoot at ff_hot does not trip the limit, and ``max_pair_v`` was 5.01 V.

Deep n-wells on the stage nodes
-------------------------------

Each isolated well's deep n-well and n-well ring now sit on that stage's own cathode: D1 to D7 on ``n1`` to ``n7``, Dout on ``vpump``, DB on ``boost``, and the well of S2 (``b7``) on ``n7``, which the drawing reaches on metal 4 from the top plate of C7, because the ``n7`` track ends where the track of ``g2`` begins. Each p-well is held at the lower of its anode and cathode, so it can stand above its deep n-well only while both well switches are off.

The well junctions are no longer part of ``pump_chain``. They stand in ``pump_wells`` (one chain's wells and stage nodes, and ``vss``), which ``layout/pump_chain.py --wells`` writes from the drawn boxes (``make wells``) and which the top level and the ``chain`` and ``unreg`` benches place beside each chain. ``tests/test_pump_wells.py`` compares the committed file with the drawing. The drawn cell now holds drawn devices only, so signoff's LVS of Magic's own extraction is a plain check, and every bench simulates that extraction. A second planted layout fault (the gate of every stage's second well switch strapped to its anode) passes DRC and fails LVS.

Cause of the change: the deep n-wells on ``vpump`` stood up to 1.58 V below the p-wells while the IP was disabled (see Deep n-well at start-up). With the deep n-wells on the cathodes the disabled operating point has every p-well 2 to 4 mV above its deep n-well (loop bench, tt).

Cause of a wrong figure found on the way: an AC check of the kit's cards in a scratch deck gave no capacitance at all for a card with no area, although its sidewall term is set (52 fF at 0.5 V of reverse bias for the p-well card with about the stage's drawn area and perimeter, 0 fF with ``area=0``). Every isolated well has been simulated without its junction capacitance since the cards first lost their area (see Well junctions that ngspice cannot step). The p-well card with its area stalls, so ``pump_wells`` keeps the cards with no area and places each junction's zero-bias capacitance at tt beside them as a capacitor, from the drawn boxes and the kit's coefficients (64.5 fF from a stage's p-well to its deep n-well and 63.0 fF from its deep n-well to the substrate). Without it the p-well of D1 lagged a falling ``n1`` by 323 mV at tt, because only its junction to the cathode's diffusion held it until the well switch whose gate is the anode turned on, about a threshold below the anode, and at ff_hot it stood 338 mV above ``n1`` at every regulated event. With the capacitance on its own cathode it follows within 141 mV.

Fault that remains: while the IP is disabled the chain leaks into the discharged reservoir through its diodes in series, so the stage nodes rest as a staircase from ``vdd`` down to ``vpump`` (1.57, 1.35, 1.12, 0.90, 0.67, 0.45 and 0.23 V for ``n1`` to ``n7`` at tt). At the first fall of ``clkb`` the nodes on ``clkb`` fall by a whole swing, and their diodes can lift them only by sharing charge with the node below, which falls with them. ``n5`` fell to -1.04 V at tt, and ``n1`` to ``n6`` still dip up to 0.64 V below ground at the ``clkb`` edges in the first 60 us, because the plates fall faster than the diodes recharge the nodes. In regulation every node stays above ground. With the deep n-wells on these nodes the substrate to deep n-well junctions are forward-biased during the start. The kit's deep n-well to substrate card with its drawn area stopped a tt run with "timestep too small" at 4.50 us, the first fall of ``clkb``, so it too runs with no area, and ``substrate_forward_mv`` (which now includes every deep n-well) reports the nodes' own excursion, which in silicon the junction would clamp at a few hundred millivolts while it injects into the substrate.

The figures below come from ``signoff sim signoff/bias_pump.toml loop --corner tt``, ``stress --corner ff_hot`` and ``unreg --corner ss_cold``, and ``signoff run signoff/pump_chain.toml``, on the circuit as it now stands, pump chains from Magic's extraction. The lowest stage node is the lowest of ``n1`` to ``n6`` of either chain, read from the saved nodes. Figures in parentheses are from the deep n-wells on ``vpump`` (the README's results).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``well_forward_mv``, loop bench
     - 142 (was 1591)
     - not run
     - not run
   * - ``well_forward_mv``, stress bench
     -
     -
     - 141 (was 1738)
   * - ``substrate_forward_mv``, stress bench
     -
     -
     - 1083 (was 192)
   * - lowest stage node, first fall of ``clkb`` and then to 60 us
     - -1.04 and -0.49 V (loop)
     - not run
     - -1.08 and -0.64 V (stress)
   * - lowest stage node in regulation, from 200 us
     - 0.11 V (loop)
     - not run
     - 0.03 V (stress)
   * - ``vpump_v``, unreg bench
     -
     - 7.912 V (was 8.24)
     -
   * - ``vpump_v``, chain bench
     - 11.544 V (was 12.00)
     - 7.665 V (was 7.96)
     - 15.163 V (was 15.78)

The ``well_forward`` and ``well_forward_stress`` rows now hold at tt and ff_hot. The loop bench was not run at ss_cold or ff_hot on this circuit. The other loop figures at tt moved little (``vout_v`` 4.0024 V, ``ripple_mv`` 1.10 mV, ``settle_us`` 60.15 us, ``idd_ua`` 22.92 uA, ``handover_mv`` -0.9 mV). The unregulated output at ss_cold fell by 0.33 V (one chain alone by 0.30 V), most of it with the junction capacitors, and keeps more than 3.2 V of margin. The loop bench took 26.8 CPU minutes at tt, the stress bench 16.7 at ff_hot and the unreg bench 7.0 at ss_cold.

Tried, in a 30 us copy of the stress bench at tt with the chain's schematic and before the junction capacitors: a start-up diode from ``vdd`` to each of ``n2`` to ``n6`` (nfet_g5v0d10v5, 20/0.5 um, in the substrate) holds the disabled nodes near ``vdd``, cut the lowest node at the first fall of ``clkb`` from -1.04 to -0.36 V and kept every node above ground after 6 us. The worst well rose from 323 to 534 mV in that run, which lacked the junction capacitance, so the trial says nothing about the wells now, and the diodes were not kept. A start that keeps the stage nodes above ground is still open.

Supply rejection against the tone's start
-----------------------------------------

Cause: the psrr bench started ``vpump`` and ``vout`` at 4.02 V by ``.ic`` and started the tone at 30 us, before the loop had settled. The tone moves the timing of the regulated events, and what a two-period fit keeps of that depends on where the tone starts in the event cycle. Runs of the circuit of commit 630d958 from enable, with the tone from 550 us and the same two-run fit, gave 46.8 dB at tt, 49.2 dB at ss_cold and 43.4 dB at ff_hot, against the bench's 46.1, 54.0 and 49.9 dB, so the bench could read up to 6 dB better than another start.

Fix: the bench now starts from the settled regulated cycle of the mismatch bench, whose state it includes, and starts the tone 5 us plus ``tone_phase`` of an event period later. The event periods are 29.25 us at tt, 20.33 us at ss_cold and 31.75 us at ff_hot, the mean spacing of the events (29 or 30, 20 or 21 and 31 or 32 clock periods) in 150 us runs of the same start without the tone (a scratch deck through ``signoff sim`` at each corner, extracted core). ``make psrr-phases`` runs the bench at eight phases a period, at each corner and both tone frequencies, and writes the psrr phase record with every figure and the worst. The bench in CI starts the tone at the worst phase of that record for the corner and the tone frequency, picked by ``vdd`` and ``tone_hz``.

The record on the circuit of commit 35029c1 (extracted core) holds seven phases a period at 10 kHz (all but 0.875) and four at 100 kHz (0, 0.25, 0.5 and 0.75), because the whole grid did not fit the time at hand. Its worst figures, and the phases that the bench now uses, are these:

.. list-table::
   :header-rows: 1

   * - Tone
     - tt
     - ss_cold
     - ff_hot
   * - 10 kHz, worst of 7 phases
     - 45.5 dB at 0.375
     - 48.5 dB at 0.75
     - 43.3 dB at 0.25
   * - 10 kHz, spread over the phases
     - 45.5 to 47.5 dB
     - 48.5 to 49.8 dB
     - 43.3 to 45.2 dB
   * - 100 kHz, worst of 4 phases
     - 78.1 dB at 0
     - 76.1 dB at 0
     - 75.8 dB at 0
   * - 100 kHz, spread over the phases
     - 78.1 to 94.4 dB
     - 76.1 to 85.5 dB
     - 75.8 to 94.2 dB

At 10 kHz the spread over the phases is 1.3 to 2.0 dB a corner, so the 6 dB of the earlier bench came mostly from its unsettled start. Every figure clears its row, at 10 kHz by 3.3 dB at ff_hot. At 100 kHz the tone at ``vout`` is 1 to 8 uV, close to what one event moves within the fit, so the figure swings by up to 18 dB with the phase. One 10 kHz pair from the settled start took 10.4 to 12.4 CPU minutes at tt, 10.3 to 13.6 at ss_cold and 9.2 to 12.8 at ff_hot, and one 100 kHz pair 1.4 to 2.9 minutes (``ps`` times of each ngspice run, three record runs beside about five others on 8 cores).

Stage nodes below ground at start-up
------------------------------------

Each clock driver has an ``en`` input, a start latch and a soft start. While ``en`` is low the latch holds the b phase low with the a phase, and only the first high period of ``clk_gated`` releases it, so the first edge after enable is the rise of ``clka`` and every stage node first moves up from the staircase that the disabled chain leaks to. The failsafe bench sees no edge until the first period. In regulation the latch stays released, so an idle chain rests with ``clkb`` high as before. The output devices of both phases take their source from ``drive``. A 640 um pfet connects ``drive`` to ``vdd``, and an nfet_01v8_lvt follower holds it a threshold below ``vdd`` while that switch is off. The switch's gate discharges from the latch's ``waiting`` node through 3726 um of res_xhigh_po into an 8 pF capacitor, so the plates swing to about 1.56 V at ff_hot and 1.24 V at tt for the first tens of microseconds and reach the full swing over several periods while ``vpump`` rises. When ``en`` falls the gate recharges through the same resistor.

Cause. A stage node dips at each fall of its plate to its level at the end of its high period less the swing. While ``vpump`` is low the reservoir draws each node's charge faster than the chain refills it, so the nodes near the output end their high periods below a full swing. ``n5`` carries the charge of both ``n6`` and the bottom plate of C7 and dips the most. The first fall of ``clkb`` from rest was the deepest case (-1.08 V at ff_hot). With the latch alone the dips that remain come from this drain in the first 10 us. A lower swing while ``vpump`` is low cuts the drain.

Holding ``clkb`` low by ``en`` alone was not simulated, because it raises ``clkb`` at enable, an edge that the failsafe bench counts (``failsafe_edges`` allows none).

Figures are ``substrate_forward_mv`` and the worst node from ``measure/stress_post.py`` on copies of the stress bench (60 us, whole circuit, pump chains extracted, ``signoff sim`` on a scratch configuration), or the lowest stage node of a scratch deck that holds one extracted chain, its driver and its share of the load (335 pF and 10 MOhm) from the disabled state to 25 us, or to the time given in the row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_hot
     - tt
     - CPU time
   * - none (deep n-wells on the stage nodes), stress bench
     - 1083 mV
     - -1.04 V (loop)
     - 16.7 min
   * - start latch, 60 us stress copy
     - 380 mV (``n6_b``, 6.0 us, and ``n5`` -0.377 V at 6.5 us)
     - 232 mV
     - 10.7 and 15.0 min
   * - start latch, scratch deck
     - -0.44 V (``n5``)
     - not run
     - 0.5 min
   * - start latch, ideal 1.5 V and 1.2 V driver supply, scratch deck
     - -0.10 and +0.12 V (``n5``)
     - not run
     - 0.5 min each
   * - soft start stepped at about 16 us (nfet_01v8 follower, buffered 29 us RC), scratch deck to 45 us
     - -0.31 V (``n5``, 17.5 us, after the step)
     - -0.16 V
     - 0.8 min each
   * - soft start with the switch's gate on the RC, 1242 um resistor, lvt follower, scratch deck to 45 us
     - -0.37 V (``n5``, 12.5 us)
     - -0.05 V
     - 0.8 min each
   * - the same with 3726 um, scratch deck to 80 us
     - -0.05 V (``n5``)
     - +0.10 V (``n6``)
     - 1.4 min each
   * - the same, 60 us stress copy
     - not run
     - 158 mV (``g2`` of chain a, the gate of S2, and every stage node higher)
     - 15.7 min
   * - the same, stress bench (350 us)
     - 180.9 mV (``g2`` of chain a at 36 us, and every stage node higher)
     - not run
     - 26.8 min
   * - the same with 20 pF on ``drive``, 60 us stress copy
     - 179.6 mV (``g2`` of chain b at 43 us, and every stage node higher)
     - not run
     - 12.3 min

On the stress bench at ff_hot the soft start also holds ``well_forward_mv`` at 91.6 mV (141 mV before) and ``max_pair_v`` at 4.99 V. ``thin_oxide_v`` reads 2.158 V (2.149 V in the 60 us copy with the latch alone), now on the output pfet of the b phase in chain b at 26 us, while the switch turns on. The cause is ``drive`` itself, which the plates' overshoot lifts to 2.14 V while the switch is only partly on (scratch deck, ff_hot). A 20 pF capacitor on ``drive`` holds it at 2.00 V there and leaves the lowest stage node at -0.044 V, so it was added. The failsafe bench at tt still counts no edge and starts 2.40 us after the reference (4.9 CPU min). With the capacitor the 60 us copy at ff_hot gives ``thin_oxide_v`` 2.130 V and ``well_forward_mv`` 114 mV. The thin oxide figure is then set by the start latch, whose ``waiting`` node is kicked below ground through the gates it drives (2.13 V across the pfet above it at 51.5 us, and 1.99 V at tt), so a capacitor on ``waiting`` is the next thing to try for the ``thin_oxide`` row. Before the capacitor on ``drive``, the unreg bench gave 7.908 V at ss_cold (7.912 V before, 9.6 CPU min). With it, one chain alone gives 7.660 V at ss_cold (7.665 V before, ``signoff sim signoff/pump_chain.toml chain``, 3.8 CPU min). Settling at ss_cold with the soft start was not measured. The soft start lasts about 55 us at tt in the scratch deck, against 101 us of settling and a 300 us limit.

Start latch in the regulated start state
----------------------------------------

The mismatch and psrr benches start in a settled regulated cycle with ``en`` high from time 0. The clock drivers' start latch is then bistable at the operating point, because ``en`` never falls and ``clk_gated`` is low, so ``bench/mismatch_state.inc`` sets both latches released and their soft start over, as they are in regulation. ``signoff sim signoff/bias_pump.toml mismatch --corner tt --samples 0`` gave 4.0020 V with and without these initial conditions (2.5 CPU minutes each), because the operating point had picked the released state at tt. With the soft start held on, the first events would run with a reduced swing.

The record was run again on the circuit with the fail-safe start, the over-voltage limit and the deep n-wells on the stage nodes (commit 21cd2a9, before the clock driver's start latch and soft start, which act only at start-up). Its ``signoff sim`` was stopped after 20 of the 24 starts at 10 kHz to free the machine for CI, so the log lines of the finished runs were written from their own ``post.log``, and the 100 kHz grid was not run on this circuit (the 100 kHz figures above, 75.8 dB at worst, are from the earlier circuit). A 10 kHz pair took 17 to 21 CPU minutes on a machine running twelve simulations on eight cores. The worst figures were 45.8 dB at phase 0.25 at tt (8 of 8 starts, 45.8 to 47.4 dB), 48.7 dB at 0.25 at ss_cold (8 of 8, 48.7 to 50.0 dB) and 43.8 dB at 0.375 at ff_hot (4 of 8, 43.8 to 46.4 dB), so every start cleared the psrr_10k row by at least 3.8 dB. The bench in CI now starts the tone at these phases. The CI run of the commit before this change still used 0.75 at ss_cold and 0.25 at ff_hot, the earlier record's worst.

The whole record was then run on the final circuit (commit 1c1cd70, with the clock drivers' start latch and soft start; ``make psrr-phases`` in two parts, ``PSRR_TONES=10000 PSRR_JOBS=6`` and ``PSRR_TONES=100000 PSRR_JOBS=2``, beside the crossings and open-loop records on eight cores), all 48 starts, and ``signoff/records/psrr_phases.md`` now holds it. At 10 kHz the worst starts are 45.8 dB at phase 0.25 at tt (45.8 to 47.4 dB), 49.1 dB at 0.25 at ss_cold (49.1 to 50.0 dB) and 43.8 dB at 0.375 at ff_hot (43.8 to 46.4 dB), so every start clears the psrr_10k row, by 3.8 dB at the worst, and the bench's 10 kHz phases stay. Against the record on the circuit without the start latch and soft start, ff_hot reads the same to 0.1 dB at the four phases that both ran, tt at seven of eight (46.9 against 46.1 dB at 0.375), and ss_cold moves by up to 0.5 dB either way at four of eight. At 100 kHz the worst starts are 69.2 dB at 0.875 at tt (69.2 to 96.4 dB), 67.3 dB at 0.875 at ss_cold (67.3 to 91.5 dB) and 71.1 dB at 0.625 at ff_hot (71.1 to 95.4 dB), every start above the 60 dB stretch row. The bench in CI had started the 100 kHz tone at phase 0, which reads 78.0, 75.9 and 75.8 dB, so it now starts at these worst phases too. A 10 kHz pair took about 20 minutes of wall time with six to nine simulations on the eight cores (ff_hot at phase 0: 09:10 to 09:30), and a 100 kHz pair 2 to 4 minutes.

Loop bench run time
-------------------

In the CI run of commit 1c1cd70 the loop bench took about 58 CPU minutes at tt and 46 at ff_hot, and more than 66 at ss_cold, against 27, 26 and 35 minutes before the fail-safe start, the over-voltage limit, the well junction capacitors and the clock driver's start latch and soft start (eight to twelve simulations on eight cores, so some of the rise is the load). A wall time near the bench's 90-minute limit was possible at ss_cold, so the limit is now 110 minutes. The first 150 us of the tt loop bench (enable, both chains pumping, the hand-over and the first regulated events) were then run alone, four copies at once on an otherwise idle machine (``signoff sim signoff/bias_pump.toml loop --corner tt`` on scratch copies with the ``.tran`` cut to 150 us, ngspice's ``rusage``). The circuit of commit ab10c46 took 1922 CPU seconds: 119,031 accepted and 41,568 rejected time points, 498,463 Newton iterations, 4,404 equations and 2.64 ms of matrix load an iteration. The circuit of commit 630d958, before this issue's changes, took 963 s: 86,710 and 28,978 points, 365,848 iterations, 3,481 equations and 1.82 ms an iteration. Both pump at about 1,200 accepted points a microsecond; the new circuit pumps for about 90 us against 60 us, because the soft start opens the driver's supply over about 55 us, and each iteration costs 45% more, from the added devices and nodes. The soft start's 3726 um res_xhigh_po replaced by an ideal 11.75 MOhm resistor saved 5% (1826 s), and the well junction diodes of ``pump_wells`` removed, their capacitors kept, saved nothing (1934 s). The simulator settings stay as they are (see Simulator settings), so the loop bench keeps its 110-minute limit.

In the CI run of commit fca11f9 (clean clone, eight runs on eight cores) the loop bench took 48.8 minutes at tt, 82.3 at ss_cold and 39.4 at ff_hot, and the whole ``.ci/run`` 86.8 minutes, of which the ss_cold loop ran alone for about the last 25. The same run gave ``settle_us`` 202.5 us at ss_cold, the first ss_cold settling figure with the soft start, against 300 us; which part of the rise the soft start's reduced swing causes at ss_cold was not measured. The stress bench gave ``thin_oxide_v`` 2.131 V at ff_hot, across the pfet above the start latch's ``waiting`` node of chain a's driver at 327.5 us, so the latch sets the figure in regulation as well as at start-up.


Controller outputs after a short disable
----------------------------------------

Cause: the controller's testbench (``bench/pump_ctrl_tb.sv``, ``signoff sim signoff/bias_pump.toml logic``) let ``en`` fall 150 ns after a rising ``clk`` edge while ``clk_a`` passed a period, and rise again 100 ns later. ``clk_a`` fell with ``en`` and rose again with it, and stayed high until ``clk`` fell, a 250 ns pulse before the release synchroniser had run. The outputs were ``gclk_a & en``, and the clock gate's latch still held its enable through the high half of ``clk``. The bench counted four failures, the start and the end of that pulse on the RTL and on the synthesised netlist.

Fix: the outputs are gated by ``run``, the synchroniser's output, which ``en`` clears at once and which stays low for two rising edges after ``en`` returns. A gate's enable is taken while ``clk`` is low and ``run`` is already high, so ``run`` never opens a gate in the middle of a period. The logic bench then gave no failure and no unknown output. The synthesised netlist kept every instance name, so the mismatch bench's initial state still applies.

Clock input edge
----------------

Cause: the benches fed ``clk`` with 5 ns edges, and the controller took it through one clock buffer of the kit. The stock flow (``signoff sim signoff/bias_pump.toml flow``) reported a slew violation at that buffer's input, 5 ns against the 1.5 ns limit of the kit's Liberty, and with 1.5 ns in the constraints it still reported the same pin at the limit.

Fix: ``clk`` is specified with edges of at most 1 ns, as the core's clock tree gives. The constraints carry 1 ns, and the benches that feed the controller's ``clk`` (``bench/stimulus.inc``, ``bench/failsafe.sp``) now use 1 ns edges through the same 1 kOhm. The flow then reported no violation, with 0.571 ns of hold slack at the slow corner and 0.187 ns at the fast corner. The unreg and chain benches drive the clock drivers directly, as the controller does, and keep their 5 ns edges. The records under ``signoff/records`` were made with the 5 ns edges.

Thin oxide at the start latch, fourth attempt
---------------------------------------------

A 5 by 5 um MIM capacitor (about 50 fF) from the clock driver's ``waiting`` node to ground was tried on commit 468126d, in a 60 us copy of the stress bench at ff_hot (``signoff sim`` on a scratch configuration, extracted core, about 10 CPU minutes). ``thin_oxide_v`` read 2.1305 V, against 2.130 V without it, still across the pfet above ``waiting`` in chain a's driver, with ``waiting`` about 0.15 V below ground at 39.5 us. The kick therefore does not come through the gates that ``waiting`` drives alone, and the capacitor was not kept. The ``thin_oxide`` row stays in ``signoff/pending``.

Start-up from every power-up state
----------------------------------

Two benches start the self-biased and regenerative blocks from every state that power-up allows. ``startup`` holds the divider, ``comparator_bias``, the comparator and the over-voltage limit, with the controller's synchroniser and sample flip-flops as loads and ``vpump`` held through 10 kOhm and 10 pF. It makes 108 runs: the supply ramped from 0 V in 1 us or in 100 us, or already up; the comparator's latch, the bias detector's node and the limit's output each set high or low by ``.ic`` (for a ramp from 0 V this is charge left on the node); ``en`` low until 100 us after the ramp (20 us in the first version, see Divider taps after a supply loss), or following the supply; ``vref`` present, arriving 10 us after the ramp, or absent; ``vpump`` at 1.5 V (below both trips), 4.3 V (between them) and 5.2 V (above both). The outputs are judged at the end of three windows (after the ramp, after ``vref`` arrives and after ``en`` rises) against the states the inputs call for, listed below, and no output may read "go" (``bias_ok`` high or ``cmp`` low) while the bias is not valid, later than 2 us after the supply is valid. Each run checks that its operating point holds the set states and a true divider ratio, because a failed operating point would silently become a transient one.

``startup_clock`` holds one clock driver with its extracted chain, the chain's wells, the divider, the filter and the sensor, fed through the controller's own clock gate cell. It makes 12 runs: the three supply starts, the start latch set waiting or released, and ``en`` low until 5 us after the ramp or following the supply. The gate opens 10 us after the ramp. The latch must wait with no edge on either phase until then (from 0.5 us after the supply is valid), be released within the first high period of ``clk_gated``, and ``clkb`` must first rise after ``clka``. With the supply up and ``en`` high from time 0 the set state is the latch's history, and it must hold.

.. list-table::
   :header-rows: 1

   * - Inputs
     - ``bias_ok``
     - ``cmp``
     - ``over``
   * - ``en`` low
     - low
     - high (stop)
     - high
   * - ``en`` high, ``vref`` absent
     - low
     - high (stop)
     - not specified, left to leakage
   * - ``en`` high, ``vref`` valid
     - high
     - high above the regulation trip, else low
     - high above the limit's trip, else low

The start bound is 2 us, because the controller passes its first period 2.4 us after the bias is valid (``failsafe_start``). The start latch's bound is the first high period of ``clk_gated``, 0.5 us.

``signoff sim signoff/bias_pump.toml startup`` and ``startup_clock`` at each corner gave these figures (schematic blocks, extracted chain):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``startup.wrong_states``
     - 12
     - 20
     - 8
   * - ``startup.start_us``
     - 9.98 us
     - 10.0 us
     - 9.98 us
   * - ``startup_clock.wrong_states``
     - 4
     - 4
     - 4
   * - ``startup_clock.release_ns``
     - 1.2 ns
     - 2.1 ns
     - 0.8 ns
   * - CPU time, ``startup``
     - 3.4 min
     - 3.3 min
     - 3.4 min
   * - CPU time, ``startup_clock``
     - 2.7 min
     - 2.4 min
     - 2.7 min

These are the first version's figures, with ``en`` rising 20 us after the ramp and every run counted in ``wrong_states``. The start time is the end of a 10 us window, set by the failing runs below. Every run with the supply already up, and every run of ``startup`` with the 100 us ramp, ended in its state. The deck echoes each run's own start time, and apart from the 1 us ramps with ``vpump`` at 4.3 or 5.2 V every run reached its states within 0.74 us at tt and 1.07 us at ss_cold.

With ``en`` rising 100 us after the ramp and the runs with ``en`` high through a ramp counted apart (``signoff sim signoff/bias_pump.toml startup startup_clock --corner tt,ss_cold,ff_hot``, commit 7fc37ec), ``startup.wrong_states`` read 0 at every corner, ``start_us`` 0.72, 0.82 and 0.50 us at tt, ss_cold and ff_hot, ``startup_clock.wrong_states`` 0 and ``release_ns`` 1.2, 2.1 and 0.8 ns. The runs with ``en`` high through the ramp gave 4 wrong states of 36 in ``startup`` (their states reached by 17.2, 20.9 and 12.2 us) and 4 in ``startup_clock`` at every corner. ``startup`` took about 5.8 minutes of wall time a corner with the longer runs, and ``startup_clock`` about 2.7 (one thread a run, eight to ten runs on eight cores).

Edges at the phases are counted at a quarter of the supply, and the order of the phases is taken on the NOR outputs ahead of the output chains, because at ss_cold the soft start holds ``drive`` at 0.94 V and the first pulses of ``clkb`` into an empty chain reach only 0.23, 0.31, 0.36 and 0.42 V, and 0.60 V after 17 us (a scratch copy of the bench, one run). ``clka`` reaches 0.89 V. A first version of the bench, judging both at 0.9 V, read that as a missing ``clkb`` edge. How much the weak first ``clkb`` pulses add to the settling time at ss_cold was not measured.

Divider taps after a supply loss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: the reservoir holds ``vpump`` for milliseconds after the supply is lost (5.2 MOhm of divider across 400 pF). With ``vdd`` at 0 V the p+ regions of the tap's transmission gate clamp ``start``, ``reg`` and ``tap`` to about a diode drop above ``vdd`` through the gate's n-well, and the compensation capacitors (about 11 pF on ``reg``) discharge to that level. After a 1 us ramp they recover through the divider's 1.1 MOhm with a time constant of 15 to 20 us. In a scratch copy of the bench at ss_cold (``vpump`` at 4.3 V, ``en`` low until 20 us after the ramp) ``reg`` stood at 0.86 V at the end of the ramp against 1.27 V, at 1.14 V when ``en`` rose, and ``cmp`` read "go" until about 35 us after the ramp, 15 us after ``en`` rose. ``sense`` follows the same way, so the over-voltage limit reads below its trip over the same time. With ``en`` high through the ramp this fails at every corner for ``vpump`` at 4.3 and 5.2 V, and at ss_cold also with ``en`` rising 20 us after the ramp. At tt, with ``en`` rising 20 us after the ramp, ``cmp`` still read "go" for 7.4 us after ``en`` with ``vpump`` at 4.3 V and 4.2 us at 5.2 V, which ``startup_time`` counts. In the loop both chains would then pump from a ``vpump`` that is already regulated, with the limit blind.

Fix: the datasheet requires ``en`` to be held low while ``vdd`` ramps and for at least 100 us after it is within its range, five time constants of the taps' recovery at ss_cold, after which the tap is within about 2 mV of its level. A tap that has not recovered misreads most when ``vpump`` stands just above a trip, and the start mode would then run both chains with the over-voltage limit blind, so the rule takes the full recovery rather than the 35 us that the 4.3 V case needed. The bench now raises ``en`` 100 us after the ramp, and judges the runs with ``en`` high through the ramp apart (``startup.wrong_en_high``, printed by the stretch row ``startup_en_high`` and listed in ``signoff/pending``), because they lie outside the datasheet's conditions. A power-on delay in the circuit was not built: it would need a supply detector, a new block.

Start latch with ``en`` high through the ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cause: only ``en`` low sets the start latch waiting. With ``en`` high through a 1 us or a 100 us ramp, the latch came up released when its ``started`` node carried charge at the start of the ramp, so ``clkb`` rests high from power-up and its first fall comes without the start sequence that the latch exists to give. It came up waiting from the other state. Each case counts twice in ``startup_clock.wrong_states``: released before the gate opens, and no release in the first high period. With ``en`` low through the ramp every run waited and released as designed.

Fix: the datasheet's rule above, ``en`` low while ``vdd`` ramps. The runs with ``en`` high through the ramp are counted apart (``startup_clock.wrong_en_high``, the stretch row ``startup_clock_en_high``, listed in ``signoff/pending``).

Output noise estimate
---------------------

``model/noise.py`` runs .noise from 20 Hz to 20 kHz at the corner that signoff names: the output filter with ``vpump`` held and the sensor leak as a current source, and the divider with the comparator and its bias in regulation (``vpump`` at 1.2 V over the regulation ratio). The tap's noise is read at ``tap``, the regulation ratio from the operating point, and the trip point's noise as the input noise of the preamplifier's differential output referred to ``vref``. The loop follows the trip point within its event rate, 20 to 32 us a period, which lies above the band, so the trip point's noise divided by the regulation ratio stands at ``vpump`` and reaches ``vout`` through the filter. The pump's switching noise is not in the estimate, because ngspice has no periodic noise analysis.

Cause of a silent divider: the kit's res_xhigh_po body is a resistor whose value depends on its own voltage, which ngspice turns into a behavioural resistor without noise. Only the two heads of each resistor made noise, and the tap read 1.7 uV rms at tt, almost all of it from the transmission gate. ngspice makes such resistors noisy when ``enable_noisy_r`` is set before the netlist is read, so the script writes it into a ``.spiceinit`` in its run folder. It then checks that every res_xhigh_po of the three runs shows thermal noise in its body, and fails otherwise. Without the setting, every divider resistor was listed as silent.

``signoff sim signoff/bias_pump.toml noise`` gave (schematic, estimate, about 2 CPU seconds a corner):

.. list-table::
   :header-rows: 1

   * - Figure, uV rms, 20 Hz to 20 kHz
     - tt
     - ss_cold
     - ff_hot
   * - ``noise_uv``, at ``vout``
     - 28.3
     - 25.0
     - 31.8
   * - ``filter_uv``, the filter's own at ``vout``
     - 3.8
     - 3.2
     - 4.4
   * - ``divider_tap_uv``, at ``tap``
     - 15.0
     - 13.1
     - 16.2
   * - ``comparator_input_uv``, input-referred
     - 11.3
     - 10.6
     - 11.9
   * - ``trip_vout_uv``, trip point at ``vout``
     - 28.1
     - 24.8
     - 31.5

First run of the README
-----------------------

``make sim`` was to answer a start-up and regulation run at tt in about 10 minutes. The whole circuit pumps with both chains from the rise of ``en`` until the hand-over, about 105 us at tt, and the first regulated event follows about 40 us later, when ``vpump`` has drooped from the hand-over to its trip. A 20 us copy of the loop deck from enable took 217 CPU seconds with the extracted core and 206 with the schematic core (``signoff sim`` on a scratch configuration, commit aa7acee, an idle machine), so the start mode alone costs more than 20 CPU minutes, and the schematic core does not help. ``make sim`` therefore runs the loop deck cut to 200 us and averages from 140 us. On commit 468126d it took 27 minutes of wall time beside seven other simulations and gave ``vout_v`` 4.0073 V, ``settle_us`` 88.1 us, ``idd_ua`` 25.4 uA and one pulse an event, with the window still drifting by -1.06 mV, so its ``vout_v`` and ``ripple_mv`` (2.38 mV) hold the end of the settling tail and are not the regulated figures of the loop bench. ``make regulation`` starts from a settled regulated cycle and answers in about 2.5 minutes (4.0020 V at tt).

Model's diode table at -40 C
----------------------------

Cause: in the CI run of commit 5d547fa the planted fault ``boost_diode_node5`` was not credited, because its model bench at ss_cold stopped with "diode drop does not rise with its current". The dc sweep of D1 at -40 C reaches the fixture's leakage, a few tenths of a pA, below a drop of about 0.19 V, where the current stops falling with the drop, and the drawn change of the fault moved that floor enough to break the table's check. The clean sweep had passed by a hair.

Fix: the table keeps the sweep from its top down to the first point where the current stops falling, and refuses the sweep only if that break lies above 1 nA, far below the microamperes that the stage diodes conduct. The model bench on the faulted copy then gave a switch drop of 6.22, 4.32 and 7.96 V at tt, ss_cold and ff_hot against the 0.2 V row (``signoff sim`` on a patched copy), and the clean bench at ss_cold was unchanged.

Model against the transistors, first cut
----------------------------------------

Cause: the first model (commit 468b53f) read 12.714 V at tt against 11.842 V from both drawn chains, 7.4 % over the model_agreement row, because it took the front diodes' charge as two output charges and held node 7 when it measured the switched plate. A transistor run with every stage node and diode current saved showed five times that charge through D1 to D6, most of it spent on the parasitics of ``b7`` and node 7.

Fix: the model measures that charge, the series stage's loss and the front diodes' turn-off loss in block runs at the corner, each diode at its own end-of-conduction drop (``doc/model.rst``). The model bench then gave 0.38, 0.31 and 0.40 % at tt, ss_cold and ff_hot.

Stage nodes below ground after a power-up
-----------------------------------------

Cause: the soft start is armed only once ``soft`` has charged to ``vdd``. At a power-up ``soft`` starts discharged, so the supply switch charges ``drive`` to the full rail during the ramp, and ``soft`` charges through its resistor only from the start of the ramp. Nothing discharges ``drive`` once the switch is off. One clock driver alone at ff_hot, with 230 pF on each plate, held ``soft`` at 1.47 V of 1.98 V 100 us after a 1 us ramp with ``en`` low, and its first ``clka`` periods swung 1.85 to 1.98 V. From a DC operating point with ``en`` low ``soft`` stood at 1.98 V and the same periods swung 1.44 V.

The whole circuit at ff_hot (both chains extracted, the clock with 1 ns edges through 200 Ohm, ``vref`` through 10 kOhm, the sensor load), with ``vdd`` ramped in 1 us and ``en`` raised 100 us later, took ``n5`` and ``n6`` of both chains to -0.52 V within 4 us of ``en``. A 100 us ramp gave -0.40 V, and ``en`` held low for 400 us -0.38 V. At ss_cold the same sequence gave -0.20 V and -0.16 V, and a supply already up with the start latches set the wrong way before ``en`` fell gave -0.53 V. From a DC operating point with ``en`` low the same circuit gave -23 mV at ff_hot. These were scratch runs, not project benches. The stress bench and every other whole-circuit bench start from such an operating point, so none of them saw the fault.

Status: not fixed. ``power_up_substrate_forward`` stands in ``signoff/pending``, and the documents say that the soft start acts only from an operating point with ``en`` low.

Temperature coefficient of every res_xhigh_po
---------------------------------------------

Cause: the error budget applied the kit's tc1 and tc2 to R_f alone, but ngspice drops them from every res_xhigh_po body. The divider, the comparator's bias and preamplifier loads, the over-voltage limit's bias and the clock drivers' timing and soft-start resistors also sit at their 25 C values in every figure at ss_cold and ff_hot. With the coefficients written into the body's expression and ``vpump`` held at 4.1 V, the divider carried 1.064 uA at ff_hot against 0.926 uA without them, and 0.579 against 0.684 uA at ss_cold. The divider, the comparator, its bias and the over-voltage limit drew 17.97 against 15.87 uA from ``vdd`` at ff_hot. The comparator's rise and fall delays at ss_cold were 79.9 and 87.2 ns against 71.5 and 79.6 ns. The whole circuit's regulated supply current was 41.5 uA at ff_hot and 18.9 uA at ss_cold, against the datasheet's 37.5 and 21.9 uA. Every row still holds, but the divider current at ff_hot has about 4 % of margin to its 1.1 uA limit, not 16 %.

Fix: none in the circuit. The datasheet and the error budget state that the figures at ss_cold and ff_hot hold every res_xhigh_po at its 25 C value, and the datasheet gives the divider current at ff_hot with the coefficient from the model.
