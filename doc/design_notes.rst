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

Comparator
----------

A regular pfet_01v8 latch load needs about 1.2 V of gate drive at ss_cold at 0.4 uA, which left both latch nodes at 0.43 V and the input pair in triode, so the loads and the bias mirror were changed to pfet_01v8_lvt. A short 0.42/1 second-stage pfet did not track the latch, and at ff_hot the hysteresis vanished and the offset reached 7.8 mV, so it was made a copy of the 1/8 load.

The delay is not fixed. With 5 mV of overdrive behind 1.4 MOhm it is 1.39 us rising and 0.87 us falling at tt and 1.61 us and 1.07 us at ss_cold, against 300 ns in the architecture. The high latch node must fall about 0.7 V driven by roughly 0.1 uA of excess current into about 100 fF, and the input capacitance behind 1.4 MOhm adds 100 to 200 ns. Clamps between the latch nodes and a resistor across them were tried and did not help. With the load area set by the offset target, the delay scales roughly as the inverse of the offset squared times the current. These figures come from scratch decks of the comparator and its bias with a flip-flop load. The delay adds to the pump step in regulation and is listed in ``signoff/pending``.

Start tap hand-over
-------------------

Cause: the first start tap (31 kOhm step, ratio 0.3038) put the start-mode trip of ``vpump`` just at the final ``vout``. Both chains keep pumping through the comparator's delay after the trip, so start mode overshot its trip by about 0.15 V, and ``vout`` fell back by that much after ``byp`` fell. The tt loop run showed 82 mV at the hand-over and 165 us of settling, and the ff_hot run 141 mV.

Fix: the step was raised to 66 kOhm (ratio 0.3105), which sets the start-mode trip about 0.15 V below the final ``vout``. The tt loop run then gave 43.6 mV at the hand-over and 91.6 us of settling, with ``vout`` at 4.015 V (``signoff sim signoff/bias_pump.toml loop --corner tt``, schematic).

Ripple and pulses per event
---------------------------

In regulation each event is three passed periods, two periods apart, because ``cmp`` rises 1.4 us after ``vpump`` crosses its trip and the sample at the end of the next blocked period still reads low. In the first tt run the three pulses lifted ``vpump`` by about 6, 40 and 42 mV. The 450 us tt loop run (``signoff sim``) gave 8.0 mV peak-to-peak at ``vout`` and the 400 us run in CI (``.ci/run`` of commit 28e20ff) 8.8 mV, against the specification's 5 mV. A faster comparator is the fix and is open, so the ripple row is listed in ``signoff/pending``.

Mismatch bench
--------------

Cause: the first mismatch bench started ``vpump`` and ``vout`` at the nominal regulation point and measured ``vout`` in two 35 us passes, failing any sample whose drift, carried over 200 us, exceeded 1 mV. Every sample failed. While the controller counts its 16 start periods, ``byp`` is high and the bypass switch ties ``vout`` to ``vpump``. After the hand-over ``vout`` relaxes by the filter drop (about 60 mV at tt) with the 160 us filter time constant, so no sample can hold 1 mV within a run short enough for CI.

Fix: each sample now starts ``vpump`` and ``vout`` together at 4.075 V, above the trip of every sample and below the start-mode trip, and runs 85 us, because at ss_cold the first event takes twelve pulses (22 us). Nothing pumps until ``vpump`` has drooped to the sample's own trip in regulation. The post script takes the trip (``vpump`` at the first ``clk_a`` rise) and the top of that event, and gives the sensor node's DC point from the middle of the sawtooth that they bound, less the sensor current through R_f. The chain's inner nodes start from the operating point with the clocks at rest. In the first runs (two samples a corner, with the start at 4.09 V) the first event took six pulses and lifted ``vpump`` by 77 to 81 mV at tt, three pulses and 65 to 71 mV at ff_hot, and twelve pulses and 35 mV at ss_cold. The figure is an estimate built on the droop being linear. The two-pass bench with a 200 us hold of the architecture was not run, and is listed in ``signoff/pending``.

Bench lengths
-------------

At trtol 0.1 the whole circuit runs at about 3 CPU seconds a microsecond in regulation and 8 while both chains pump, so the benches were cut to keep ``make test`` within the CI time. The first whole ``signoff run`` (loop 450 us, psrr from a start at 0 V with the tone from 300 us, mismatch 90 us) was stopped after 60 minutes with the psrr runs still to come, which put the whole at about 115 minutes on 8 cores. The psrr bench now starts ``vpump`` and ``vout`` at 4.02 V, which is above the start-mode trip and near the final ``vout``, and starts the tone at 120 us. The controller regulates from 20 us. At tt, ``vout`` stayed within 3.99 to 4.01 V from 20 us to the end of the run. It gave 30.2 dB at tt and 38.9 dB at ss_cold, against 27.3 dB at tt from the start at 0 V. The loop bench runs 400 us and averages from 300 us, and the mismatch bench runs 85 us from 4.075 V.
