.subckt clock_driver vdd vss clk_gated en clka clkb

* input buffer
* minimum devices, so clk_gated sees about 2 fF of gate
Xin0n in_n clk_gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xin0p in_n clk_gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xin1n in_p in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xin1p in_p in_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* non-overlap nor pair
Xnorana a0 in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnoranb a0 hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnorapa nora_mid in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xnorapb a0 hold_a nora_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xnorbna b0 in_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnorbnb b0 hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnorbnc b0 waiting vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* third series device twice as wide, so the b edge keeps its timing
Xnorbpc norb_top waiting vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 as=0.9744 ad=0.4872 ps=7.88 pd=3.94
Xnorbpa norb_mid in_p norb_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xnorbpb b0 hold_b norb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* start latch
* While en is low the b phase rests low with the a phase, and it is released only by the
* first high period of clk_gated. Every stage node then first moves up from the staircase
* that the disabled chain leaks to, instead of falling a whole swing below it.
Xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xstartna started en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xstartnb started waiting vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xstartpa start_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xstartpb started waiting start_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xwaitna waiting in_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xwaitnb waiting started vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xwaitpa wait_mid in_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
Xwaitpb waiting started wait_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* soft start
* Started from an operating point with en low, the outputs swing only to a threshold below vdd,
* through the follower, for the first tens of microseconds after the first a period, because a
* full swing drains the stage nodes below ground while the reservoir is still low. The supply
* switch then turns on slowly, as its gate discharges through the resistor, so the swing grows
* over several periods. After a power-up soft has charged only since the ramp and nothing
* discharges drive, so 100 us later the switch is still partly on and the first periods swing
* nearly fully.
Xrsoft waiting soft vss sky130_fd_pr__res_xhigh_po w=0.69 l=3726
Xcsoft soft vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* twice the output device, so the edges lose little to it
Xsupply drive soft vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=128 as=95.7 ad=92.8 ps=698.2 pd=677.2
* keeps the plates' overshoot from lifting drive (2.14 V at ff_hot) while the switch is partly on
Xcdrive drive vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* low threshold, for a swing near 1.5 V at ff_hot while soft
Xfollow vdd vdd drive vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 as=6.96 ad=5.8 ps=56.8 pd=46.4

* phase a chain, taper of about 4 a stage
* p/n near 3 because the rising edge sets the 20 ns limit at ss
Xa1n a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xa1p a1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 as=1.044 ad=1.044 ps=7.78 pd=7.78
Xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58
Xa2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=3 as=3.48 ad=3.48 ps=25.16 pd=25.16
Xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74
Xa3p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 as=12.18 ad=10.44 ps=88.06 pd=75.48
* output stage sized for the 232 pF plate load, not for delay
* l=0.18 cuts its off-state leakage at ff_hot from 10 uA to under 4 uA
Xa4n clka a3 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.18 nf=24 as=15.08 ad=13.92 ps=111.5 pd=103
Xa4p clka a3 drive vdd sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 as=47.85 ad=46.4 ps=349.1 pd=338.6

* phase b chain, same sizes
Xb1n b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xb1p b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 as=1.044 ad=1.044 ps=7.78 pd=7.78
Xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58
Xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=3 as=3.48 ad=3.48 ps=25.16 pd=25.16
Xb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74
Xb3p b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 as=12.18 ad=10.44 ps=88.06 pd=75.48
Xb4n clkb b3 vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.18 nf=24 as=15.08 ad=13.92 ps=111.5 pd=103
Xb4p clkb b3 drive vdd sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 as=47.85 ad=46.4 ps=349.1 pd=338.6

* feedback from the outputs
* A phase may rise only once the other output is near ground. The sense
* inverter trips low at once and rises through 116 kohm, and the hold inverter
* releases through 116 kohm into 32 fF, which keeps the gap at 10% of vdd near
* 5 ns at ff. Long-channel devices did the same before, but their channel
* charge kicked the hold nodes to -0.68 V and the sense nodes to 2.25 V.
Xsensebn clkb_low clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsensebp clkb_low clkb sense_b_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrsenseb vdd sense_b_top vss sky130_fd_pr__res_xhigh_po w=0.69 l=40
Xholdan hold_a clkb_low hold_a_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrholda hold_a_foot vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=40
Xholdap hold_a clkb_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xchold_a hold_a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xsensean clka_low clka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsenseap clka_low clka sense_a_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrsensea vdd sense_a_top vss sky130_fd_pr__res_xhigh_po w=0.69 l=40
Xholdbn hold_b clka_low hold_b_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xrholdb hold_b_foot vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=40
Xholdbp hold_b clka_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xchold_b hold_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wire estimates
cw_clk_gated clk_gated vss 3f
cw_in_n in_n vss 2f
cw_in_p in_p vss 2f
cw_a0 a0 vss 2f
cw_b0 b0 vss 2f
cw_a1 a1 vss 3f
cw_b1 b1 vss 3f
cw_a2 a2 vss 8f
cw_b2 b2 vss 8f
cw_a3 a3 vss 25f
cw_b3 b3 vss 25f
cw_hold_a hold_a vss 2f
cw_hold_b hold_b vss 2f
cw_clkb_low clkb_low vss 2f
cw_clka_low clka_low vss 2f
cw_en_n en_n vss 2f
cw_started started vss 2f
cw_waiting waiting vss 3f
cw_soft soft vss 20f
cw_drive drive vss 100f
cw_clka clka vss 40f
cw_clkb clkb vss 40f
.ends
