.subckt comparator_bias vdd vss vref en ibias bias_ok

* reference branch
* one long segment keeps the run fast; check that source settles near 0.55 V, because res_xhigh_po can give a false operating point
Xreference drain vref source vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58
Xresistor source vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=300
Xswitch mirror en drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* mirror, 1 to 8
* lvt keeps the reference drain out of triode at ss_cold
Xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmirror_out ibias mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 as=2.9 ad=2.32 ps=22.9 pd=18.32
Xhold mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bias detector
* twice the reference current into twice its resistor, so sense stands at four times the reference
* source voltage whatever the resistor corner, and the inverter trips at about a quarter of it
Xreplica sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xsense_load sense vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=600
Xsense_inv_p sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsense_inv_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xok_p bias_ok sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xok_n bias_ok sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire estimates
Cwire_drain drain vss 2f
Cwire_source source vss 2f
Cwire_mirror mirror vss 2f
Cwire_sense sense vss 2f
Cwire_sense_b sense_b vss 2f

.ends comparator_bias
