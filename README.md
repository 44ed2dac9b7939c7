# multistage-bias-pump

A regulated 4.0 V bias generator for the capacitive transducer of a sensor chip, on SKY130, from the 1.8 V core rail. Two equal seven-stage Dickson chains, each with a modified last stage that puts its two last capacitors in series on the clock-A-low phase, charge a 400 pF reservoir. The last stage's series switch is driven from a boost node, so the two capacitors stack fully. Each stage diode sits in its own p-well, whose deep n-well is tied to that stage's own cathode. A res_xhigh_po divider, compensated by MIM capacitors at its regulation tap, and a hysteretic comparator with a preamplifier compare the reservoir with a 1.2 V reference, and a small controller passes or skips whole clock periods. An RC filter takes the reservoir to the sensor node. During start-up both chains run, a switch bypasses the filter resistor and the comparator reads a second divider tap. In regulation one chain runs and a passed period always blocks the next. The main figure is the rejection of supply ripple at the sensor node.

Nothing pumps until the comparator's bias is valid (`bias_ok`), and an unbiased comparator reads "stop". An over-voltage limit with a divider tap, an input pair and a bias branch of its own stops both chains when `vpump` passes 4.5 to 5.0 V, whatever the regulation loop does. The clock drivers rest with both phases low while the IP is disabled and start with a reduced swing, so no stage node, and so no deep n-well, is pulled below ground at a start.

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

Every whole-circuit bench simulates both pump chains from the drawn core's extraction (extracted) and the other blocks from their schematics. Figures marked CI come from the `.ci/run` of commit 1c1cd70 on a clean clone with an empty HOME (`signoff run signoff/bias_pump.toml -j 8`, one thread a run), read from its run folders while it was still running, on a machine that also ran four psrr record runs for its first 45 minutes. Its stress run, the ss_cold loop and psrr runs, and the overvoltage samples at ss_cold and ff_hot had not finished when this table was written, so those figures come from the block runs named in the design notes (marked notes), on the circuit before the clock driver's start latch and soft start unless the notes say otherwise. Commits after 1c1cd70 change only documents, records and the psrr bench's tone phases at ss_cold and ff_hot. The loop bench runs 650 us and averages from 550 us, the psrr bench fits two tone periods from the settled regulated cycle in two runs with the tone's sign reversed, and the mismatch bench runs from a settled regulated cycle to the second event.

| Row | Limit | tt | ss_cold | ff_hot | Bench (run) |
|---|---|---|---|---|---|
| regulation_tt, regulation | 3.92 to 4.08 V | 4.003 V | | 4.022 V | loop (CI) |
| accuracy, 30 samples, 3 sigma span | 3.92 to 4.08 V | 3.992 to 4.012 V | 3.974 to 3.994 V | 4.011 to 4.030 V | mismatch (CI) |
| comparator hysteresis (project) | | 2.44 mV | 1.31 mV | 3.14 mV | comparator (CI) |
| comparator delay, rise and fall (project) | at most 300 ns | 63 and 69 ns | 72 and 79 ns | 58 and 63 ns | comparator (CI) |
| comparator supply shift (project) | at most 0.1 mV | 0.001 mV | 0.0015 mV | 0.0005 mV | comparator (CI) |
| unregulated | at least 4.4 V at ss_cold | | 7.908 V | | unreg (CI) |
| chain_unregulated, one drawn chain | at least 4.4 V | 11.54 V | 7.66 V | 15.16 V | chain (notes) |
| psrr_10k, worst of the phase record | at least 40 dB | 45.8 dB | 48.7 dB | 43.8 dB | psrr phase record (notes) |
| psrr_10k, at the CI bench's start | at least 40 dB | 45.8 dB | | 46.4 dB | psrr (CI) |
| psrr_100k (stretch), one start | at least 60 dB | 78.0 dB | 75.9 dB | 75.8 dB | psrr (CI) |
| ripple | at most 5 mV | 1.15 mV | | 2.36 mV | loop (CI) |
| ripple_1mv (stretch) | at most 1 mV | 1.15 mV | | 2.36 mV | loop (CI) |
| settling | at most 300 us at ss_cold | 88.1 us | | 82.6 us | loop (CI) |
| stress | at most 5.5 V at ff_hot | | | 4.99 V | stress (notes) |
| supply_current | at most 60 uA at tt | 24.1 uA | | 37.5 uA | loop (CI) |
| divider_current | at most 1.1 uA | 0.78 uA | | 0.92 uA | loop (CI) |
| event_step (project) | at most 75 mV | 37.4 mV | | 58.3 mV | loop (CI) |
| well_forward (project) | at most 300 mV | 121 mV | | 114 mV | loop (CI) |
| well_forward_stress (project) | at most 300 mV at ff_hot | | | 91.6 mV | stress (notes) |
| substrate_forward (project) | at most 300 mV at ff_hot | | | 180.9 mV | stress (notes) |
| thin_oxide (project) | at most 2.1 V at ff_hot | | | 2.158 V, open | stress (notes) |
| failsafe_edges, failsafe_start (project) | none, at most 10 us | 0, 2.40 us | 0, 2.40 us | 0, 2.40 us | failsafe (CI) |
| overvoltage_trip, 30 samples (project) | 4.5 to 5.0 V | 4.670 to 4.800 V | 4.686 to 4.819 V | 4.651 to 4.777 V | overvoltage (CI at tt, notes elsewhere) |
| pulses per regulated event | | 1 | | 1 | loop (CI) |
| drift of `vout` across the window | | -0.08 mV | | -0.37 mV | loop (CI) |
| hand-over step at `vout` | | 5.1 mV | | 48.3 mV | loop (CI) |

Settling at tt rose from 60.1 to 88.1 us with the clock driver's soft start, which runs the plates at a reduced swing for about 55 us after the first period. The drawn core passes DRC, LVS of Magic's own extraction and both planted layout faults (`signoff run signoff/pump_chain.toml`, before the clock driver's `en` input, which the chain bench ties high). Block benches at the crossings of the operating ranges are recorded in `doc/crossings.rst`, from an earlier circuit, and were not run again. Two ss_cold mismatch samples run to 1.5 ms (`make mismatch-long`) agree with the mismatch bench within 0.66 mV on an earlier circuit.

Each bench's CPU time at one corner, one thread, extracted core, on a machine running eight to twelve simulations on eight cores: loop about 58 min at tt and 46 min at ff_hot; psrr about 18 to 21 min a run at 10 kHz and 2 to 3 min at 100 kHz; stress 27 min (ff_hot); unreg 7 to 10 min; mismatch 1.5 to 2.5 min a sample; failsafe 3 to 5 min; overvoltage about 1 s a sample; comparator 10 s; chain about 4 min; the drawn core's drc, lvs, pex and planted faults about 3 min together. The CI run of 1c1cd70 had not finished when this was written; the last whole `.ci/run` before it, of commit 630d958, passed in 40.7 minutes.

Rows not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

    make sim            # the loop bench at tt, through signoff sim
    make layout         # the drawn pump core (GDS)
    make wells          # design/pump_wells.spice, typed out from the drawn wells
    make test           # pytest, then signoff run on every configuration in signoff/ with -j 8
    make crossings      # block benches at the crossings of the ranges, outside CI
    make mismatch-long  # two ss_cold mismatch samples run to 1.5 ms, outside CI
    make open-loop      # the whole circuit at ff_hot with cmp held low on a patched copy, outside CI
    make psrr-phases    # supply rejection from eight tone starts a corner and tone, outside CI

`make` first synthesises the controller (`rtl/pump_ctrl.sv`) with Yosys to sky130_fd_sc_hd cells and writes `build/pump_ctrl.spice`, which every whole-circuit bench simulates through the kit's transistor netlists of the cells. `.ci/run` installs the Python packages, builds from source, runs `make test` and prints `signoff/pending`.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine with ngspice, Yosys, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. The command's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The layout script's gdstk comes from PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, the top level `bias_pump.spice`, and `pump_wells.spice`, which the layout script types out from the drawn wells |
| `rtl/` | the controller in SystemVerilog |
| `flow/` | synthesis script and the netlist writer |
| `bench/` | ngspice decks: `loop`, `mismatch`, `unreg`, `psrr`, `stress`, `comparator`, `failsafe`, `overvoltage`, `stage` for the stage diode, `chain` for one drawn chain, `mismatch_long` for the 1.5 ms record and `open_loop` for the open-loop record |
| `model/` | measurement code (raw-file reader, tone fit, ripple, settling), the benches' post scripts and the psrr phase record's writer |
| `layout/` | the gdstk script of the drawn pump core, which also types out `design/pump_wells.spice`, and its picture |
| `signoff/` | `bias_pump.toml` and `pump_chain.toml`, the locked limits they include, `pending`, and `records/` for runs outside CI with their results |
| `tests/` | pytest tests of the measurement code and of `pump_wells` against the drawing, their cases in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `doc/` | design review table, design notes, the record of the crossings runs and the picture of the drawn core |

The measurement code reads ngspice raw files with its own small reader in `model/measure.py` rather than spicelib, because spicelib brings matplotlib, psutil and further packages that the project does not otherwise need. It uses numpy only.
