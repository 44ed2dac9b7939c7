* loop: whole bias pump from the rise of en, vout starting at 0 V
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
.include stimulus.inc

.save v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp) i(vsupply)
.save @r.xdut.xdiv.xrc2.rend2[i]
.tran 10n 400u 0 100n

.control
run
meas tran vout_v avg v(vout) from=300u to=400u
meas tran supply_avg avg i(vsupply) from=300u to=400u
meas tran divider_avg avg @r.xdut.xdiv.xrc2.rend2[i] from=300u to=400u
let idd_ua = -supply_avg*1e6
let idiv_ua = abs(divider_avg)*1e6
print idd_ua idiv_ua
write loop.raw v(vout) v(vpump) v(xdut.byp) v(xdut.clk_a) v(xdut.cmp)
.endc
.end
