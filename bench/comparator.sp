* comparator: trip points, hysteresis, supply shift and 5 mV decision delay on the divider's regulation tap

* supply through its source impedance, tone set per run
vsupply supply 0 dc {vdd} sin({vdd} 0 10k 0 0 90)
rsupply supply vdd 1

* enable, byp low for the regulation tap, reference
venable enable_source 0 {vdd}
renable enable_source en 1k
vbypass bypass_source 0 0
rbypass bypass_source byp 1k
vreference reference_source 0 1.2
rreference reference_source vref 10k

* vpump waveform set per run
vpump vpump 0 pwl(0 4.03 1u 4.03)

xdivider vdd 0 vpump byp tap sense divider
xbias vdd 0 vref en ibias bias_ok comparator_bias
xcomparator vdd 0 tap vref ibias en bias_ok out comparator

* controller's sample flop, clock held high
xsample vdd out vdd 0 0 vdd vdd sample sky130_fd_sc_hd__dfrtn_1

* wire estimates as in the top level
cwtap tap 0 10f
cwibias ibias 0 10f
cwsense sense 0 10f
cwbias_ok bias_ok 0 10f
cwout out 0 10f

.save v(vpump) v(tap) v(out) v(vdd)

.control
set num_threads=1
* intermediate measures are kept off the log, only the figures at the end are printed
let nominal_ratio = 0.2963
let tap_step = 5m

* carried between runs, a failed measure leaves its negative start value
let ratio = -1
let half = -1
let up_coarse = -1
let down_coarse = -1
let up_trip = -1
let down_trip = -1
let up_peak = -1
let down_trough = -1
let up_trough = -1
let down_peak = -1
let t_up_trough = -1
let t_down_peak = -1
let t_up_peak = -1
let t_down_trough = -1
let t_rise = -1
let t_fall = -1
let step = -1
let supply_dc = -1
let low = -1
let before = -1

* coarse trip points, 1 mV/us at the tap
alter @vpump[pwl] = [ 0 3.979 5u 3.979 35u 4.080 65u 3.979 ]
tran 10n 65u 0 20n
meas tran ratio_start find v(tap) at=0 > /dev/null
meas tran vpump_start find v(vpump) at=0 > /dev/null
meas tran supply_start find v(vdd) at=0 > /dev/null
let ratio = ratio_start/vpump_start
let half = supply_start/2
let supply_dc = supply_start
meas tran t_up_coarse when v(out)=$&half rise=1 > /dev/null
meas tran t_down_coarse when v(out)=$&half fall=1 > /dev/null
meas tran up_coarse find v(vpump) at=t_up_coarse > /dev/null
meas tran down_coarse find v(vpump) at=t_down_coarse > /dev/null
let step = 1m/ratio

* fine trip points, 0.1 mV/us at the tap
* trips are read at the tap, 100 ns before each decision and so ahead of the latch's kick onto the tap
* every run starts below the falling trip, because inside the hysteresis the operating point may pick either state
let low = down_coarse - 3*step
let p1 = up_coarse - 3.5*step
let p2 = up_coarse + 0.5*step
let p3 = down_coarse + 3.5*step
let p4 = down_coarse - 0.5*step
alter @vpump[pwl] = [ 0 $&low 3u $&low 5u $&p1 45u $&p2 50u $&p3 90u $&p4 ]
tran 10n 90u 0 50n
meas tran t_up when v(out)=$&half rise=1 > /dev/null
meas tran t_down when v(out)=$&half fall=1 > /dev/null
let before = t_up - 100n
meas tran up_trip find v(tap) at=$&before > /dev/null
let before = t_down - 100n
meas tran down_trip find v(tap) at=$&before > /dev/null

* trip points at the tone's peaks, rising trip at 50 us and falling at 100 us
let q1 = (up_trip - 1m)/ratio
let q2 = (up_trip + 1m)/ratio
let q3 = (down_trip + 1m)/ratio
let q4 = (down_trip - 1m)/ratio
alter @vpump[pwl] = [ 0 $&low 3u $&low 5u $&q1 40u $&q1 60u $&q2 65u $&q3 90u $&q3 110u $&q4 ]
alter @vsupply[sin] = [ $&supply_dc 0.05 10k 0 0 90 ]
tran 10n 110u 0 50n
meas tran t_up_trough when v(out)=$&half rise=1 > /dev/null
meas tran t_down_peak when v(out)=$&half fall=1 > /dev/null
let before = t_up_trough - 100n
meas tran up_trough find v(tap) at=$&before > /dev/null
let before = t_down_peak - 100n
meas tran down_peak find v(tap) at=$&before > /dev/null
alter @vsupply[sin] = [ $&supply_dc -0.05 10k 0 0 90 ]
tran 10n 110u 0 50n
meas tran t_up_peak when v(out)=$&half rise=1 > /dev/null
meas tran t_down_trough when v(out)=$&half fall=1 > /dev/null
let before = t_up_peak - 100n
meas tran up_peak find v(tap) at=$&before > /dev/null
let before = t_down_trough - 100n
meas tran down_trough find v(tap) at=$&before > /dev/null
alter @vsupply[sin] = [ $&supply_dc 0 10k 0 0 90 ]

* 5 mV steps past each trip point from 5 mV before it, 10 ns edges
let s1 = (up_trip - tap_step)/ratio
let s2 = (up_trip + tap_step)/ratio
let s3 = (down_trip + tap_step)/ratio
let s4 = (down_trip - tap_step)/ratio
alter @vpump[pwl] = [ 0 $&low 2u $&low 3u $&s1 5u $&s1 5.01u $&s2 12u $&s2 13u $&s3 15u $&s3 15.01u $&s4 22u $&s4 ]
tran 1n 22u 0 5n
meas tran t_rise when v(out)=$&half rise=1 from=5u > /dev/null
meas tran t_fall when v(out)=$&half fall=1 from=15u > /dev/null

* figures, each printed only when every measure behind it passed
if ratio > 0 & up_trip > 0 & down_trip > 0
  let hysteresis_mv = (up_trip - down_trip)*1000
  let offset_mv = (nominal_ratio/ratio*(up_trip + down_trip)/2 - 1.2)*1000
  print hysteresis_mv offset_mv
else
  echo "error: trip points not found"
end
* each crossing must lie within 3 us of its peak, where the tone stands above 98 % of its amplitude
if up_trough > 0 & up_peak > 0 & down_trough > 0 & down_peak > 0 & abs(t_up_trough - 50u) < 3u & abs(t_up_peak - 50u) < 3u & abs(t_down_peak - 100u) < 3u & abs(t_down_trough - 100u) < 3u
  let up_shift = abs(up_peak - up_trough)*1000/2
  let down_shift = abs(down_peak - down_trough)*1000/2
  let supply_shift_mv = up_shift
  if down_shift > up_shift
    let supply_shift_mv = down_shift
  end
  print supply_shift_mv
else
  echo "error: trip points under the supply tone not found"
end
if t_rise > 0 & up_trip > 0
  let rise_delay_ns = (t_rise - 5.005u)*1e9
  print rise_delay_ns
else
  echo "error: no rising decision"
end
if t_fall > 0 & down_trip > 0
  let fall_delay_ns = (t_fall - 15.005u)*1e9
  print fall_delay_ns
else
  echo "error: no falling decision"
end
.endc
.end
