* loop: whole bias pump from the rise of en, vout starting at 0 V
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* enable from 2 us
venable enable_source 0 pwl(0 0 2u 0 2.005u {vdd})
renable enable_source en 1k
.include stimulus.inc

.save v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp) i(vsupply)
.save @r.xdut.xdiv.xrc2.rend2[i]

* isolated p-wells and the stage nodes that carry their deep n-wells
.save v(xdut.well1_a) v(xdut.well2_a) v(xdut.well3_a) v(xdut.well4_a) v(xdut.well5_a) v(xdut.well6_a) v(xdut.well7_a) v(xdut.well_out_a) v(xdut.well_boost_a) v(xdut.b7_a)
.save v(xdut.n1_a) v(xdut.n2_a) v(xdut.n3_a) v(xdut.n4_a) v(xdut.n5_a) v(xdut.n6_a) v(xdut.n7_a) v(xdut.boost_a)
.save v(xdut.well1_b) v(xdut.well2_b) v(xdut.well3_b) v(xdut.well4_b) v(xdut.well5_b) v(xdut.well6_b) v(xdut.well7_b) v(xdut.well_out_b) v(xdut.well_boost_b) v(xdut.b7_b)
.save v(xdut.n1_b) v(xdut.n2_b) v(xdut.n3_b) v(xdut.n4_b) v(xdut.n5_b) v(xdut.n6_b) v(xdut.n7_b) v(xdut.boost_b)
.tran 10n 650u 0 100n

.control
run
let isupply = i(vsupply)
let idivider = @r.xdut.xdiv.xrc2.rend2[i]
write loop.raw v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp) isupply idivider v(xdut.well1_a) v(xdut.well2_a) v(xdut.well3_a) v(xdut.well4_a) v(xdut.well5_a) v(xdut.well6_a) v(xdut.well7_a) v(xdut.well_out_a) v(xdut.well_boost_a) v(xdut.b7_a) v(xdut.n1_a) v(xdut.n2_a) v(xdut.n3_a) v(xdut.n4_a) v(xdut.n5_a) v(xdut.n6_a) v(xdut.n7_a) v(xdut.boost_a) v(xdut.well1_b) v(xdut.well2_b) v(xdut.well3_b) v(xdut.well4_b) v(xdut.well5_b) v(xdut.well6_b) v(xdut.well7_b) v(xdut.well_out_b) v(xdut.well_boost_b) v(xdut.b7_b) v(xdut.n1_b) v(xdut.n2_b) v(xdut.n3_b) v(xdut.n4_b) v(xdut.n5_b) v(xdut.n6_b) v(xdut.n7_b) v(xdut.boost_b)
.endc
.end
