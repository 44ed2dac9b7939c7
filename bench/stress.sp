* stress: whole bias pump at start-up and in regulation, every node saved
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* enable from 2 us
venable enable_source 0 pwl(0 0 2u 0 2.005u {vdd})
renable enable_source en 1k
.include stimulus.inc

.tran 10n 350u 0 100n

.control
run
write stress.raw all
.endc
.end
