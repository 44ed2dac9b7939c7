Error budget
============

The output is set by the regulation tap of the divider against the 1.2 V reference, and moved from there by the comparator, the shape of the regulated cycle and the filter. There is no trim, so every figure below is before trim. The accuracy row of the specification allows 4.0 V within 2 % (80 mV) at every corner, with 3-sigma mismatch.

Each source is given as its shift of ``vout`` from 4.000 V, in mV. A figure is marked schematic (block run of the schematic), extracted (whole circuit with both pump chains from the drawn core's extraction) or model (computed here from the kit's values, not simulated).

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 11 28

   * - Source
     - tt
     - ss_cold
     - ff_hot
     - Kind
     - Run
   * - Regulation tap: 1.2 V over the divider ratio (0.29653 at every corner), less 4.0 V
     - +46.8
     - +46.8
     - +46.8
     - schematic
     - ``make budget`` (budget bench, commit 468126d)
   * - Comparator and divider offset of the nominal sample (-0.937 mV at the tap), over the ratio
     - -3.2
     - -3.2
     - -3.2
     - schematic
     - ``signoff sim signoff/bias_pump.toml comparator --samples 0``, commit 468126d
   * - Half the hysteresis (2.44, 1.31 and 3.14 mV at the tap), over the ratio
     - -4.1
     - -2.2
     - -5.3
     - schematic
     - as above
   * - Start of a regulated event against the static falling trip (droop while the controller waits for its sampling edge, the comparator's delay and the divider's dynamic error)
     - +0.7
     - +0.8
     - +0.9
     - extracted
     - ``signoff sim signoff/bias_pump.toml mismatch --samples 0``, commit 468126d
   * - Pump step: mean of ``vpump`` over the last regulated cycle above its start (half the step would be 18.6, 8.0 and 29.2)
     - +21.6
     - +10.1
     - +33.2
     - extracted
     - as above (steps 37.2, 16.0 and 58.3 mV)
   * - Filter drop at the 100 nA sensor load (R_f 598, 688 and 508 kOhm)
     - -59.8
     - -68.5
     - -51.1
     - extracted
     - as above
   * - **Sum, nominal sample** (``vout_v`` of the same runs: 4.0020, 3.9838 and 4.0214 V)
     - **+2.0**
     - **-16.2**
     - **+21.4**
     - extracted
     - as above
   * - Temperature coefficient of res_xhigh_po in R_f, which ngspice drops
     - +0.3
     - -12.5
     - +6.6
     - model
     - the kit's tc1 and tc2, below
   * - Random, 3 sigma of 30 mismatch samples of the whole circuit about their mean
     - ±10.0
     - ±10.0
     - ±9.5
     - extracted
     - CI run of commit fca11f9, row accuracy
   * - **Worst shift**
     - **12.3**
     - **38.7**
     - **37.5**
     -
     - limit 80 mV

The worst case is ss_cold on the low side, 3.961 V, and ff_hot on the high side, 4.038 V. Both leave more than 40 mV of the 80 mV limit.

The regulation tap sits 46.8 mV above 4.0 V on purpose. It centres ``vout`` between ss_cold and ff_hot after the filter drop and the pump step, which move in opposite directions over the corners: the step grows with the supply and the fast process, and the drop grows with the high resistor corner. The hysteresis and the offset pull the falling trip down, and a regulated event starts within 1 mV of that trip. The mean over the cycle then sits above the event's start by a little more than half the step, because ``vpump`` droops more slowly than it rises and the controller waits for its sampling edge after each droop.

Temperature coefficient
-----------------------

The kit's res_xhigh_po body carries tc1 = -1.47e-3 - 5e-7 R_s per kelvin and tc2 = 2.7e-6 per kelvin squared about 25 C (R_s the sheet resistance, 2000, 2300 and 1700 Ohm per square at the nominal, high and low resistor corners), in the continuous models of the kit's combined library. ngspice simulates the body as a resistor whose value is an expression of its voltage, and drops both coefficients, so every simulated figure holds each res_xhigh_po, R_f among them, at its 25 C value. The factor on R_f is 0.995 at tt (27 C), 1.182 at ss_cold (-40 C) and 0.871 at ff_hot (85 C), and the filter drop moves by the factor less one. The divider's ratio does not move, because its sections are of the same material at the same temperature. The heads' own coefficient (tc1 = -4.3e-4) acts on about 45 Ohm a head and is left out.

What was not run
----------------

The budget holds the nominal sample of each corner and the spread of the mismatch row. The crossings of the operating ranges are not in it. The block runs at the crossings (``doc/crossings.rst``) met every block row, and the whole circuit was not run at the crossings.
