* output_filter: reservoir at vpump, rc filter into the sensor node

.subckt output_filter vpump vout vss

* reservoir, 400 pF as stacked m3_1 and m3_2 halves of 110 x 1.82 pF
xcres1 vpump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110
xcres2 vpump vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=110

* filter resistor, 600 kohm, 160 us with the filter and sensor capacitance at tt
xrf vpump vout vss sky130_fd_pr__res_xhigh_po w=0.69 l=190

* filter capacitor, 250 pF as stacked halves of 69 x 1.82 pF
xcf1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=69
xcf2 vout vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=69
.ends output_filter
