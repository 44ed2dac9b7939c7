* chain: one pump chain alone, clocked by its own driver and never gated, 1.2 uA load
.include ../design/pump_chain.spice
.include ../design/pump_wells.spice
.include ../design/clock_driver.spice

* supply and clock through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k

* the driver's own output resistance and edges reach the chain
xdriver vdd 0 clk vdd clka clkb clock_driver
xchain vdd clka clkb vpump 0 n1 n2 n3 n4 n5 n6 n7 b7 boost
+ well1 well2 well3 well4 well5 well6 well7 well_out well_boost pump_chain
xwells n1 n2 n3 n4 n5 n6 n7 b7 boost vpump
+ well1 well2 well3 well4 well5 well6 well7 well_out well_boost 0 pump_wells

* the row's 1.2 uA load beside 20 pF
iload vpump 0 pwl(0 0 1u 1.2u)
cload vpump 0 20p
rbleed vpump 0 1g

.save v(vpump)
.tran 10n 200u 0 100n

.control
run
meas tran vpump_v avg v(vpump) from=190u to=200u
meas tran vpump_early avg v(vpump) from=180u to=190u
let vpump_drift_mv = (vpump_v-vpump_early)*1e3
print vpump_drift_mv
.endc
.end
