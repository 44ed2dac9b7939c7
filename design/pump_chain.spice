* pump_chain: seven-stage dickson chain with the series-switched last stage

.subckt pump_diode anode cathode dnw vss
* diode-connected stage device, 20/0.5 for about 0.83 V at 20 uA peak (tt)
xd anode anode cathode well sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2
+ as=5.8 ad=2.9 ps=25.8 pd=12.9

* well follows the lower channel terminal
* static ties would forward-bias the well to the anode while the diode blocks
xwc well anode cathode well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xwa well cathode anode well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

* isolated well junctions, drawn areas estimated
* p-well bottom area carried as sidewall (120 um2 as 118 um), see design notes
xjw well dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=164
xjd vss dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70

.ends pump_diode

.subckt pump_chain vdd clka clkb vpump vss

* diodes, one isolated well each
xd1 vdd n1 vpump vss pump_diode
xd2 n1 n2 vpump vss pump_diode
xd3 n2 n3 vpump vss pump_diode
xd4 n3 n4 vpump vss pump_diode
xd5 n4 n5 vpump vss pump_diode
xd6 n5 n6 vpump vss pump_diode
xd7 n6 n7 vpump vss pump_diode
xdout n7 vpump vpump vss pump_diode

* pumping capacitors, 30 x 1.82 pF = 54.5 pF, bottom plate (c1, metal 3) on the clock side
xc1 n1 clkb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc2 n2 clka sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc3 n3 clkb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc4 n4 clka sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc5 n5 clkb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc6 n6 clka sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30
xc7 n7 b7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30

* s1 grounds the bottom plate of c7 while clka is high
xs1 b7 clka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ as=2.9 ad=1.45 ps=15.8 pd=7.9

* s2 stacks c7 on c6 while clka is low, its own well tied to b7
xs2 n6 g2 b7 b7 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ as=1.45 ad=2.9 ps=7.9 pd=15.8
xjs2w b7 vpump sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=91
xjs2d vss vpump sky130_fd_pr__model__parasitic__diode_ps2dn area=160 perim=52

* dh charges the gate of s2 from node 5, high exactly while clka is low
* long channel keeps its current small while sg holds the gate low
xdh n5 n5 g2 g2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ as=0.122 ad=0.122 ps=1.42 pd=1.42
xjdhw g2 vpump sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=52
xjdhd vss vpump sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40

* sg grounds the gate of s2 while clka is high
xsg g2 clka vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends pump_chain
