* mismatch: regulation point of one mismatch sample, from its last whole regulated cycle
.include ../design/bias_pump.spice

* vpump and vout start together above the start-mode trip and below the regulation trip of
* every sample, so nothing pumps while the controller counts its start periods. regulation
* then lifts vpump in single pulses, which brings the chains to their working state before
* the regulated cycles that the figure is taken from.
.param vpump_start=3.96

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
.include stimulus.inc

.ic v(vpump)={vpump_start} v(vout)={vpump_start}

.save v(vout) v(vpump) v(xdut.clk_a) v(ready) @r.xdut.xfilter.xrf.rend1[i]
.tran 10n 100u 0 100n

.control
run
let ifilter = @r.xdut.xfilter.xrf.rend1[i]
write mismatch.raw v(vout) v(vpump) v(xdut.clk_a) v(ready) ifilter
.endc
.end
