.subckt comparator vdd vss inp inn ibias en bias_ok out

* enable
Xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbias_ok_p ok_b bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbias_ok_n ok_b bias_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bias input
* the switch opens ibias while en is low, so a bias block left running sees no load
Xbias_switch nbias en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbias_clamp nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 as=1.74 ad=1.45 ps=15.48 pd=12.9

* preamplifier
* resistor loads, because pmos loads leave the input pair in triode at ss_cold and refer their own mismatch almost unscaled
* a gain of about 10 divides the latch's offset, hysteresis and supply sensitivity
* the input pair's area holds the comparator's own offset sigma near 0.5 mV
Xpre_tail pre_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
Xpre_input_p pre_left inp pre_tail vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32
Xpre_input_n pre_right inn pre_tail vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32
Xpre_load_left vdd pre_left vss sky130_fd_pr__res_xhigh_po w=1.41 l=122
Xpre_load_right vdd pre_right vss sky130_fd_pr__res_xhigh_po w=1.41 l=122

* latch
* the cross pair is 1.5 times the diodes, which gives 1.3 to 3.1 mV of hysteresis at the tap over the corners
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16
* the tail floats near 1.6 V while unbiased and the tail device's gate lifts it as nbias rises, 2.26 V at ff_hot
* without this capacitor
Xtail_hold tail vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xinput_p right pre_left tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
Xinput_n left pre_right tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
Xload_left left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xload_right right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xcross_left left right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xcross_right right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* second stage
* second_p copies load_right so that its threshold follows the latch over the corners
Xsecond_p second right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsecond_n second nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* until the bias is valid the second stage is held low, so out reads above the trip and stops the pump
Xsecond_stop second ok_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output inverter
Xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xout_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire estimates
Cwire_nbias nbias vss 2f
Cwire_pre_tail pre_tail vss 2f
Cwire_pre_left pre_left vss 2f
Cwire_pre_right pre_right vss 2f
Cwire_tail tail vss 2f
Cwire_left left vss 2f
Cwire_right right vss 2f
Cwire_second second vss 2f
Cwire_en_b en_b vss 2f
Cwire_ok_b ok_b vss 2f

.ends comparator
