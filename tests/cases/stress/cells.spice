* cells for the stress cases
.subckt half top bottom sub params: scale=1
xm1 top gate mid sub sky130_fd_pr__nfet_01v8 w={scale} l=0.5 nf=1
+ as = 0.29 ad = 0.29 ps=2.58 pd=2.58
xr1 mid bottom sub sky130_fd_pr__res_xhigh_po w=1.41 l=100 m = 1
xjw mid sub sky130_fd_pr__model__parasitic__diode_pw2dn area = {0.5*scale} perim = 164
.ends half

.subckt pair top bottom vss
xa top mid vss half scale=2
xb mid bottom vss half scale = 1
cmid mid vss 10f m=2
.ends pair

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends sky130_fd_sc_hd__buf_1
