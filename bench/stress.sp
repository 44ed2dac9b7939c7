* stress: whole bias pump at start-up and in regulation, every node saved
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
.include stimulus.inc

.tran 10n 350u 0 100n

.control
run
write stress.raw all
.endc
.end
