# Open-loop record

`make open-loop` copies the tracked files and the built controller and pump core into `build/open_loop`, applies `tests/faults/open_loop.patch` there (a deliberate test bug that ties the controller's `cmp` input low in the top level), and runs

    signoff sim signoff/records/open_loop.toml open_loop --corner ff_hot

The bench is the whole circuit from the rise of `en` at 2 us to 150 us, every node saved, with `model/stress_post.py` as its post script. With `cmp` low the controller never leaves the start mode, so both chains pump with the bypass closed until the over-voltage limit stops them. The run below was made on the commit that added this file (schematic blocks, extracted chains, ngspice 14.7 CPU minutes). That circuit had every deep n-well on `vpump` and the clock drivers without their start latch and soft start. The record was not run again on the final circuit, where each deep n-well sits on its own stage node, so the deep n-well of D7 and the well of S2 take node 7's 5.79 V to the substrate.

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
