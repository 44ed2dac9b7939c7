.subckt comparator vdd vss inp inn ibias en out

* enable
Xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bias input
* the switch opens ibias while en is low, so a bias block left running sees no load
Xbias_switch nbias en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbias_clamp nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 as=1.74 ad=1.45 ps=15.48 pd=12.9

* first stage
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 nf=7 as=1.16 ad=1.16 ps=10.32 pd=10.32
Xinput_p left inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
Xinput_n right inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* latch loads
* lvt because a regular pfet_01v8 needs about 1.1 V at ss_cold and would push the input pair into triode
* the cross pair is 7.5% wider than the diodes, which sets about 2 mV of hysteresis at tt
Xload_left left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xload_right right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcross_left left right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.075 l=8 nf=1 as=0.3118 ad=0.3118 ps=2.73 pd=2.73
Xcross_right right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.075 l=8 nf=1 as=0.3118 ad=0.3118 ps=2.73 pd=2.73

* second stage
* second_p copies load_right so that its threshold follows the latch over the corners
Xsecond_p second right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsecond_n second nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsecond_hold second en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output inverter
Xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xout_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire estimates
Cwire_nbias nbias vss 2f
Cwire_tail tail vss 2f
Cwire_left left vss 2f
Cwire_right right vss 2f
Cwire_second second vss 2f
Cwire_en_b en_b vss 2f

.ends comparator
