* mismatch: regulation point of one mismatch sample, from one regulated event
.include ../design/bias_pump.spice

* vpump and vout start together above the regulation trip of every sample and below the
* start-mode trip, so nothing pumps until the controller has entered regulation and vpump
* has drooped to the sample's own trip
.param vpump_start=4.075

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
.include stimulus.inc

.ic v(vpump)={vpump_start} v(vout)={vpump_start}

.save v(vout) v(vpump) v(xdut.clk_a) v(ready) @r.xdut.xfilter.xrf.rend1[i]
.tran 10n 85u 0 100n

.control
run
let ifilter = @r.xdut.xfilter.xrf.rend1[i]
write mismatch.raw v(vout) v(vpump) v(xdut.clk_a) v(ready) ifilter
.endc
.end
