* psrr: 50 mV supply tone from a settled regulated cycle, fitted at the sensor node, in two runs
.include ../design/bias_pump.spice

.param tone_hz=10k
.param tone_sign=1

* regulated event period at each corner's vdd, from settled runs without the tone
.param event_period={vdd < 1.71 ? 20.33u : vdd < 1.89 ? 29.25u : 31.75u}

* the tone starts tone_phase of an event period after the first 5 us. the phase is the worst that
* make psrr-phases found at the corner and tone frequency, because a two-period fit depends on
* where the tone falls in the event cycle.
.param tone_phase={tone_hz < 50k ? (vdd < 1.71 ? 0.25 : vdd < 1.89 ? 0.25 : 0.375) : (vdd < 1.71 ? 0.875 : vdd < 1.89 ? 0.875 : 0.625)}
.param tone_start={5u+tone_phase*event_period}
.csparam tone_begin={tone_start}

* vpump starts on the droop of a settled regulated cycle and vout at its level behind R_f, with
* the controller, the comparator and chain a as a settled cycle has them
.param vpump_start=4.055
.param vout_start={vpump_start*40meg/(40meg+600k)}

* supply through its source impedance, with its tone from tone_start
vsupply supply 0 dc {vdd} sin({vdd} {50m*tone_sign} {tone_hz} {tone_start})
rsupply supply vdd 1

* enable high from the start
venable enable_source 0 {vdd}
renable enable_source en 1k
.include stimulus.inc

.ic v(vpump)={vpump_start} v(vout)={vout_start}
.include mismatch_state.inc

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
