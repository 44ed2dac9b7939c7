* unreg: both chains with their drivers, clock never gated, 1.2 uA load
.include ../design/pump_chain.spice
.include ../design/clock_driver.spice

* supply and clock through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k

xdrva vdd 0 clk clka_a clkb_a clock_driver
xdrvb vdd 0 clk clka_b clkb_b clock_driver
xchaina vdd clka_a clkb_a vpump 0 pump_chain
xchainb vdd clka_b clkb_b vpump 0 pump_chain

* the row's 1.2 uA load beside 20 pF, without the reservoir that only lengthens the run
iload vpump 0 pwl(0 0 1u 1.2u)
cload vpump 0 20p
rbleed vpump 0 1g

.save v(vpump) v(vdd) v(clka_a) v(clkb_a) v(xchaina.g2) v(xchaina.n6) v(xchaina.b7)
.save @d.xchaina.xd1.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xd2.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xd3.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xd4.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xd5.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xd6.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xd7.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xdout.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xjs2w.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xdb.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
.save @d.xchaina.xd1.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xd2.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xd3.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xd4.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xd5.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xd6.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xd7.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xdout.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xjs2d.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xdb.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.save @d.xchaina.xjsbn.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
.tran 10n 200u 0 100n

.control
run
meas tran vpump_v avg v(vpump) from=190u to=200u
meas tran vpump_early avg v(vpump) from=180u to=190u
let vpump_drift_mv = (vpump_v-vpump_early)*1e3

* s2 gate 150 ns after each of the last three clka falls, against its level at the end of that phase
let shortfall_mv = 0
foreach cycle 1 2 3
  meas tran clka_fall when v(clka_a)=0.9 fall=$cycle td=196.2u
  let early_time = clka_fall+150n
  let late_time = clka_fall+480n
  meas tran gate_early find v(xchaina.g2) at=$&early_time
  meas tran gate_late find v(xchaina.g2) at=$&late_time
  let shortfall_mv = max(shortfall_mv, (gate_late-gate_early)*1e3)
end

* drop across s2 as clkb starts to fall, the end of each clka-low half
meas tran supply_level avg v(vdd) from=197u to=200u
let clkb_level = 0.9*supply_level
let s2_drop_mv = -1e6
foreach cycle 1 2 3
  meas tran clkb_fall when v(clkb_a)=$&clkb_level fall=$cycle td=196.6u
  meas tran node6 find v(xchaina.n6) at=$&clkb_fall
  meas tran plate7 find v(xchaina.b7) at=$&clkb_fall
  let s2_drop_mv = max(s2_drop_mv, (node6-plate7)*1e3)
end

* gate of s2 as clka crosses mid-rail on its way up, where s1 starts to conduct
let s1_level = 0.5*supply_level
let gate_at_s1_mv = -1e6
foreach cycle 1 2 3
  meas tran clka_rise when v(clka_a)=$&s1_level rise=$cycle td=196.6u
  meas tran gate_rise find v(xchaina.g2) at=$&clka_rise
  let gate_at_s1_mv = max(gate_at_s1_mv, gate_rise*1e3)
end

* largest average current of any well junction of chain a
let junction_max = 0
meas tran junction0 avg @d.xchaina.xd1.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction0))
meas tran junction1 avg @d.xchaina.xd2.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction1))
meas tran junction2 avg @d.xchaina.xd3.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction2))
meas tran junction3 avg @d.xchaina.xd4.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction3))
meas tran junction4 avg @d.xchaina.xd5.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction4))
meas tran junction5 avg @d.xchaina.xd6.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction5))
meas tran junction6 avg @d.xchaina.xd7.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction6))
meas tran junction7 avg @d.xchaina.xdout.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction7))
meas tran junction8 avg @d.xchaina.xjs2w.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction8))
meas tran junction9 avg @d.xchaina.xdb.xjw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction9))
meas tran junction10 avg @d.xchaina.xd1.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction10))
meas tran junction11 avg @d.xchaina.xd2.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction11))
meas tran junction12 avg @d.xchaina.xd3.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction12))
meas tran junction13 avg @d.xchaina.xd4.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction13))
meas tran junction14 avg @d.xchaina.xd5.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction14))
meas tran junction15 avg @d.xchaina.xd6.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction15))
meas tran junction16 avg @d.xchaina.xd7.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction16))
meas tran junction17 avg @d.xchaina.xdout.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction17))
meas tran junction18 avg @d.xchaina.xjs2d.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction18))
meas tran junction19 avg @d.xchaina.xdb.xjd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction19))
meas tran junction20 avg @d.xchaina.xjsbn.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] from=190u to=200u
let junction_max = max(junction_max, abs(junction20))
let junction_ua = junction_max*1e6
print vpump_drift_mv shortfall_mv junction_ua s2_drop_mv gate_at_s1_mv
.endc
.end
