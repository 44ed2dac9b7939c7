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

* clock and reference as in stimulus.inc, enable high from the start
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
venable enable_source 0 {vdd}
renable enable_source en 1k
vreference reference_source 0 1.2
rreference reference_source vref 10k

xdut vdd 0 clk en vref vout vpump ready bias_pump

* sensor
csensor vout 0 20p
rsensor vout 0 40meg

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
