# multistage-bias-pump

A regulated 4.0 V bias generator for the capacitive transducer of a sensor chip, on SKY130, from the 1.8 V core rail. Two equal seven-stage Dickson chains, each with a modified last stage that puts its two last capacitors in series on the clock-A-low phase, charge a 400 pF reservoir. The last stage's series switch is driven from a boost node, so the two capacitors stack fully. A res_xhigh_po divider, compensated by MIM capacitors at its regulation tap, and a hysteretic comparator with a preamplifier compare the reservoir with a 1.2 V reference, and a small controller passes or skips whole clock periods. An RC filter takes the reservoir to the sensor node. During start-up both chains run, a switch bypasses the filter resistor and the comparator reads a second divider tap. In regulation one chain runs and a passed period always blocks the next. The main figure is the rejection of supply ripple at the sensor node.

```
 clk ──►┌───────────┐ clk_a  ┌────────────────┐ clka,clkb ┌──────────────┐ vpump ┌───────────────┐ vout
 en  ──►│ pump_ctrl ├───────►│ clock_driver A ├──────────►│ pump_chain A ├──┬───►│ output_filter ├──┬──► sensor
        │           │ clk_b  ┌────────────────┐           ┌──────────────┐  │    └───────────────┘  │   20 pF, 100 nA
        │           ├───────►│ clock_driver B ├──────────►│ pump_chain B ├──┤    ┌───────────────┐  │
        └─┬──┬──┬─▲─┘        └────────────────┘           └──────────────┘  ├───►│ bypass_switch ├──┘
    ready◄┘  │  │ │ cmp     ┌────────────┐ tap ┌─────────────────────┐       │    └───────▲───────┘
         byp ├──┼─┼─────────┤ comparator │◄────┤ divider (two taps)  │◄──────┘         byp │
             │  │ └─────────┤            │     │ byp selects the tap │
             │  └──cmp_en──►└─────▲──────┘     └─────────────────────┘
             └────────────────────┼──────────────────────────────────────────────────────┘
                  vref ──► comparator_bias (ibias)
```

## Results

All figures are schematic, from `signoff sim signoff/bias_pump.toml loop psrr stress unreg comparator -j 6 --samples 0` and `signoff sim signoff/bias_pump.toml mismatch --corner tt,ss_cold,ff_hot --samples 0` on the sources of the commit that brought this table, one thread a run. The loop bench runs 450 us and averages from 350 us, the psrr bench fits two tone periods from 30 us in two runs with the tone's sign reversed, and the mismatch bench ran 100 us from 3.96 V for this table. The 30-sample mismatch and comparator offset figures come from CI's `signoff run`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| regulation_tt, regulation | 3.92 to 4.08 V | 4.004 V | 3.978 V | 4.024 V | loop |
| accuracy, without mismatch | 3.92 to 4.08 V | 4.002 V | 3.984 V | 4.025 V | mismatch |
| accuracy, mean less and plus 3 sigma of 30 samples (CI) | 3.92 to 4.08 V | 3.978 to 4.032 V over the three corners | | | mismatch |
| comparator offset sigma, 30 samples (CI, project) | at most 1.2 mV | 0.78 to 0.82 mV over the three corners | | | comparator |
| unregulated | at least 4.4 V at ss_cold | | 8.75 V | | unreg |
| psrr_10k | at least 40 dB | 47.5 dB | 47.6 dB | 48.9 dB | psrr |
| psrr_10k, one run alone | | 43.7 dB | 48.5 dB | 32.5 dB | psrr |
| psrr_100k (stretch) | at least 60 dB | 73.4 dB | 68.9 dB | 94.4 dB | psrr |
| ripple | at most 5 mV | 1.71 mV | 3.03 mV | 3.97 mV | loop |
| ripple_1mv (stretch) | at most 1 mV | 1.71 mV | 3.03 mV | 3.97 mV | loop |
| settling | at most 300 us at ss_cold | 61.1 us | 101 us | 73.5 us | loop |
| stress | at most 5.5 V at ff_hot | | | 5.15 V | stress |
| supply_current | at most 60 uA at tt | 22.3 uA | 20.4 uA | 34.9 uA | loop |
| divider_current | at most 1.1 uA | 0.78 uA | 0.68 uA | 0.92 uA | loop |
| event_step (project) | at most 75 mV | 37.9 mV | 17.4 mV | 57.7 mV | loop |
| comparator delay, rise and fall (project) | at most 300 ns | 63 and 69 ns | 72 and 79 ns | 58 and 63 ns | comparator |
| comparator supply shift (project) | at most 0.1 mV | 0.001 mV | 0.0015 mV | 0.0005 mV | comparator |
| well_forward (project) | at most 300 mV | 1650 mV | 1550 mV | 1775 mV | loop |
| pulses per regulated event | | 1 | 1 | 1 | loop |
| drift of `vout` across the window | | -0.61 mV | 2.39 mV | -1.42 mV | loop |
| hand-over step at `vout` | | 10.1 mV | -16.1 mV | 46.6 mV | loop |

The ripple at ss_cold and ff_hot still holds part of the filter's settling from the hand-over step, as the drift across the window shows. One drawn chain gives 11.98 V at tt, 7.95 V at ss_cold and 15.75 V at ff_hot unregulated on its extracted netlist (`signoff run signoff/pump_chain.toml`, row chain_unregulated at least 4.4 V).

Each bench's run time at one corner, one thread: loop 23 min (tt), 33 min (ss_cold), 21 min (ff_hot); psrr 14 min at 10 kHz and 4.5 min at 100 kHz (tt); stress 18 min (ff_hot); unreg 4.6 min (ss_cold); mismatch 4.3 min a sample (tt), 5.2 min (ss_cold), 3.2 min (ff_hot) for the 100 us bench on the schematic core, and about 1.3 min (tt), 1.1 min (ss_cold) and 1.4 min (ff_hot) for the bench from the regulated state on the extracted core; comparator 10 s; chain about 2.7 min.

The `.ci/run` of commit 3299e6d on a clean clone with an empty HOME took 96 minutes for `signoff run signoff/bias_pump.toml -j 8` (11:25 to 13:02), of which the 90 mismatch samples took about 380 CPU minutes, and failed on one row alone: the comparator's supply shift of 0.0015 mV was read as a figure printed without its unit's prefix. The bench now names it in `as_printed`, and a `signoff sim` of the comparator bench at the three corners met the row. `signoff run signoff/pump_chain.toml -j 2` on the same sources ended SIGNOFF OPEN, with LVS open on the tool limit. The whole `.ci/run` was not repeated after the fix.

Rows not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

    make sim            # the loop bench at tt, through signoff sim
    make layout         # the drawn pump core and its extracted netlist
    make test           # pytest, then signoff run on every configuration in signoff/ with -j 8
    make crossings      # block benches at the crossings of the ranges, outside CI
    make mismatch-long  # one ss_cold mismatch sample run to 1.5 ms, outside CI

`make` first synthesises the controller (`rtl/pump_ctrl.sv`) with Yosys to sky130_fd_sc_hd cells and writes `build/pump_ctrl.spice`, which every whole-circuit bench simulates through the kit's transistor netlists of the cells. `.ci/run` installs the Python packages, builds from source, runs `make test` and prints `signoff/pending`.

The project needs the `signoff` command, the project's sign-off tool, installed on the machine with ngspice, Yosys, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. The command's last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The layout script's gdstk comes from PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | one SPICE subcircuit a block, and the top level `bias_pump.spice` |
| `rtl/` | the controller in SystemVerilog |
| `flow/` | synthesis script and the netlist writer |
| `bench/` | ngspice decks: `loop`, `mismatch`, `unreg`, `psrr`, `stress`, `comparator`, `stage` for the stage diode, `chain` for one drawn chain, and `mismatch_long` for the 1.5 ms record |
| `model/` | measurement code (raw-file reader, tone fit, ripple, settling) and the benches' post scripts |
| `layout/` | the gdstk script of the drawn pump core, its extraction with the well junctions, and its picture |
| `signoff/` | `bias_pump.toml` and `pump_chain.toml`, the locked limits they include, `pending`, and `records/` for runs outside CI |
| `tests/` | pytest tests of the measurement code, with their cases in `tests/cases/` |
| `doc/` | design review table, design notes, the record of the crossings runs and the picture of the drawn core |

The measurement code reads ngspice raw files with its own small reader in `model/measure.py` rather than spicelib, because spicelib brings matplotlib, psutil and further packages that the project does not otherwise need. It uses numpy only.
