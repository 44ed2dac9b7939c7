* unreg: both chains with their drivers, clock never gated, 1.2 uA load
.include ../design/pump_chain.spice
.include ../design/pump_wells.spice
.include ../design/clock_driver.spice

* supply and clock through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k

xdrva vdd 0 clk vdd clka_a clkb_a clock_driver
xdrvb vdd 0 clk vdd clka_b clkb_b clock_driver
xchaina vdd clka_a clkb_a vpump 0 n1_a n2_a n3_a n4_a n5_a n6_a n7_a b7_a boost_a
+ well1_a well2_a well3_a well4_a well5_a well6_a well7_a well_out_a well_boost_a pump_chain
xwellsa n1_a n2_a n3_a n4_a n5_a n6_a n7_a b7_a boost_a vpump
+ well1_a well2_a well3_a well4_a well5_a well6_a well7_a well_out_a well_boost_a 0 pump_wells
xchainb vdd clka_b clkb_b vpump 0 n1_b n2_b n3_b n4_b n5_b n6_b n7_b b7_b boost_b
+ well1_b well2_b well3_b well4_b well5_b well6_b well7_b well_out_b well_boost_b pump_chain
xwellsb n1_b n2_b n3_b n4_b n5_b n6_b n7_b b7_b boost_b vpump
+ well1_b well2_b well3_b well4_b well5_b well6_b well7_b well_out_b well_boost_b 0 pump_wells

* the row's 1.2 uA load beside 20 pF, without the reservoir that only lengthens the run
iload vpump 0 pwl(0 0 1u 1.2u)
cload vpump 0 20p
rbleed vpump 0 1g

.save v(vpump) v(vdd) v(clka_a) v(clkb_a) v(xchaina.g2) v(n6_a) v(b7_a)
.save @d.xwellsa.xd1.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xd2.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xd3.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xd4.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xd5.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xd6.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xd7.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xdout.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xdb.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xjs2w.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xwellsa.xd1.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xd2.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xd3.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xd4.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xd5.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xd6.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xd7.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xdout.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xdb.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xjs2d.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xwellsa.xjsbn.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.tran 10n 200u 0 100n

.control
run

* Each measure starts from a value that no trace can give, because a failed measure keeps
* the value it had. A figure is printed only when every measure behind it passed.
let unset = 1e30
let failed = 0
let vpump_v = unset
let vpump_early = unset
meas tran vpump_v avg v(vpump) from=190u to=200u
meas tran vpump_early avg v(vpump) from=180u to=190u
if vpump_v < unset & vpump_early < unset
  let vpump_drift_mv = (vpump_v-vpump_early)*1e3
  print vpump_drift_mv
else
  echo "error: vpump not measured"
end

* s2 gate 150 ns after each of the last three clka falls, against its level at the end of that phase
let shortfall_mv = -unset
foreach cycle 1 2 3
  let clka_fall = unset
  let gate_early = unset
  let gate_late = unset
  meas tran clka_fall when v(clka_a)=0.9 fall=$cycle td=196.2u
  if clka_fall < unset
    let early_time = clka_fall+150n
    let late_time = clka_fall+480n
    meas tran gate_early find v(xchaina.g2) at=$&early_time
    meas tran gate_late find v(xchaina.g2) at=$&late_time
  end
  if gate_early < unset & gate_late < unset
    let shortfall_mv = max(shortfall_mv, (gate_late-gate_early)*1e3)
  else
    let failed = failed+1
  end
end
if failed = 0
  print shortfall_mv
else
  echo "error: gate of s2 not measured at every clka fall"
end

* drop across s2 as clkb starts to fall, the end of each clka-low half
let failed = 0
let supply_level = unset
meas tran supply_level avg v(vdd) from=197u to=200u
let s2_drop_mv = -unset
let gate_at_s1_mv = -unset
if supply_level < unset
  let clkb_level = 0.9*supply_level
  foreach cycle 1 2 3
    let clkb_fall = unset
    let node6 = unset
    let plate7 = unset
    meas tran clkb_fall when v(clkb_a)=$&clkb_level fall=$cycle td=196.6u
    if clkb_fall < unset
      meas tran node6 find v(n6_a) at=$&clkb_fall
      meas tran plate7 find v(b7_a) at=$&clkb_fall
    end
    if node6 < unset & plate7 < unset
      let s2_drop_mv = max(s2_drop_mv, (node6-plate7)*1e3)
    else
      let failed = failed+1
    end
  end

  * gate of s2 as clka crosses mid-rail on its way up, where s1 starts to conduct
  let s1_level = 0.5*supply_level
  foreach cycle 1 2 3
    let clka_rise = unset
    let gate_rise = unset
    meas tran clka_rise when v(clka_a)=$&s1_level rise=$cycle td=196.6u
    if clka_rise < unset
      meas tran gate_rise find v(xchaina.g2) at=$&clka_rise
    end
    if gate_rise < unset
      let gate_at_s1_mv = max(gate_at_s1_mv, gate_rise*1e3)
    else
      let failed = failed+1
    end
  end
else
  let failed = 1
end
if failed = 0
  print s2_drop_mv gate_at_s1_mv
else
  echo "error: s2 drop or gate at the rise of clka not measured at every cycle"
end

* largest average current of any well junction of chain a
let failed = 0
let junction_max = -unset
foreach junction xd1.xjw xd2.xjw xd3.xjw xd4.xjw xd5.xjw xd6.xjw xd7.xjw xdout.xjw xdb.xjw xjs2w
  let junction_avg = unset
  meas tran junction_avg avg @d.xwellsa.{$junction}.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
  if junction_avg < unset
    let junction_max = max(junction_max, abs(junction_avg))
  else
    let failed = failed+1
  end
end
foreach junction xd1.xjd xd2.xjd xd3.xjd xd4.xjd xd5.xjd xd6.xjd xd7.xjd xdout.xjd xdb.xjd xjs2d xjsbn
  let junction_avg = unset
  meas tran junction_avg avg @d.xwellsa.{$junction}.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
  if junction_avg < unset
    let junction_max = max(junction_max, abs(junction_avg))
  else
    let failed = failed+1
  end
end
if failed = 0
  let junction_ua = junction_max*1e6
  print junction_ua
else
  echo "error: a well junction's current not measured"
end
.endc
.end
