multistage-bias-pump datasheet
==============================

The IP generates a regulated 4.0 V bias for the capacitive transducer of a sensor chip, on SKY130, from the 1.8 V core rail. Two equal seven-stage Dickson chains, each with a modified last stage that stacks its last two pumping capacitors on one clock phase, charge a 400 pF reservoir (``vpump``). An RC filter of about 600 kOhm and 250 pF takes the reservoir to the sensor node (``vout``). A res_xhigh_po divider and a hysteretic comparator compare the reservoir with the 1.2 V reference, and a small controller passes or skips whole periods of the 1 MHz clock to the chains' clock drivers. There is no linear regulator in the path, so the output's rejection of the supply is set by the charge of one pump pulse against the reservoir and by the filter.

At enable both chains run, a switch bypasses the filter resistor and the comparator reads a second divider tap, which brings ``vout`` up quickly. Sixteen periods after the comparator first reads "above", the controller enters regulation: the bypass opens, ``ready`` rises, one chain runs, and each passed period blocks the next until the comparator has seen its charge. Nothing pumps until the comparator's bias is valid, and an independent over-voltage limit stops both chains if ``vpump`` passes 4.5 to 5.0 V.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 66

   * - Pin
     - Direction
     - Level
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
     - core rail and ground
   * - ``clk``
     - input
     - ``vdd``
     - 1 MHz clock, 50 % duty cycle, edges of at most 1 ns
   * - ``en``
     - input
     - ``vdd``
     - enable, active high, asynchronous. Low resets the controller and stops both chains
   * - ``vref``
     - input
     - 1.2 V
     - reference, draws no DC current; nothing pumps while it is absent
   * - ``vout``
     - output
     - 4.0 V
     - sensor bias, after the filter
   * - ``vpump``
     - output
     - about 4.06 V
     - reservoir, for test only; do not load
   * - ``ready``
     - output
     - ``vdd``
     - high once the controller has entered regulation

``en`` must be held low while ``vdd`` ramps, after every loss of ``vdd``, and for at least 100 us after ``vdd`` is within 1.62 to 1.98 V, with ``clk`` running for at least one period of that time. The controller's only reset is ``en`` low, and its clock gates' latches are cleared by the low half of ``clk``, so an ``en`` that is high while ``vdd`` ramps leaves the controller and the clock drivers' start latches in an undefined state. The reservoir holds ``vpump`` for milliseconds after ``vdd`` is lost, and the divider's taps then take up to about 35 us at ss_cold to recover from the clamp of their switches' wells, so the comparator and the over-voltage limit misread ``vpump`` for that time.

``vref`` should be at 1.2 V, from a source of at most 10 kOhm, before ``en`` rises. The IP tolerates a late reference: while ``vref`` is absent the bias detector holds ``bias_ok`` low and no clock edge reaches either chain, and the first pump pulse follows within 10 us of ``vref`` reaching 1.2 V. A reference other than 1.2 V moves the regulated ``vpump`` in proportion, by 3.37 V for each volt of ``vref`` (one over the regulation ratio).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply ``vdd``
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     - 
     - 1 MHz
     - 
   * - Clock edges (10 to 90 %)
     - 
     - 
     - 1 ns
   * - Reference ``vref``
     - 
     - 1.2 V
     - 
   * - Sensor load on ``vout``
     - 
     - 20 pF, 40 MOhm (100 nA)
     - 

The corners of the tables below are tt (typical process, 1.8 V, 27 C), ss_cold (slow process, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (fast process, 1.98 V, 85 C, low resistors and capacitors).

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Mode
     - Entered by
     - Behaviour
   * - Disabled
     - ``en`` low
     - Both clock drivers rest with both phases low, the comparator and its bias are off, ``ready`` is low and ``byp`` high. ``vpump`` discharges through the divider (5.2 MOhm) and ``vout`` through the sensor.
   * - Waiting for the bias
     - ``en`` high, ``bias_ok`` low
     - No period is passed to either chain.
   * - Start
     - ``en`` and ``bias_ok`` high
     - Both chains pump every period while the comparator reads "below" at the start tap, and the bypass switch shorts the filter resistor. The clock drivers' soft start reduces the swing of the first periods only when the IP starts from an operating point with ``en`` low. After a power-up by the rule above, the first periods pull stage nodes, and their deep n-wells, below ground.
   * - Regulation
     - sixteen periods after the comparator first reads "above"
     - ``ready`` high, bypass open, the regulation tap selected. One chain pumps one period when the comparator reads "below", and each passed period blocks the next. The other chain's clock is held low.
   * - Over-voltage hold
     - ``vpump`` above 4.5 to 5.0 V
     - No period is passed to either chain, in any mode, until ``vpump`` has fallen below the trip.

Electrical characteristics
--------------------------

Whole-circuit figures simulate both pump chains from the drawn core's extraction and the other blocks from their schematics, with the controller as the kit's transistor netlists of its cells (marked extracted). Block figures are schematic, and model figures come from the Python model with its parameters from block runs at the same corner. Unless a row says otherwise, the figures are from the CI run of commit 0061c0f (``.ci/run`` on a clean clone, ``signoff run signoff/bias_pump.toml``). The limits are the specification's, or the project's own where marked.

ngspice drops the kit's temperature coefficient of every res_xhigh_po (error budget, Temperature coefficient), so the figures at ss_cold and ff_hot that these resistors set (divider, bias and supply currents, settling, comparator delay and hysteresis) hold them at their 25 C values. With the coefficient the divider current at ff_hot is about 1.06 uA (0.92 uA over the factor of 0.871, model), against the 1.1 uA limit.

.. list-table::
   :header-rows: 1
   :widths: 26 14 13 13 13 9 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Kind
     - Bench
   * - Output voltage ``vout``
     - 3.92 to 4.08 V
     - 4.003 V
     - 3.984 V
     - 4.022 V
     - extracted
     - loop
   * - Output, 3 sigma span of 30 mismatch samples
     - 3.92 to 4.08 V
     - 3.992 to 4.012 V
     - 3.974 to 3.994 V
     - 4.011 to 4.030 V
     - extracted
     - mismatch
   * - Output with the kit's temperature coefficient of R_f, nominal sample
     - 3.92 to 4.08 V
     - 4.002 V
     - 3.971 V
     - 4.028 V
     - extracted and model
     - error budget
   * - Ripple at ``vout``, peak to peak
     - at most 5 mV (1 mV stretch)
     - 1.16 mV
     - 0.42 mV
     - 2.36 mV
     - extracted
     - loop
   * - Rejection of a 50 mV, 10 kHz supply tone at ``vout``, at the worst tone start of the psrr record
     - at least 40 dB
     - 45.8 dB
     - 48.7 dB
     - 43.8 dB
     - extracted
     - psrr
   * - Rejection at 100 kHz, at the worst tone start
     - at least 60 dB (stretch)
     - 69.2 dB
     - 67.3 dB
     - 71.1 dB
     - extracted
     - psrr
   * - Settling of ``vout`` to 1 % after ``en`` rises
     - at most 300 us at ss_cold
     - 88.1 us
     - 202.5 us
     - 82.6 us
     - extracted
     - loop
   * - Supply current, regulated
     - at most 60 uA at tt
     - 24.1 uA
     - 21.9 uA
     - 37.5 uA
     - extracted
     - loop
   * - Divider current
     - at most 1.1 uA
     - 0.78 uA
     - 0.68 uA
     - 0.92 uA
     - extracted
     - loop
   * - Unregulated ``vpump``, both chains, 1.2 uA load
     - at least 4.4 V at ss_cold
     - 
     - 7.908 V
     - 
     - extracted
     - unreg
   * - Unregulated output of one drawn chain
     - at least 4.4 V
     - 11.54 V
     - 7.66 V
     - 15.16 V
     - extracted
     - chain
   * - Largest ``vpump`` step of one regulated event (project)
     - at most 75 mV
     - 37.4 mV
     - 16.1 mV
     - 58.3 mV
     - extracted
     - loop
   * - Highest voltage on any terminal pair, start-up and regulation
     - at most 5.5 V at ff_hot
     - 
     - 
     - 4.97 V
     - extracted
     - stress
   * - Over-voltage trip of ``vpump``, 30 mismatch samples (project)
     - 4.5 to 5.0 V
     - 4.670 to 4.800 V
     - 4.686 to 4.819 V
     - 4.651 to 4.777 V
     - schematic
     - overvoltage
   * - First pump pulse after a late ``vref`` (project)
     - at most 10 us
     - 2.40 us
     - 2.40 us
     - 2.40 us
     - extracted
     - failsafe
   * - Comparator offset, sigma of 30 samples, at the tap
     - at most 1.2 mV
     - 0.77 mV
     - 0.76 mV
     - 0.78 mV
     - schematic
     - comparator
   * - Comparator hysteresis at the tap
     - 
     - 2.44 mV
     - 1.31 mV
     - 3.14 mV
     - schematic
     - comparator
   * - Comparator delay, rise and fall, 5 mV overdrive (project)
     - at most 300 ns
     - 63 and 69 ns
     - 72 and 79 ns
     - 58 and 63 ns
     - schematic
     - comparator
   * - Unregulated ``vpump`` of both chains at 1.2 uA, model and transistors (model_agreement, at most 3 %)
     - within 3 %
     - 11.869 and 11.825 V, 0.38 %
     - 7.941 and 7.916 V, 0.31 %
     - 15.534 and 15.472 V, 0.40 %
     - model and extracted
     - model
   * - Output noise at ``vout``, 20 Hz to 20 kHz, estimate
     - 
     - 28.3 uV rms
     - 25.0 uV rms
     - 31.8 uV rms
     - schematic, estimate
     - noise, 7fc37ec

Model
-----

The Python model (``model/pump.py``, described in ``doc/model.rst``) gives the unregulated output from the architecture's stage equation, each diode at its own drop, with the series stage's parasitic charge and loss and the front diodes' turn-off loss as named terms. Every parameter comes from block runs of the drawn chain, its driver, the divider, the filter and the comparator that the model bench makes at the same corner, and the bench simulates both drawn chains at 1.2 uA beside it. The figures below are from ``signoff sim signoff/bias_pump.toml model --corner tt,ss_cold,ff_hot`` on commit f81f770, and the CI run of 0061c0f gave the same (about 4 CPU minutes a corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Unregulated ``vpump`` at 1.2 uA, model
     - 11.869 V
     - 7.941 V
     - 15.534 V
   * - Unregulated ``vpump`` at 1.2 uA, transistors (extracted)
     - 11.825 V
     - 7.916 V
     - 15.472 V
   * - Open-circuit voltage and output resistance of one chain, model
     - 12.98 V, 386 kOhm
     - 8.69 V, 346 kOhm
     - 17.09 V, 434 kOhm
   * - Series stage loss dS, and the switch drop of S1 and S2
     - 124 mV, 0.97 mV
     - 96 mV, 1.01 mV
     - 154 mV, 1.03 mV
   * - ``vpump`` step of one pulse, model (loop bench, extracted)
     - 53.9 mV (37.4 mV)
     - 26.8 mV (16.1 mV)
     - 80.2 mV (58.3 mV)
   * - Ripple at ``vout``, model (loop bench, extracted)
     - 1.04 mV (1.16 mV)
     - 0.25 mV (0.42 mV)
     - 2.31 mV (2.36 mV)
   * - Rejection at 10 kHz, model (psrr bench at the worst start, extracted)
     - 47.9 dB (45.8 dB)
     - 50.1 dB (48.7 dB)
     - 45.5 dB (43.8 dB)
   * - Stages of a plain Dickson chain for the ideal output of the seven modified stages
     - 12
     - 11
     - 12

The model's step assumes a chain that runs steady at the trip, while a regulated pulse comes after a long idle gap in which the chain's inner nodes have drifted, so it reads 44 to 67 % above the loop bench, and its ripple and rejection inherit that. The rejection against frequency is quasi-static, valid for tones slow against the event period of about 20 us.

Output noise
------------

The noise figure is an estimate from .noise of the output filter, the divider and the comparator, because ngspice has no periodic noise analysis and its devices make no noise in a transient. The loop follows the trip point's noise within its event rate (one event every 20 to 32 us), so the divider tap's noise and the comparator's input-referred noise, divided by the regulation ratio, stand at ``vpump`` and reach ``vout`` through the filter. The filter's own resistor adds its noise at ``vout``. The pump's switching is not in the estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part, uV rms from 20 Hz to 20 kHz
     - tt
     - ss_cold
     - ff_hot
   * - Divider tap
     - 15.0
     - 13.1
     - 16.2
   * - Comparator, input-referred
     - 11.3
     - 10.6
     - 11.9
   * - Trip point's noise at ``vout``
     - 28.1
     - 24.8
     - 31.5
   * - Filter resistor at ``vout``
     - 3.8
     - 3.2
     - 4.4
   * - Total at ``vout``
     - 28.3
     - 25.0
     - 31.8

These are from ``signoff sim signoff/bias_pump.toml noise`` on commit 7fc37ec (schematic). Every res_xhigh_po resistor of the three runs was checked to make thermal noise.

Stability and start-up
----------------------

The IP holds no linear feedback amplifier, so it has no loop gain or phase margin to show. The output is regulated by a hysteretic comparator that lets whole clock periods through to the pump, a limit cycle whose shape is one pump pulse per event at every corner (``pulses_per_event`` of the loop bench). The comparator's preamplifier, the over-voltage detector's input pair and the comparator bias's source-degenerated input device run open loop.

The blocks that are self-biased or regenerative each have a start-up bench that starts them from every state that power-up allows, within the datasheet's conditions, and judges their outputs against what their inputs call for:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Block
     - Regenerative or self-biased part
     - Bench
   * - Bias detector (``bias_ok``)
     - an inverter on a replica of the bias current, whose level holds the detector's output
     - startup
   * - Comparator
     - the cross-coupled load of the first stage (the hysteresis) and the second stage, held low until the bias is valid
     - startup
   * - Over-voltage limit
     - the input pair's mirror load and output, on a reference branch of its own
     - startup
   * - Clock driver
     - start latch and soft start
     - startup_clock

The runs cover supply ramps of 1 us and 100 us from 0 V and a supply that is already up, each regenerative node set both ways, ``vref`` present, late and absent, and ``vpump`` held at 1.5, 4.3 and 5.2 V. The runs with ``en`` high through the ramp lie outside the conditions above and are counted apart.

The start-up benches gave no wrong state within the conditions above at any corner, with every output in its state within 0.72, 0.82 and 0.50 us at tt, ss_cold and ff_hot of the supply, ``vref`` or ``en`` reaching its level, and each clock driver's start latch released within 1.2, 2.1 and 0.8 ns of the first high period of its gated clock (``signoff sim signoff/bias_pump.toml startup startup_clock``, commit 7fc37ec, schematic blocks, extracted chain). With ``en`` high while ``vdd`` ramps, outside the conditions, 4 of 36 runs of the regulation blocks and all 4 runs of the start latch ended in a wrong state at every corner.

Controller
----------

The controller is synthesised by Yosys to sky130_fd_sc_hd cells, and every whole-circuit bench simulates that netlist through the kit's transistor netlists of the cells. Its self-checking testbench in Icarus, around a behavioural model of the loop, passes on the RTL and on the synthesised netlist, and no output is unknown after reset from unknown flop states. Through the kit's stock OpenROAD flow it routes with no violation, with a worst slack of 0.571 ns at the slow corner and 0.187 ns at the fast corner with a 5 % derate, both hold (``signoff sim signoff/bias_pump.toml logic`` and ``flow``, commit 468126d).

Curves
------

.. figure:: start_up.png

   ``vpump``, ``vout`` and ``byp`` from the rise of ``en`` at tt (``make sim``, extracted core, commit 468126d). Both chains pump through the soft start, ``vout`` follows through the bypass, and the controller enters regulation at about 105 us. The first regulated events come once ``vpump`` has drooped to its trip.

.. figure:: load.png

   Unregulated ``vpump`` of both chains against load, the model at every corner and both drawn chains as transistors at four loads at tt and ss_cold (``make model-records``, ``signoff/records/model.md``, commit 2fee53a). The dashed line is the 4.4 V row, the dotted one the 1.2 uA of the row.

.. figure:: rejection.png

   Rejection of a supply tone at ``vout``, the model (quasi-static) against the worst tone start of the psrr phase record at 10 and 100 kHz (``make psrr-phases``, extracted core). The dashed line is the 40 dB row at 10 kHz.

.. figure:: ripple.png

   One regulated cycle at tt from the settled state (``make regulation``, extracted core, commit 468126d): a single pump pulse lifts ``vpump`` by 37 mV. ``vout`` moves by 1.6 mV peak to peak in this run, which starts from set node voltages and still carries a small drift; the loop bench's ripple over its settled window is 1.16 mV.

Layout
------

One pump chain is drawn, 1140.0 by 227.5 um, and the IP holds two. The other blocks are schematics. The drawn chain has no DRC error in Magic or KLayout, and LVS of Magic's extraction matches its schematic (``signoff run signoff/pump_chain.toml``, CI).

.. figure:: pump_chain_layout.png

   The drawn pump chain, from ``layout/pump_chain.py``.
