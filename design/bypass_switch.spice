* bypass_switch: high-voltage pmos across the filter resistor, level-shifted from byp

.subckt bypass_switch vdd vss vpump vout byp

* switch, about 3 kohm at 4 V and ss_cold, n-well on vpump
xsw vpump gate vout vpump sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ as=5.8 ad=2.9 ps=25.8 pd=12.9

* cross-coupled level shifter from vpump, no static current
xlp gate gate_b vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xlpb gate_b gate vpump vpump sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

* pull-downs from 1.8 V logic, wide to overcome the weak pmos at 1.62 V
xln gate byp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ as=0.58 ad=0.58 ps=4.58 pd=4.58
xlnb gate_b byp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* byp complement
xinvn byp_b byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xinvp byp_b byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.244 ad=0.244 ps=2.26 pd=2.26

* wire estimates
cwgate gate vss 10f
cwgateb gate_b vss 5f
.ends bypass_switch
