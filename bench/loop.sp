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

* isolated p-wells, against their deep n-wells at vpump
.save v(xdut.xchaina.xd1_well) v(xdut.xchaina.xd2_well) v(xdut.xchaina.xd3_well) v(xdut.xchaina.xd4_well) v(xdut.xchaina.xd5_well)
.save v(xdut.xchaina.xd6_well) v(xdut.xchaina.xd7_well) v(xdut.xchaina.xdout_well) v(xdut.xchaina.b7) v(xdut.xchaina.xdb_well)
.save v(xdut.xchainb.xd1_well) v(xdut.xchainb.xd2_well) v(xdut.xchainb.xd3_well) v(xdut.xchainb.xd4_well) v(xdut.xchainb.xd5_well)
.save v(xdut.xchainb.xd6_well) v(xdut.xchainb.xd7_well) v(xdut.xchainb.xdout_well) v(xdut.xchainb.b7) v(xdut.xchainb.xdb_well)
.tran 10n 650u 0 100n

.control
run
let isupply = i(vsupply)
let idivider = @r.xdut.xdiv.xrc2.rend2[i]
write loop.raw v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp) isupply idivider v(xdut.xchaina.xd1_well) v(xdut.xchaina.xd2_well) v(xdut.xchaina.xd3_well) v(xdut.xchaina.xd4_well) v(xdut.xchaina.xd5_well) v(xdut.xchaina.xd6_well) v(xdut.xchaina.xd7_well) v(xdut.xchaina.xdout_well) v(xdut.xchaina.b7) v(xdut.xchaina.xdb_well) v(xdut.xchainb.xd1_well) v(xdut.xchainb.xd2_well) v(xdut.xchainb.xd3_well) v(xdut.xchainb.xd4_well) v(xdut.xchainb.xd5_well) v(xdut.xchainb.xd6_well) v(xdut.xchainb.xd7_well) v(xdut.xchainb.xdout_well) v(xdut.xchainb.b7) v(xdut.xchainb.xdb_well)
.endc
.end
