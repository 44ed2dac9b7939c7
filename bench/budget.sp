* budget: divider ratios and the filter's drop at the sensor load, for the error budget

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* vpump at its regulated level through the reservoir's path, byp low
vpump_source pump_source 0 4.063
rpump pump_source vpump 10k
vbypass bypass_source 0 0
rbypass bypass_source byp 1k

xdivider vdd 0 vpump byp tap sense divider
xfilter vpump vout 0 output_filter

* comparator gate and wire as the tap's load, the sensor on vout
ctap tap 0 20f
csensor vout 0 20p
rsensor vout 0 40meg

.save v(vpump) v(tap) v(xdivider.reg) v(xdivider.start) v(sense) v(vout)
.tran 1u 3m 0 10u

.control
run

* each measure starts from a value that no trace can give
let unset = 1e30
let vpump_end = unset
let reg_end = unset
let start_end = unset
let sense_end = unset
let vout_end = unset
let vout_early = unset
meas tran vpump_end avg v(vpump) from=2.9m to=3m
meas tran reg_end avg v(xdivider.reg) from=2.9m to=3m
meas tran start_end avg v(xdivider.start) from=2.9m to=3m
meas tran sense_end avg v(sense) from=2.9m to=3m
meas tran vout_end avg v(vout) from=2.9m to=3m
meas tran vout_early avg v(vout) from=2.4m to=2.5m
if vpump_end < unset & reg_end < unset & start_end < unset & sense_end < unset & vout_end < unset & vout_early < unset
  let ratio_reg = reg_end/vpump_end
  let ratio_start = start_end/vpump_end
  let ratio_sense = sense_end/vpump_end
  let trip_v = 1.2/ratio_reg
  let drop_mv = (vpump_end-vout_end)*1e3
  let drop_drift_uv = (vout_end-vout_early)*1e6
  print ratio_reg ratio_start ratio_sense trip_v drop_mv drop_drift_uv
else
  echo "error: a divider or filter level was not measured"
end
.endc
.end
