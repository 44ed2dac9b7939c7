Pump model
==========

The model in ``model/pump.py`` gives the unregulated output of one modified chain from the stage equation of the architecture, with every parameter taken from block runs that the model bench (``model/bench.py``) makes at the same corner. It is compared with both drawn chains as transistors at 1.2 uA on the row model_agreement.

Stage equation
--------------

For one chain at current I, with q = I / f the output charge of a period,

    V = 2 VDD + (2k - 3) a VDD - sum(V_D) - dS - R_out I - dQ - dT,    R_out = (4k - 6) / (f C)

Up to R_out I the equation is the architecture's, with each diode at its own drop. ``sum(V_D)`` counts the drops of D1 to D6 twice, because node 6 is stacked on itself, and those of D7 and Dout once. dQ and dT are losses that a transistor run with its nodes and diode currents saved showed (see below) and that the ideal equation leaves out, and each is measured in a block run.

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Source
   * - a, C
     - swing of a node against its clock, pumping capacitance
     - ac run of the drawn chain (``coupling``)
   * - V_D of each diode
     - drop at the end of its conduction
     - dc sweep of D1 (``diode``), and the conduction integral below
   * - front charge
     - charge D1 to D6 pass each period: two output charges and what node 6 spends on the series stage's parasitics
     - series stage run (``stage``)
   * - dQ
     - the front charge beyond 2q, times 2(k - 2) / (C / a), the growth of the front droops
     - as the front charge
   * - dS
     - series stage loss: what the stage loses beyond its two diode drops and the droop of C7, with S1 and S2 inside
     - series stage run
   * - dT
     - turn-off loss, 2(k - 2) times the drop of a front cathode when its anode falls
     - front stage run (``front``)

Diode drops
~~~~~~~~~~~

Each stage diode discharges the capacitance between its two nodes for half a period. A diode that passes charge Q in time T ends at the drop V_end for which C_e times the integral of dV / I(V) from V_end to V_end + Q / C_e equals T, with I(V) from the dc sweep. C_e is C / a for D1 (its anode is the supply), half of it for D2 to D6, C / a in series with C for D7, and the stack in series with the load's share of the 20 pF for Dout. At the front charge of the chain this end drop lies well below the drop at the mean conduction current.

Series stage run
~~~~~~~~~~~~~~~~

The drawn chain with its own clock driver, node 6 held at the model's low level plus ``clka``, node 5 following ``clkb`` no higher than 0.3 V above node 6, and the chain's half of the load (0.6 uA and 10 pF) on ``vpump``. The charge of the node 6 source per period gives the front charge, the mean of ``vpump`` over the last periods gives dS, and ``b7`` at the ends of the halves gives the switch drops of the series_switch_drop row. The parasitic charge is held as a capacitance per volt of node 6's low level, so it follows the level at other loads.

Front stage run
~~~~~~~~~~~~~~~

D2 and D3 between node 1 and node 3, both held at the model's levels plus ``clkb``, with node 2 free and node 3 placed where D2 and D3 pass the chain's own front charge. The turn-off loss is node 1 at the end of its high half less node 2 at the end of its low half, less D2's conduction drop at the charge it passed.

Both block runs are made twice, the second time on the levels of the model built from the first. The model built from the second is the one compared, and the transistor run starts from its levels.

Where the first model's 0.9 V went
-----------------------------------

The model of commit 468b53f gave 12.714 V at tt against 11.842 V from the transistors (its own model bench run, 120 us of transistors started 0.9 V high and still falling). A copy of the transistor run with every stage node and the current of each stage diode, S1, S2, SG and SB saved (scratch deck, tt, extracted chain, 70 us from the first model's node levels less 7% of their height above the supply, averaged over 10 periods from 59.5 us) gave:

.. list-table::
   :header-rows: 1

   * - Device
     - Charge a period
     - Peak current
     - Conducting (above 10% of peak)
     - Current and drop at the end of conduction
   * - D1
     - 5.99 pC
     - 26.4 uA
     - 507 ns
     - 5.74 uA, 0.763 V
   * - D2 to D5
     - 6.02 to 6.07 pC
     - 63 to 65 uA
     - 254 to 258 ns
     - 3.22 to 3.24 uA, 0.732 V
   * - D6
     - 6.11 pC
     - 63.2 uA
     - 284 ns
     - 3.67 uA, 0.739 V
   * - D7
     - 0.69 pC
     - 3.8 uA
     - 481 ns
     - 1.27 uA, 0.683 V
   * - Dout
     - 0.70 pC
     - 8.9 uA
     - 430 ns
     -
   * - DB
     - 0.43 pC
     - 106 uA
     - 6 ns
     -
   * - S2, S1
     - 5.12 pC, 5.23 pC
     - 439 uA, 961 uA
     -
     -

No stage diode passed reverse charge above 1 fC while it blocked. The front diodes carry 6.0 pC a period, five times the 1.2 pC of two output charges that the first model assumed: S2 lifts the plate of C7 and node 7 by about 5.7 V every period, and their parasitics (the plate's 0.38 pF of extracted wiring to the substrate and node 7's wells, junctions and wiring, which move with it) take 4.4 pC, about 0.77 pF against the 0.40 pF of the plate alone that the first model measured with node 7 held. The drop of each diode at the end of its conduction is the dc sweep's drop at the end current within 2 mV, and the conduction integral gives 0.760, 0.731 and 0.676 V for D1, D2 and D7 at the measured charges. The nodes swing 1.685 to 1.688 V between the ends of their halves, which is a VDD less Q / (C / a) with the ac run's a = 0.9959. From node 2 on, each node ended its low half 4 to 7 mV lower than the ladder of measured drops and swings gives. Node 2 lost 4.6 mV of it in the gap between the phases, after node 1 had fallen and before its own clock rose, and this is the turn-off loss.

.. list-table:: Terms at tt, first model and this one
   :header-rows: 1

   * - Term
     - First model
     - This model
   * - sum(V_D), 14 passages
     - 9.957 V (0.711 V each, at four and two times the chain current)
     - 10.137 V (0.760 V for D1, 0.730 V for D2 to D6, 0.670 V for D7, 0.644 V for Dout)
   * - dQ, parasitic charge
     - 0.415 V (the plate's 0.40 pF through the charge-sharing recursion)
     - 0.879 V (6.23 pC a period, 0.871 pF a volt of node 6's low level)
   * - dS, series stage loss
     - 0.9 mV (switches alone)
     - 0.124 V (S1 and S2 1.0 mV of it)
   * - dT, turn-off loss
     - none
     - 0.078 V (7.8 mV a stage)
   * - model
     - 12.714 V
     - 11.869 V
   * - transistors
     - 11.842 V
     - 11.825 V (started from the model's levels)

Results
-------

``signoff sim signoff/bias_pump.toml model --corner tt,ss_cold,ff_hot -j 3`` (extracted chains, schematic blocks):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model, 1.2 uA
     - 11.869 V
     - 7.941 V
     - 15.534 V
   * - transistors, 1.2 uA
     - 11.825 V
     - 7.916 V
     - 15.472 V
   * - error_pct (row model_agreement, at most 3 %)
     - 0.38 %
     - 0.31 %
     - 0.40 %
   * - drift of the transistor run, last 10 us against the 10 us before
     - -3.0 mV
     - -1.7 mV
     - -4.2 mV
   * - node 6 low, model and transistors
     - 5.768 and 5.765 V
     - 4.038 and 4.037 V
     - 7.385 and 7.340 V
   * - node 6 high, model and transistors
     - 7.551 and 7.525 V
     - 5.642 and 5.627 V
     - 9.345 and 9.308 V
   * - front charge
     - 6.23 pC
     - 4.68 pC
     - 7.78 pC
   * - dQ, dS, dT
     - 0.879, 0.124, 0.078 V
     - 0.545, 0.096, 0.070 V
     - 1.293, 0.154, 0.083 V
   * - switch drop (row series_switch_drop, at most 0.2 V)
     - 0.97 mV
     - 1.01 mV
     - 1.03 mV
   * - CPU, one thread a run: block runs, transistor run
     - 88 s, 150 s
     - 82 s, 150 s
     - 111 s, 147 s

The transistor run is 60 us of both chains from the model's node levels, averaged over the last 10 us. The bench drops error_pct, so the row fails, when the last window's mean moves more than 0.2% from the one before.

Limits
------

The charge that node 6 gives DB in its high half is counted with the charge of its low half, which puts the model about 7 mV high at tt. The parasitic charge, dS and dT are measured at 1.2 uA and held at other loads. The supply rejection is the quasi-static shift of the mean ``vpump`` through the filter, so it holds only for tones slow against the event period. ``make model-records`` records the output against load with transistor points at four loads, and the rejection against frequency, in ``signoff/records/model.md``. There the model stands 0.40, 0.38, 0.49 and 0.73% above the transistors at 0.6, 1.2, 2.4 and 4.8 uA at tt, and 0.32 to 0.84% at ss_cold, the gap growing with the load because the terms measured at 1.2 uA are held.
