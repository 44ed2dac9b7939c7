.subckt overvoltage vdd vss vref sense en over

* enable
Xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reference branch of its own, about 0.3 uA at tt
Xreference drain vref source vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
Xresistor source vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=300
Xswitch mirror en drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xhold mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* tail bias, 1 to 1
Xbias_out nbias mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* thick-oxide pair and tail
* sense reaches about a quarter of vpump, 4 V if vpump ever ran open-loop
* with these loads the offset sigma is about 8 mV at sense, 31 mV at vpump
Xtail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xinput_p left sense tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
Xinput_n out vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16

* mirror load, its nodes stay under vdd
Xload_left left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xload_right out left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* over high while disabled. unbiased, out is left to leakage and stayed low with vpump at 1 V,
* so the fail-safe start rests on bias_ok, not on this block
* en's edge kicked out to 2.21 V through the hold device at ff_hot, so out carries a small capacitor
Xout_hold out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xout_cap out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output
Xinv_p out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xinv_n out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xover_p over out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xover_n over out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire estimates
Cwire_drain drain vss 2f
Cwire_source source vss 2f
Cwire_mirror mirror vss 2f
Cwire_nbias nbias vss 2f
Cwire_tail tail vss 2f
Cwire_left left vss 2f
Cwire_out out vss 2f
Cwire_out_b out_b vss 2f
Cwire_en_b en_b vss 2f

.ends overvoltage
