* divider: res_xhigh_po divider with a start tap, a regulation tap and an over-voltage tap

.subckt divider vdd vss vpump byp tap sense

* 5.2 Mohm in all, 2.85 um wide for about 0.05 % ratio sigma
* upper section, 3.60 Mohm
xra1 vpump ra1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1259.57
xra2 ra1 ra2 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1259.57
xra3 ra2 ra3 vss sky130_fd_pr__res_xhigh_po w=2.85 l=1259.57
xra4 ra3 start vss sky130_fd_pr__res_xhigh_po w=2.85 l=1259.57

* start tap step, 53 kohm, lifts the ratio from 0.2963 to 0.3065
* the start mode overshoots its trip by 0.05 to 0.13 V over the corners, so its tap sits below the final vout
xrb start reg vss sky130_fd_pr__res_xhigh_po w=2.85 l=74.2

* lower section, 1.54 Mohm
* the regulation tap centres vout between ss_cold and ff_hot with single-pulse events
* rc1 is split at the over-voltage tap, ratio 0.2526 (1.2 V at 4.75 V). the lower piece is 0.05 um
* short to make up for the extra pair of heads, so the regulation and start ratios stay within 2 ppm
xrc1 reg sense vss sky130_fd_pr__res_xhigh_po w=2.85 l=317.42
xrc3 sense rc1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=758.99
xrc2 rc1 vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=1076.4

* byp selects the start tap, its complement made here
xinvn byp_b byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xinvp byp_b byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.244 ad=0.244 ps=2.26 pd=2.26

* transmission gates into the comparator gate, no dc current
* the pmos carries most of the conduction at 1.2 V
xsn start byp tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xsp start byp_b tap vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.244 ad=0.244 ps=2.26 pd=2.26
xrn reg byp_b tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xrp reg byp tap vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.244 ad=0.244 ps=2.26 pd=2.26

* compensation
* cu over cl matches the lower over the upper resistance, so reg follows a vpump step at once and the
* comparator sees a pump pulse within its own delay. cl swamps the comparator's input and the wiring.
* cu is trimmed so that no residual is left 4 us after a step. The tap overshoots a step by about 10 %
* for the first microsecond, while the upper resistors' own capacitance settles.
xcu vpump reg sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=2
xcl reg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* wire estimates
cwstart start vss 5f
cwreg reg vss 5f
cwtap tap vss 5f
cwsense sense vss 5f
cwbyp byp_b vss 2f
.ends divider
