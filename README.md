# multistage-bias-pump

A regulated 4.0 V bias generator for the capacitive transducer of a sensor chip, on SKY130, from the 1.8 V core rail. Two equal seven-stage Dickson chains, each with a modified last stage that puts its two last capacitors in series on the clock-A-low phase, charge a 400 pF reservoir. The last stage's series switch is driven from a boost node, so the two capacitors stack fully. Each stage diode sits in its own p-well, whose deep n-well is tied to that stage's own cathode. A res_xhigh_po divider, compensated by MIM capacitors at its regulation tap, and a hysteretic comparator with a preamplifier compare the reservoir with a 1.2 V reference, and a small controller passes or skips whole clock periods. An RC filter takes the reservoir to the sensor node. During start-up both chains run, a switch bypasses the filter resistor and the comparator reads a second divider tap. In regulation one chain runs and a passed period always blocks the next. The main figure is the rejection of supply ripple at the sensor node.

Nothing pumps until the comparator's bias is valid (`bias_ok`), and an unbiased comparator reads "stop". An over-voltage limit with a divider tap, an input pair and a bias branch of its own stops both chains when `vpump` passes 4.5 to 5.0 V, whatever the regulation loop does. The clock drivers rest with both phases low while the IP is disabled. Their soft start reduces the first periods' swing when the IP starts from an operating point with `en` low. After a power-up by the datasheet's rule it does not, and the first periods pull stage nodes, and so their deep n-wells, below ground.

```
 clk ──►┌───────────┐ clk_a  ┌────────────────┐ clka,clkb ┌──────────────┐ vpump ┌───────────────┐ vout
 en  ──►│ pump_ctrl ├───────►│ clock_driver A ├──────────►│ pump_chain A ├──┬───►│ output_filter ├──┬──► sensor
        │           │ clk_b  ┌────────────────┐           ┌──────────────┐  │    └───────────────┘  │   20 pF, 100 nA
        │           ├───────►│ clock_driver B ├──────────►│ pump_chain B ├──┤    ┌───────────────┐  │
        └─┬──┬──┬─▲─┘        └────────────────┘           └──────────────┘  ├───►│ bypass_switch ├──┘
    ready◄┘  │  │ │ cmp     ┌────────────┐ tap ┌─────────────────────┐       │    └───────▲───────┘
         byp ├──┼─┼─────────┤ comparator │◄────┤ divider (three taps)│◄──────┘         byp │
             │  │ └─────────┤            │     │ byp selects the tap │
             │  └──cmp_en──►└─────▲──────┘     └─────────────────────┘
             └────────────────────┼──────────────────────────────────────────────────────┘
                  vref ──► comparator_bias (ibias)

 comparator_bias ── bias_ok ──► comparator, pump_ctrl
 divider (sense tap), vref ──► overvoltage ── over ──► pump_ctrl
```

## Results

Every whole-circuit bench simulates both pump chains from the drawn core's extraction (extracted) and the other blocks from their schematics. Figures marked CI come from the `.ci/run` of commit 0061c0f on a clean clone with an empty HOME (`signoff run signoff/bias_pump.toml -j 8` and `signoff run signoff/pump_chain.toml -j 8`, one thread a run), which passed with `bias_pump` OPEN on the rows of `signoff/pending` alone (thin_oxide), its three planted faults caught, and `pump_chain` at SIGNOFF PASS. The loop bench runs 650 us and averages from 550 us, the psrr bench fits two tone periods from the settled regulated cycle in two runs with the tone's sign reversed, starting the tone at the worst phase of the psrr phase record, and the mismatch bench runs from a settled regulated cycle to the second event.

| Row | Limit | tt | ss_cold | ff_hot | Bench (run) |
|---|---|---|---|---|---|
| regulation_tt, regulation | 3.92 to 4.08 V | 4.003 V | 3.984 V | 4.022 V | loop (CI) |
| accuracy, 30 samples, 3 sigma span | 3.92 to 4.08 V | 3.992 to 4.012 V | 3.974 to 3.994 V | 4.011 to 4.030 V | mismatch (CI) |
| comparator_offset, sigma of 30 samples | at most 1.2 mV | 0.77 mV | 0.76 mV | 0.78 mV | comparator (CI) |
| comparator hysteresis (project) | | 2.44 mV | 1.31 mV | 3.14 mV | comparator (CI) |
| comparator delay, rise and fall (project) | at most 300 ns | 63 and 69 ns | 72 and 79 ns | 58 and 63 ns | comparator (CI) |
| comparator supply shift (project) | at most 0.1 mV | 0.001 mV | 0.0015 mV | 0.0005 mV | comparator (CI) |
| unregulated | at least 4.4 V at ss_cold | | 7.908 V | | unreg (CI) |
| chain_unregulated, one drawn chain | at least 4.4 V | 11.54 V | 7.66 V | 15.16 V | chain (CI) |
| psrr_10k, at the worst start of the phase record | at least 40 dB | 45.8 dB | 48.7 dB | 43.8 dB | psrr (CI) |
| psrr_100k (stretch), at the worst start | at least 60 dB | 69.2 dB | 67.3 dB | 71.1 dB | psrr (CI) |
| ripple | at most 5 mV | 1.16 mV | 0.42 mV | 2.36 mV | loop (CI) |
| ripple_1mv (stretch) | at most 1 mV | 1.16 mV | 0.42 mV | 2.36 mV | loop (CI) |
| settling | at most 300 us at ss_cold | 88.1 us | 202.5 us | 82.6 us | loop (CI) |
| stress | at most 5.5 V at ff_hot | | | 4.97 V | stress (CI) |
| supply_current | at most 60 uA at tt | 24.1 uA | 21.9 uA | 37.5 uA | loop (CI) |
| divider_current | at most 1.1 uA | 0.78 uA | 0.68 uA | 0.92 uA | loop (CI) |
| event_step (project) | at most 75 mV | 37.4 mV | 16.1 mV | 58.3 mV | loop (CI) |
| well_forward (project) | at most 300 mV | 121 mV | 180 mV | 114 mV | loop (CI) |
| well_forward_stress (project) | at most 300 mV at ff_hot | | | 114 mV | stress (CI) |
| substrate_forward (project), from an operating point with en low | at most 300 mV at ff_hot | | | 180 mV | stress (CI) |
| thin_oxide (project) | at most 2.1 V at ff_hot | | | 2.130 V, open | stress (CI) |
| failsafe_edges, failsafe_start (project) | none, at most 10 us | 0, 2.40 us | 0, 2.40 us | 0, 2.40 us | failsafe (CI) |
| overvoltage_trip, 30 samples (project) | 4.5 to 5.0 V | 4.670 to 4.800 V | 4.686 to 4.819 V | 4.651 to 4.777 V | overvoltage (CI) |
| model_agreement, model against transistors at 1.2 uA | at most 3 % | 0.38 % | 0.31 % | 0.40 % | model (CI) |
| series_switch_drop (project) | at most 0.2 V | 0.97 mV | 1.01 mV | 1.03 mV | model (CI) |
| startup_wrong_states, startup_time (project) | none, at most 2 us | 0, 0.72 us | 0, 0.82 us | 0, 0.50 us | startup (CI) |
| startup_clock_wrong_states, startup_clock_release (project) | none, at most 500 ns | 0, 1.2 ns | 0, 2.1 ns | 0, 0.8 ns | startup_clock (CI) |
| startup_en_high, startup_clock_en_high (stretch, outside the power-up rule) | none | 4 and 4 | 4 and 4 | 4 and 4 | startup, startup_clock (CI) |
| logic_bench, logic_reset | no failure, no unknown output | 0, 0 | | | logic (CI) |
| flow_violations, slack_slow, slack_fast | none, at least 0 ns | 0, 0.571 ns, 0.187 ns | | | flow (CI) |
| output noise, 20 Hz to 20 kHz, estimate | | 28.3 uV rms | 25.0 uV rms | 31.8 uV rms | noise (sim, 7fc37ec) |
| pulses per regulated event | | 1 | 1 | 1 | loop (CI) |
| drift of `vout` across the window | | -0.08 mV | 0.17 mV | -0.37 mV | loop (CI) |
| hand-over step at `vout` | | 5.1 mV | -2.1 mV | 48.3 mV | loop (CI) |
| model_agreement, model against both drawn chains at 1.2 uA | within 3% | 0.38% | 0.31% | 0.40% | model (sim) |
| series_switch_drop (project) | at most 0.2 V | 0.97 mV | 1.01 mV | 1.03 mV | model (sim) |

Settling rose with the clock driver's soft start, which runs the plates at a reduced swing for about 55 us after the first period when the IP starts from an operating point with `en` low, as the loop bench does: from 60.1 to 88.1 us at tt, and to 202.5 us at ss_cold, against the 300 us row. The drawn core passes DRC, LVS of Magic's own extraction and both planted layout faults (`signoff run signoff/pump_chain.toml`, CI). Block benches at the crossings of the operating ranges (`make crossings`, `doc/crossings.rst`), the supply-rejection phase record (`make psrr-phases`, `signoff/records/psrr_phases.md`, 48 starts) and the open-loop record (`make open-loop`, `signoff/records/open_loop.md`) ran on the final circuit; every crossing met its limits, and the open-loop record holds `vpump` 0.172 V above its trip with every transistor under 5.5 V, but node 7's deep n-well junctions reach 5.82 V (listed in `signoff/pending`). Two ss_cold mismatch samples run to 1.5 ms (`make mismatch-long`) agree with the mismatch bench within 0.66 mV on an earlier circuit.

Each bench's time at one corner in the CI run of 0061c0f, one thread a run, eight runs on eight cores, extracted core: loop 46 min at tt, 68 min at ss_cold and 35 min at ff_hot; psrr 17 to 18 min a pair at 10 kHz and 3 to 5 min at 100 kHz; stress 27 min (ff_hot); unreg 8 min (ss_cold); mismatch 1.5 to 2.4 min a sample; startup 5 min; model 3 to 4 min; failsafe 2 to 3 min; startup_clock 2 min; flow 1 min (two cores); comparator about 8 s a sample; overvoltage about 1 s a sample; logic 2 s; the three planted faults 2 min together after the specification; the drawn core's configuration about 4 min. The ss_cold loop is CI's longest path, and the whole `.ci/run` took 74.7 minutes against the 30-minute aim.

The model rows come from `signoff sim signoff/bias_pump.toml model --corner tt,ss_cold,ff_hot -j 3` on the model's own commit (marked sim), about 4 CPU minutes a corner. The model, its block runs and where its terms come from are described in `doc/model.rst`. The model record (`make model-records`, `signoff/records/model.md`) puts the model 0.31 to 0.84% above both drawn chains at 0.6 to 4.8 uA at tt and ss_cold.

The datasheet (`doc/datasheet.rst`) holds the same figures with the pins, the power-up rule and the operating conditions, the model's figures beside the transistors', and the main curves. The error budget (`doc/error_budget.rst`) splits the output's error at each corner into its sources, and with the temperature coefficient of R_f that ngspice drops the worst output is 3.961 V at ss_cold and 4.038 V at ff_hot. Figures marked sim come from `signoff sim` of the named commit.

Rows not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Controller

`bench/pump_ctrl_tb.sv` is a self-checking testbench for Icarus around a behavioural model of the loop. Each `clk_a` or `clk_b` pulse adds 0.95% of the gap to a 12 V open-circuit level to `vpump` 30 ns after it falls (75 mV at 4.1 V), a load drains 8 mV/us, the comparator trips at 4.00 V while `byp` is high and at 4.10 V after the hand-over, with 7 mV of hysteresis and 70 ns of delay, and the over-voltage detector rises above 4.75 V and falls below 4.73 V. The clock is 1 MHz. The test drives `en`, `bias_ok`, the level that a disabled or unbiased comparator reads, and a stuck-low comparator that lets the pump climb to the over-voltage trip. The same testbench runs on `rtl/pump_ctrl.sv` and on the synthesised `build/pump_ctrl.v` with the kit's functional cell models (`-DFUNCTIONAL -DUNIT_DELAY=#1`), and `measure/logic_bench.py` adds up the counts of both runs. Because `over` and `bias_ok` pass a two-flop synchroniser, a period that is already decided may still pass within two periods of their change, and the checks allow that.

| Check | Failure counted |
|---|---|
| reset_values | after 2.8 us of `en` low from unknown flop states with the clock running, and again at the end, any output other than `clk_a`, `clk_b`, `cmp_en` low and `byp` high |
| start_pass | in the start state, with `en`, `bias_ok` and `over` settled, a period after a low `cmp` sample not passed to both chains |
| skipped | any period passed after a high `cmp` sample |
| handover | `ready` not rising, and `byp` not falling, exactly sixteen periods after the first high sample with a valid bias, `ready` falling while enabled, or `byp` other than the inverse of `ready` |
| one_pulse | a regulated event (from one fall of `cmp` to the next, while nothing else changes) with other than one `clk_a` pulse |
| blocked_period | in regulation, a `clk_a` pulse in the period right after a passed one |
| regulation_pass | in regulation, a requested period (low sample, previous period not passed) not passed |
| clk_b_low | a `clk_b` pulse in regulation |
| whole_periods | a pulse that does not start within 20 ns of a rising `clk` edge and end within 20 ns of the next falling one, unless `en` cut it |
| rest_low | `clk_a` or `clk_b` high after a falling `clk` edge |
| enable | `cmp_en` not following `en`, or an output not at rest while `en` is low |
| bias_hold, over_hold | a pulse more than two periods after `bias_ok` fell or `over` rose, in the start state, the count or regulation |
| resume | no `clk_a` pulse within four periods after `over` falls or `bias_ok` returns while charge is requested, or within six after `en` rises |
| coverage | a state in which `bias_ok` was never low or `over` never high, or fewer than five regulated events checked |

`unknown_outputs` counts the outputs that were X or Z at any 10 ns sample after the reset. The reset requires `en` low for at least one clock period with the clock running, because the clock gates' latches have no reset and are cleared by the low half of the clock.

`flow/run_flow.sh` takes `build/pump_ctrl.v` through the stock OpenROAD flow (`$FLOW_HOME`, sky130hd) in `build/flow`, with `flow/config.mk` and `flow/pump_ctrl.sdc`: a 1 MHz clock with 1 ns edges, the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty views as its two corners, and a derate of 0.95 early and 1.05 late. Synthesis is skipped, so the placed cells are those of the netlist that the loop benches simulate, and the netlist's clock input buffer is kept. The flow then adds what a stock flow adds: a clock tree (clkbuf_8), hold delay cells (clkdlybuf4s15_1, dlygate4sd3_1), a buffer on the reset net, resized port buffers, and tap and fill cells. The routed netlist runs through the same testbench, and the script fails unless it counts exactly what the synthesised netlist counts. `measure/flow_figures.py` then reads the routing DRC count, the antenna check after detailed routing and the max slew, capacitance and fanout counts from the flow's own reports, and times the routed design with each corner's Liberty loaded alone.

| Figure | Value | Row |
|---|---|---|
| logic failures, RTL and netlist | 0 | logic_bench, met |
| unknown outputs after reset, RTL and netlist | 0 | logic_reset, met |
| flow violations | 0 | flow_violations, met |
| worst slack at the slow corner | 0.571 ns (hold) | slack_slow, met |
| worst slack at the fast corner | 0.187 ns (hold) | slack_fast, met |

These figures are from `signoff sim signoff/bias_pump.toml logic` and `... flow` on commit 468126d. The bench first found the controller passing part of a period when `en` fell and rose again within one high half of `clk`, and the flow found the 5 ns clock edge of the earlier benches beyond the cells' 1.5 ns slew limit. Both were mended (see the design notes, Controller outputs after a short disable and Clock input edge). The logic bench takes about 2 s, and the flow bench about 60 s of wall time and 75 s of CPU time on two cores.

## Use

The first command to run is `make sim`: the whole circuit at tt from the rise of `en` through the start mode, the hand-over and the first regulated events, 200 us in all, which prints `vout_v`, `ripple_mv`, `settle_us`, `idd_ua` and the other loop figures. It answers in about 27 minutes rather than about 10, because the start mode runs both chains for about 90 us and the whole circuit costs about 14 CPU seconds a microsecond while they pump (see the design notes, Loop bench run time). `make regulation` answers in about 2.5 minutes from a settled regulated cycle.

| Command | What it runs | Time |
|---|---|---|
| `make sim` | start-up and first regulated events at tt, 200 us, through `signoff sim` | about 27 min (468126d, beside seven other runs on eight cores) |
| `make regulation` | one regulated cycle at tt from the settled state (the mismatch bench's nominal sample) | about 2.5 min |
| `make loop` | the loop bench as CI runs it, 650 us, at `LOOP_CORNER` (tt) | about 46 min at tt, 68 at ss_cold, 35 at ff_hot (CI of 0061c0f) |
| `make logic` | the controller's testbench in Icarus, RTL and netlist | about 2 s |
| `make flow` | the stock OpenROAD flow on the controller, in `build/flow` (`NUM_CORES=2`) | about 1 min |
| `make layout` | the drawn pump core (GDS) | seconds |
| `make wells` | `design/pump_wells.spice`, typed out from the drawn wells | seconds |
| `make budget` | divider ratios and filter drop at every corner, for the error budget | about 1 min |
| `make plots` | the datasheet's curves in `doc/`, from the raw files of `make sim` and `make regulation` | seconds |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/` with `-j 8`, as CI | about 90 min on eight cores |
| `make crossings` | block benches at the crossings of the ranges, outside CI | about 61 min with `JOBS=1` |
| `make mismatch-long` | two ss_cold mismatch samples run to 1.5 ms, outside CI | not timed; about 3 h, estimated from the ss_cold loop bench (82 min for 650 us) |
| `make open-loop` | the whole circuit at ff_hot with `cmp` held low on a patched copy, outside CI | about 30 min |
| `make model-records` | model output against load with transistor points at tt and ss_cold, and rejection against frequency, outside CI | about 13 min (32 CPU min, four runs at once) |
| `make psrr-phases` | supply rejection from eight tone starts a corner and tone, outside CI | about 3 h with `PSRR_JOBS=6` |

`make` first synthesises the controller (`rtl/pump_ctrl.sv`) with Yosys to sky130_fd_sc_hd cells and writes `build/pump_ctrl.spice`, which every whole-circuit bench simulates through the kit's transistor netlists of the cells. `.ci/run` installs the Python packages, builds from source, runs `make test` and prints `signoff/pending`.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine with ngspice, Yosys, Magic, netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. The command's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The layout script's gdstk comes from PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, the top level `bias_pump.spice`, and `pump_wells.spice`, which the layout script types out from the drawn wells |
| `rtl/` | the controller in SystemVerilog |
| `flow/` | synthesis script, the netlist writer, and the stock flow's script, configuration and constraints |
| `bench/` | the controller's SystemVerilog testbench `pump_ctrl_tb.sv`, and ngspice decks: `loop`, `mismatch`, `unreg`, `psrr`, `stress`, `comparator`, `failsafe`, `overvoltage`, `stage` for the stage diode, `chain` for one drawn chain, `startup` and `startup_clock` for start-up from every power-up state, `mismatch_long` for the 1.5 ms record and `open_loop` for the open-loop record |
| `model/` | the pump model (stage equation with its measured terms, charge-sharing recursion, ripple and supply rejection), its bench with the block runs, the writer of the model record, and the output noise estimate |
| `measure/` | measurement code (raw-file reader, tone fit, ripple, settling), the benches' post scripts, the psrr phase record's writer, the logic bench's runner and the reader of the flow's reports |
| `layout/` | the gdstk script of the drawn pump core, which also types out `design/pump_wells.spice`, and its picture |
| `signoff/` | `bias_pump.toml` and `pump_chain.toml`, the locked limits they include, `pending`, and `records/` for runs outside CI with their results |
| `tests/` | pytest tests of the measurement code and of `pump_wells` against the drawing, their cases in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `doc/` | design review table, design notes, the pump model, the record of the crossings runs and the picture of the drawn core |

The measurement code reads ngspice raw files with its own small reader in `measure/measure.py` rather than spicelib, because spicelib brings matplotlib, psutil and further packages that the project does not otherwise need. It uses numpy only.
