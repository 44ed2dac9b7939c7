* mismatch: regulation point of one mismatch sample, in two passes
.include ../design/bias_pump.spice

* starting state, set from the first pass
.param vpump_start=4.06 vout_start=4.0

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
.include stimulus.inc

* both passes start near regulation, so that the sample reaches its own point within the run
.ic v(vpump)={vpump_start} v(vout)={vout_start}

.save v(vout) v(vpump) @r.xdut.xfilter.xrf.rend1[i]
.tran 10n 35u 0 100n

.control
* first pass from the nominal state, regulation entered after about 25 us
run
meas tran point avg v(vpump) from=28u to=35u
meas tran filter_vpump avg v(vpump) from=28u to=35u
meas tran filter_vout avg v(vout) from=28u to=35u
meas tran filter_current avg @r.xdut.xfilter.xrf.rend1[i] from=28u to=35u
let filter_resistance = abs((filter_vpump-filter_vout)/filter_current)
let vout_guess = point/(1+filter_resistance/40meg)
print point filter_resistance vout_guess

* second pass from the sample's own point
alterparam vpump_start = $&vout_guess
alterparam vout_start = $&vout_guess
reset
tran 10n 35u 0 100n
meas tran vout_first avg v(vout) from=25u to=30u
meas tran vout_last avg v(vout) from=30u to=35u
* drift carried over the 200 us that a settled sample must hold within 1 mV
let drift_mv = abs(vout_last-vout_first)*1e3*200u/5u
print drift_mv
if drift_mv > 1
  echo vout_v = failed
else
  let vout_v = (vout_first+vout_last)/2
  print vout_v
end
.endc
.end
