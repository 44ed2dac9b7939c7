* overvoltage: trip and release of the over-voltage limit on its divider tap, vpump ramped up and down

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* enable, byp low, reference
venable enable_source 0 {vdd}
renable enable_source en 1k
vbypass bypass_source 0 0
rbypass bypass_source byp 1k
vreference reference_source 0 1.2
rreference reference_source vref 10k

* vpump through the reservoir's path, 20 mV/us up from 4.3 V and back
vramp ramp 0 pwl(0 4.3 5u 4.3 50u 5.2 55u 5.2 100u 4.3)
rramp ramp vpump 10k
creservoir vpump 0 10p

xdivider vdd 0 vpump byp tap sense divider
xlimit vdd 0 vref sense en over overvoltage

* wire estimates as in the top level, the controller's synchroniser flop as the load
cwsense sense 0 10f
cwover over 0 10f
xsync vdd over vdd 0 0 vdd vdd synced sky130_fd_sc_hd__dfrtn_1

.save v(vpump) v(over) v(sense) v(vdd)
.tran 20n 100u 0 100n

.control
set num_threads=1
let trip = -1
let release = -1
run
meas tran half find v(vdd) at=1u > /dev/null
let threshold = half/2
meas tran t_trip when v(over)=$&threshold rise=1 from=5u > /dev/null
meas tran t_release when v(over)=$&threshold fall=1 from=55u > /dev/null
meas tran trip find v(vpump) at=t_trip > /dev/null
meas tran release find v(vpump) at=t_release > /dev/null
meas tran low_start find v(over) at=4u > /dev/null
if trip > 0 & low_start < threshold
  let trip_v = trip
  print trip_v
else
  echo "error: no trip on the rising ramp"
end
if release > 0 & trip > 0 & t_release > t_trip
  let release_v = release
  print release_v
else
  echo "error: no release on the falling ramp"
end
.endc
.end
