* psrr: 50 mV supply tone from the regulated state, fitted at the sensor node
.include ../design/bias_pump.spice

.param tone_hz=10k

* supply through its source impedance, with its tone from 300 us
vsupply supply 0 dc {vdd} sin({vdd} 50m {tone_hz} 300u)
rsupply supply vdd 1
.include stimulus.inc

.save v(vout) v(vdd)
.tran 10n {350u+2/tone_hz} 0 100n

.control
run
write psrr.raw v(vout) v(vdd)
.endc
.end
