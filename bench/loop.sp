* loop: whole bias pump from the rise of en, vout starting at 0 V
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
.include stimulus.inc

.save v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp) i(vsupply)
.save @r.xdut.xdiv.xrc2.rend2[i]

* isolated p-wells, against their deep n-wells at vpump
.save v(xdut.xchaina.xd1.well) v(xdut.xchaina.xd2.well) v(xdut.xchaina.xd3.well) v(xdut.xchaina.xd4.well) v(xdut.xchaina.xd5.well)
.save v(xdut.xchaina.xd6.well) v(xdut.xchaina.xd7.well) v(xdut.xchaina.xdout.well) v(xdut.xchaina.b7) v(xdut.xchaina.xdb.well)
.save v(xdut.xchainb.xd1.well) v(xdut.xchainb.xd2.well) v(xdut.xchainb.xd3.well) v(xdut.xchainb.xd4.well) v(xdut.xchainb.xd5.well)
.save v(xdut.xchainb.xd6.well) v(xdut.xchainb.xd7.well) v(xdut.xchainb.xdout.well) v(xdut.xchainb.b7) v(xdut.xchainb.xdb.well)
.tran 10n 450u 0 100n

.control
run
let isupply = i(vsupply)
let idivider = @r.xdut.xdiv.xrc2.rend2[i]
write loop.raw v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp) isupply idivider v(xdut.xchaina.xd1.well) v(xdut.xchaina.xd2.well) v(xdut.xchaina.xd3.well) v(xdut.xchaina.xd4.well) v(xdut.xchaina.xd5.well) v(xdut.xchaina.xd6.well) v(xdut.xchaina.xd7.well) v(xdut.xchaina.xdout.well) v(xdut.xchaina.b7) v(xdut.xchaina.xdb.well) v(xdut.xchainb.xd1.well) v(xdut.xchainb.xd2.well) v(xdut.xchainb.xd3.well) v(xdut.xchainb.xd4.well) v(xdut.xchainb.xd5.well) v(xdut.xchainb.xd6.well) v(xdut.xchainb.xd7.well) v(xdut.xchainb.xdout.well) v(xdut.xchainb.b7) v(xdut.xchainb.xdb.well)
.endc
.end
