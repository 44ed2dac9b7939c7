* stage: one stage diode in its isolated well with its well switches, at 1 MHz
.include ../design/pump_chain.spice
.include ../design/pump_wells.spice

* anode swings 1.8 V either side of the cathode, 47 kohm sets about 20 uA while it conducts
vdrive drive 0 pulse(1.2 4.8 0 10n 10n 490n 1u)
rdrive drive anode 47k
vcathode cathode 0 3

* deep n-well on the cathode, as in the chain
xstage anode cathode well pump_diode
xwell well cathode 0 stage_well

.tran 5n 10u 0 20n
.control
run
let drop = v(anode)-v(cathode)
let well_drop = v(well)-v(anode)
meas tran vd_v avg drop from=9.1u to=9.45u
meas tran id_avg avg i(vcathode) from=9.1u to=9.45u
let id_ua = -id_avg*1e6
meas tran reverse_v min drop from=9.5u to=10u
meas tran well_low_v min well_drop from=9.6u to=9.95u
print id_ua
.endc
.end
