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

Every whole-circuit bench simulates both pump chains from the drawn core's extraction (extracted) and the other blocks from their schematics. The figures come from `signoff sim signoff/bias_pump.toml BENCH --corner tt,ss_cold,ff_hot`, one thread a run, on the circuit of the commit that brought this table (the loop, stress and mismatch runs in a worktree whose circuit, bench and configuration files differ from it only in one comment, the psrr, unreg and chain runs on the commit's own sources). The comparator bench, which holds the divider and the comparator alone and has not changed since, ran with 30 mismatch samples a corner for the offset. The loop bench runs 650 us and averages from 550 us, the psrr bench fits two tone periods from 30 us in two runs with the tone's sign reversed, and the mismatch bench runs from a settled regulated cycle to the second event. The 30-sample accuracy figure is printed by CI's `signoff run`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| regulation_tt, regulation | 3.92 to 4.08 V | 4.003 V | 3.983 V | 4.022 V | loop |
| accuracy, without mismatch | 3.92 to 4.08 V | 4.003 V | 3.984 V | 4.021 V | mismatch |
| comparator offset sigma, 30 samples (project) | at most 1.2 mV | 0.80 mV | 0.78 mV | 0.82 mV | comparator |
| unregulated | at least 4.4 V at ss_cold | 12.31 V | 8.24 V | 16.12 V | unreg |
| psrr_10k | at least 40 dB | 46.1 dB | 54.0 dB | 49.9 dB | psrr |
| psrr_10k, one run alone | | 41.7 dB | 57.6 dB | 31.0 dB | psrr |
| psrr_100k (stretch) | at least 60 dB | 77.6 dB | 63.5 dB | 95.2 dB | psrr |
| ripple | at most 5 mV | 1.24 mV | 0.71 mV | 2.78 mV | loop |
| ripple_1mv (stretch) | at most 1 mV | 1.24 mV | 0.71 mV | 2.78 mV | loop |
| settling | at most 300 us at ss_cold | 60.1 us | 101.1 us | 127.0 us | loop |
| stress | at most 5.5 V at ff_hot | | | 5.01 V | stress |
| supply_current | at most 60 uA at tt | 22.9 uA | 21.1 uA | 35.7 uA | loop |
| divider_current | at most 1.1 uA | 0.78 uA | 0.68 uA | 0.92 uA | loop |
| event_step (project) | at most 75 mV | 38.1 mV | 16.9 mV | 59.0 mV | loop |
| comparator delay, rise and fall (project) | at most 300 ns | 63 and 69 ns | 72 and 79 ns | 58 and 63 ns | comparator |
| comparator supply shift (project) | at most 0.1 mV | 0.001 mV | 0.001 mV | 0.0005 mV | comparator |
| well_forward (project) | at most 300 mV | 1591 mV | 1513 mV | 1738 mV | loop |
| thin_oxide (project) | at most 2.1 V at ff_hot | | | 2.28 V | stress |
| substrate_forward (project) | at most 300 mV at ff_hot | | | 192 mV | stress |
| pulses per regulated event | | 1 | 1 | 1 | loop |
| drift of `vout` across the window | | -0.12 mV | 0.42 mV | -0.30 mV | loop |
| hand-over step at `vout` | | 23.4 mV | -9.5 mV | 72.0 mV | loop |

The loop bench and the mismatch bench without mismatch agree within 0.7, 0.8 and 1.1 mV at tt, ss_cold and ff_hot. The `thin_oxide` figure is set at start-up, by the comparator's latch tail at enable (design notes, thin oxide and substrate junctions over the whole run). One drawn chain alone gives 12.00 V at tt, 7.96 V at ss_cold and 15.78 V at ff_hot unregulated on its extracted netlist (`signoff sim signoff/pump_chain.toml chain`, row chain_unregulated at least 4.4 V). The drawn core is 1140.0 by 227.5 um a chain. Block benches at the crossings of the operating ranges are recorded in `doc/crossings.rst`, from the circuit before the clock driver's and the last stage's repairs. Two ss_cold mismatch samples run to 1.5 ms (`make mismatch-long`) settle at 3.9844 and 3.9863 V, within 0.01 and 0.66 mV of the mismatch bench's figures for the same samples, on the circuit before those repairs.

Each bench's run time at one corner, one thread, extracted core, on a machine running six to eight such runs: loop 27 min (tt), 35 min (ss_cold), 26 min (ff_hot); psrr 13 min at 10 kHz and 4 min at 100 kHz (tt), 16 and 5.3 min (ss_cold), 13 and 3.4 min (ff_hot); stress 17 min (ff_hot); unreg 5 to 6 min; mismatch 1.1 to 1.4 min a sample; comparator 10 s; chain about 2.5 min; the drawn core's drc, lvs, pex and planted fault about 3 min together.

The last whole `.ci/run` before this table, on a clean clone of commit 60b0918 with an empty HOME, passed in 44.5 minutes, with the loop bench at 450 us.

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
| `design/` | one SPICE subcircuit a block, and the top level `bias_pump.spice` |
| `rtl/` | the controller in SystemVerilog |
| `flow/` | synthesis script and the netlist writer |
| `bench/` | ngspice decks: `loop`, `mismatch`, `unreg`, `psrr`, `stress`, `comparator`, `failsafe`, `overvoltage`, `stage` for the stage diode, `chain` for one drawn chain, `mismatch_long` for the 1.5 ms record and `open_loop` for the open-loop record |
| `model/` | measurement code (raw-file reader, tone fit, ripple, settling), the benches' post scripts and the psrr phase record's writer |
| `layout/` | the gdstk script of the drawn pump core, which also types out `design/pump_wells.spice`, and its picture |
| `signoff/` | `bias_pump.toml` and `pump_chain.toml`, the locked limits they include, `pending`, and `records/` for runs outside CI with their results |
| `tests/` | pytest tests of the measurement code and of `pump_wells` against the drawing, their cases in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `doc/` | design review table, design notes, the record of the crossings runs and the picture of the drawn core |

The measurement code reads ngspice raw files with its own small reader in `model/measure.py` rather than spicelib, because spicelib brings matplotlib, psutil and further packages that the project does not otherwise need. It uses numpy only.
