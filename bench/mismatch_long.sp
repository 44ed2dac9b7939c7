* mismatch_long: one mismatch sample of the whole bias pump from the rise of en, run to 1.5 ms
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* enable from 2 us
venable enable_source 0 pwl(0 0 2u 0 2.005u {vdd})
renable enable_source en 1k
.include stimulus.inc

.save v(vout)
.tran 10n 1.5m 0 100n

* the last 200 us, and the 100 us before them for the drift
.control
run
meas tran vout_v avg v(vout) from=1.3m to=1.5m
meas tran vout_late avg v(vout) from=1.4m to=1.5m
meas tran vout_early avg v(vout) from=1.3m to=1.4m
let drift_mv = (vout_late-vout_early)*1e3
print drift_mv
.endc
.end
