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

All figures are schematic, from one `.ci/run` on a clean clone of commit 28e20ff (`make test`, which runs `signoff run signoff/bias_pump.toml -j 8`), read from its report `build/signoff/bias_pump/report.json` and the benches' logs. The loop bench runs 400 us and averages from 300 us; the mismatch bench runs 30 samples a corner, each from 4.075 V for 85 us; the psrr bench starts near the regulated state and fits the tone from 120 us.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| regulation_tt, regulation | 3.92 to 4.08 V | 4.018 V | 3.973 V | 4.030 V | loop |
| accuracy, mean less and plus 3 sigma | 3.92 to 4.08 V | 3.966 to 4.017 V | 3.951 to 3.983 V | 3.984 to 4.015 V | mismatch |
| unregulated | at least 4.4 V at ss_cold | | 6.41 V | | unreg |
| psrr_10k | at least 40 dB | 30.2 dB | 38.9 dB | 26.2 dB | psrr |
| psrr_100k (stretch) | at least 60 dB | 59.1 dB | 69.3 dB | 53.1 dB | psrr |
| ripple | at most 5 mV | 8.8 mV | 5.9 mV | 7.5 mV | loop |
| settling | at most 300 us at ss_cold | 83.1 us | 122 us | 45.4 us | loop |
| stress | at most 5.5 V at ff_hot | | | 4.90 V | stress |
| supply_current | at most 60 uA at tt | 13.2 uA | 11.5 uA | 28.6 uA | loop |
| divider_current | at most 1.1 uA | 0.78 uA | 0.68 uA | 0.93 uA | loop |
| pulses per regulated event | | 3 | 5 | 2 | loop |
| hand-over step at `vout` | | 40.4 mV | -13.9 mV | 5.3 mV | loop |

The supply current is averaged over the last 100 us of the loop run, which holds one or two regulated events, so it moves with their count: earlier `signoff sim` runs of the loop bench at 450 us, averaged from 350 us, gave 22.3 uA at tt and 17.1 uA at ss_cold. The unregulated run also gives a largest shortfall of S2's gate of 41 mV over the `clka` falls and a deep n-well junction current of 1.6e-5 uA.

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
| `doc/` | design review table, design notes and the picture of the drawn core |

The measurement code reads ngspice raw files with its own small reader in `model/measure.py` rather than spicelib, because spicelib brings matplotlib, psutil and further packages that the project does not otherwise need. It uses numpy only.
