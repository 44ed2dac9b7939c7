* mismatch: regulation point of one mismatch sample, from its first whole regulated cycle
.include ../design/bias_pump.spice

* vpump starts on the droop of a settled regulated cycle, above the trip of every sample, and
* vout at its level behind R_f. the controller, the comparator and chain a start as a settled
* cycle has them there, so the first event is already a regulated one.
.param vpump_start=4.055
.param vout_start={vpump_start*40meg/(40meg+600k)}

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* enable high from the start
venable enable_source 0 {vdd}
renable enable_source en 1k
.include stimulus.inc

* clk_a pulse count, one volt a pulse
bpulses 0 pulses i={2u*v(xdut.clk_a)/vdd}
cpulses pulses 0 1p

.ic v(vpump)={vpump_start} v(vout)={vout_start} v(pulses)=0
.include mismatch_state.inc

.save v(vout) v(vpump) v(xdut.clk_a) v(xdut.cmp) v(ready) v(pulses) @r.xdut.xfilter.xrf.rend1[i]
.tran 10n 80u 0 100n

* the run stops early in the second event's pulse, as every regulated event is one pulse. a
* sample whose first event took two stops there and fails in the post script.
.control
stop when v(pulses) > 1.2
run
let ifilter = @r.xdut.xfilter.xrf.rend1[i]
write mismatch.raw v(vout) v(vpump) v(xdut.clk_a) v(xdut.cmp) v(ready) ifilter
.endc
.end
