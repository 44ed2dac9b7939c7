* psrr: 50 mV supply tone from the regulated state, fitted at the sensor node, in two runs
.include ../design/bias_pump.spice

.param tone_hz=10k
* the tone starts after the controller enters regulation (near 20 us); the run ends two tone
* periods later, and the post script fits those two periods
.param tone_start=30u
.param tone_sign=1
.csparam tone_begin={tone_start}

* start near the regulated state
* vpump and vout start together above the start-mode trip, so nothing pumps while the controller
* counts its start periods, and they droop to about the final vout by the time it regulates
.ic v(vpump)=4.02 v(vout)=4.02

* supply through its source impedance, with its tone from tone_start
vsupply supply 0 dc {vdd} sin({vdd} {50m*tone_sign} {tone_hz} {tone_start})
rsupply supply vdd 1

* enable from 2 us
venable enable_source 0 pwl(0 0 2u 0 2.005u {vdd})
renable enable_source en 1k
.include stimulus.inc

.save v(vout) v(vdd)
.tran 10n {tone_start+2/tone_hz} 0 100n

* the second run reverses the tone from the same state, so ripple and drift cancel in the
* difference of the two fits
.control
run
let start_mark = time*0 + tone_begin
write psrr_plus.raw v(vout) v(vdd) start_mark
alterparam tone_sign=-1
reset
run
let start_mark = time*0 + tone_begin
write psrr_minus.raw v(vout) v(vdd) start_mark
.endc
.end
