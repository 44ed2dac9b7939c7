# Open-loop record

`make open-loop` copies the tracked files and the built controller and pump core into `build/open_loop`, applies `tests/faults/open_loop.patch` there (a deliberate test bug that ties the controller's `cmp` input low in the top level), and runs

    signoff sim signoff/records/open_loop.toml open_loop --corner ff_hot

The bench is the whole circuit from the rise of `en` at 2 us to 150 us, every node saved, with `measure/stress_post.py` as its post script. With `cmp` low the controller never leaves the start mode, so both chains pump with the bypass closed until the over-voltage limit stops them. The run below was made on the circuit of commit ab10c46, with each deep n-well on its own stage node and the clock drivers with their start latch and soft start (schematic blocks, extracted chains, 28.5 minutes of wall time on a machine running eight to ten simulations on eight cores). The device figures were read from its raw file with `measure/stress_post.py`'s own functions, block by block. The first record, on the commit that added this file (every deep n-well on `vpump`, no start latch or soft start), is kept below it.

| Figure | Value |
|---|---|
| first rise of `over` | 61.3 us, `vpump` 4.767 V |
| `clk_a` and `clk_b` pulses after it | two each, at 61.5 and 62.5 us (the two falling-edge flops of `over`), then none to 150 us |
| `vpump`, highest | 4.939 V at 68.0 us |
| `vpump`, 100 to 150 us | 4.810 to 4.896 V, no pulse |
| `tap`, the comparator's input on the start ratio while `byp` is high, highest | 1.516 V |
| over-voltage tap (`sense`), highest | 1.250 V |
| `max_pair_v` | 5.824 V, node 7 of each chain to the substrate: the deep n-well to substrate junctions of D7 and of S2's well (`pump_wells`) and the extracted wiring capacitance of node 7 |
| largest pair of a transistor | 4.939 V, `vpump` to the bypass switch's gate (`bypass_switch`) |
| largest pair in `pump_chain` | 4.597 V, SB from the boost node to S2's gate |
| largest pair in the divider and the filter | 4.939 V, `vpump` to the substrate |
| largest pair in the clock drivers | 2.130 V, the start latch's `waiting` node |
| largest pair in `overvoltage`, `comparator`, `comparator_bias` | 2.058, 2.057 and 2.032 V |
| `thin_oxide_v` | 2.130 V, the start latch of chain b's driver at 62.5 us |
| `well_forward_mv` | 114 mV (D5's p-well of chain b at 5.5 us) |
| `substrate_forward_mv` | 180 mV (S2's gate of chain b at 41 us) |

`vpump` rises 0.172 V above its level at the trip, inside the 0.2 V target: the two pulses that pass while `over` goes through its flops, and the charge that the stage nodes still hand on afterwards, carry it on to 68 us. Every transistor of the blocks designed here stays under 5.5 V, the highest 4.939 V. Node 7 stands 0.9 to 1.1 V above `vpump` at the top of a pulse and rests about 0.4 to 0.6 V above it with the clocks stopped (5.53 V at 64 us, 5.29 V at 100 us, 5.18 V at 150 us), and on the final circuit that voltage stands across the deep n-well to substrate junctions of D7 and of S2's well, 5.824 V at most. The kit gives that junction a breakdown of 16.95 V, but the specification's 5.5 V bound is written for every device, so this record does not meet it and the row stays in `signoff/pending`. `over` did not fall again within the run, because `vpump` droops by about 1.7 mV/us with only the divider and the sensor as load.

## First record, before the deep n-wells moved to the stage nodes

| Figure | Value |
|---|---|
| first rise of `over` | 54.8 us, `vpump` 4.726 V |
| `vpump`, highest | 4.897 V at 61.0 us |
| `vpump`, 100 to 150 us | 4.756 to 4.843 V, no `clk_a` pulse |
| regulation tap (`reg`), highest | 1.453 V |
| start tap (`tap` in the start mode), highest | 1.503 V |
| over-voltage tap (`sense`), highest | 1.239 V |
| `max_pair_v` | 5.794 V, node 7 of each chain to the substrate, the extracted wiring capacitance C121 |
| largest pair of a kit device | 5.140 V, the boost node's deep n-well to substrate junction in each chain; 5.075 V, SB source to drain |
| largest pair in the bypass switch | 4.897 V (`vpump` to the switch's gate) |
| `thin_oxide_v` | 2.155 V, the plate inverter of chain a at 5.5 us |
| `substrate_forward_mv` | 191 mV |

`vpump` stays 0.171 V above its level at the trip, inside the 0.2 V target. Every kit device stays under 5.5 V. Node 7 stands about 1 V above `vpump` at the top of a pulse (5.792 V against 4.822 V at 56.0 us, and up to 5.231 V after 100 us with the clocks stopped), so a junction or device between node 7 and ground would see more than 5.5 V with the limit at this trip. `over` did not fall again within the run, because `vpump` droops at about 1.6 mV/us with only the divider and the sensor as load.
