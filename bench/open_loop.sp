* open_loop: whole bias pump from enable with the regulation decision held at pump, every node saved
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* enable from 2 us
venable enable_source 0 pwl(0 0 2u 0 2.005u {vdd})
renable enable_source en 1k
.include stimulus.inc

.tran 10n 150u 0 100n

.control
run
meas tran vpump_max_v max v(vpump) from=2u
meas tran vpump_late_max_v max v(vpump) from=100u
meas tran vpump_late_min_v min v(vpump) from=100u
meas tran tap_max_v max v(xdut.tap) from=2u
meas tran sense_max_v max v(xdut.sense) from=2u
meas tran over_first_s when v(xdut.over)=0.99 rise=1 from=3u
write stress.raw all
.endc
.end
