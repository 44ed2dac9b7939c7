* stress cases, fast corner
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.option seed=1
.temp 85
.param vdd=1.98
.include cells.spice
.subckt stress_top vdd vss hv out
xp1 hv out vss pair
Xbuf vdd vss vss vdd vdd buf_out sky130_fd_sc_hd__buf_1
cout out vss 1p $ load on the output
.ends stress_top
vsupply vdd 0 {vdd}
vhigh hv 0 pwl(0 0 1u 5)
xdut vdd 0 hv out stress_top
rload out 0 1meg
.tran 10n 8u
.control
run
meas tran out_max max v(out)
let spread = out_max - 1
write stress.raw
.endc
.param vdd=1.98
.end
