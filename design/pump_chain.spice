* pump_chain: seven-stage dickson chain with the series-switched last stage

.subckt pump_diode anode cathode well
* diode-connected stage device, 20/0.5 for about 0.83 V at 20 uA peak (tt)
xd anode anode cathode well sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+ as=5.8 ad=2.9 ps=25.8 pd=12.9

* well follows the lower channel terminal
* static ties would forward-bias the well to the anode while the diode blocks
xwc well anode cathode well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xwa well cathode anode well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends pump_diode

* The well junctions are simulation devices that no extraction gives, so they stand in
* pump_wells beside the chain, and the stage nodes and wells are ports for it.
.subckt pump_chain vdd clka clkb vpump vss n1 n2 n3 n4 n5 n6 n7 b7 boost
+ well1 well2 well3 well4 well5 well6 well7 well_out well_boost

* diodes, one isolated well each, its deep n-well on its own cathode
xd1 vdd n1 well1 pump_diode
xd2 n1 n2 well2 pump_diode
xd3 n2 n3 well3 pump_diode
xd4 n3 n4 well4 pump_diode
xd5 n4 n5 well5 pump_diode
xd6 n5 n6 well6 pump_diode
xd7 n6 n7 well7 pump_diode
xdout n7 vpump well_out pump_diode

* pumping capacitors, 30 x 1.82 pF = 54.5 pF, bottom plate (c1, metal 3) on the clock side
xc1 n1 clkb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc2 n2 clka sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc3 n3 clkb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc4 n4 clka sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc5 n5 clkb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc6 n6 clka sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc7 n7 b7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30

* s1 grounds the bottom plate of c7 while clka is high
xs1 b7 clka_delayed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ as=2.9 ad=1.45 ps=15.8 pd=7.9

* s2 stacks c7 on c6 while clka is low, its own well tied to b7 over a deep n-well on n7
xs2 n6 g2 b7 b7 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ as=2.9 ad=1.45 ps=15.8 pd=7.9

* boost node, charged from node 6 while clka is high and lifted while clka is low
* db is the stage diode cell again, so the layout repeats one cell
* cb is about eight times the load on g2, so sharing costs boost under 10%
xdb n6 boost well_boost pump_diode
xcb boost clka_low sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1

* The plate of cb follows clka through an inverter, not clkb, so it falls only
* after node 6 has risen and db holds boost above the substrate.
* sized to swing cb and its hold capacitor within about 5 ns at ss_cold
xlowan clka_low clka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58
xlowap clka_low clka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* sb passes boost to the gate of s2 while node 6 is low
* Node 6 is its gate, so it is off while clka is high. It is narrow and long
* because it charges only about 50 fF and fights sg in both gaps between the phases.
xsb g2 n6 boost boost sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

* sg grounds the gate of s2 from the fall of clkb, before s1 turns on
* strong against sb, so g2 stays near 0.1 V while both conduct
xsg g2 clkb_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ as=0.58 ad=0.58 ps=4.58 pd=4.58

* clkb complement, minimum size for the gate of sg
xlowbn clkb_low clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xlowbp clkb_low clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.244 ad=0.244 ps=2.26 pd=2.26

* s1 gate from clka through two inverters, so that s1 turns off after node 6 has fallen
* and before sg lets go of the gate of s2 (about 0.3 ns, against the driver's 5 ns gap at ff_hot)
xdelayn clka_delayed_low clka vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xdelayp clka_delayed_low clka vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ as=0.244 ad=0.244 ps=2.26 pd=2.26
* long, so that s1 also turns on slowly and c7's plate falls without pulling g2 far below ground
xgaten clka_delayed clka_delayed_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xgatep clka_delayed clka_delayed_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

* hold capacitor of the plate, the size of cb
* Node 6's edges reach the plate through db and cb in well under a nanosecond, faster than any
* inverter answers, so the plate is held by charge sharing instead.
xcplate vdd clka_low sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1

.ends pump_chain
