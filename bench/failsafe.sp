* failsafe: whole bias pump enabled with vref at 0 V, the reference arriving 28 us later
.include ../design/bias_pump.spice

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1

* enable from 2 us
venable enable_source 0 pwl(0 0 2u 0 2.005u {vdd})
renable enable_source en 1k

* clock through its source impedance, reference rising at 30 us
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 1k
vreference reference_source 0 pwl(0 0 30u 0 30.1u 1.2)
rreference reference_source vref 10k

xdut vdd 0 clk en vref vout vpump ready bias_pump

* sensor
csensor vout 0 20p
rsensor vout 0 40meg

.save v(vdd) v(vref) v(xdut.clk_a) v(xdut.clka_a) v(xdut.clkb_a) v(xdut.clka_b) v(xdut.clkb_b)
.tran 10n 41u 0 100n

.control
set num_threads=1
let start = -1
let t_present = -1
let t_pulse = -1
run
meas tran supply find v(vdd) at=1u > /dev/null
let threshold = supply/2

* edges of both drivers' outputs while vref is absent
let last = length(time) - 1
let absent = time lt 30u
let clock_edges = 0
let high = v(xdut.clka_a) gt threshold
let clock_edges = clock_edges + mean(abs(high[1,last] - high[0,last-1])*absent[1,last])*last
let high = v(xdut.clkb_a) gt threshold
let clock_edges = clock_edges + mean(abs(high[1,last] - high[0,last-1])*absent[1,last])*last
let high = v(xdut.clka_b) gt threshold
let clock_edges = clock_edges + mean(abs(high[1,last] - high[0,last-1])*absent[1,last])*last
let high = v(xdut.clkb_b) gt threshold
let clock_edges = clock_edges + mean(abs(high[1,last] - high[0,last-1])*absent[1,last])*last
if time[last] > 40u & mean(absent)*last > 100
  print clock_edges
else
  echo "error: the run stopped before the reference arrived"
end

* first clk_a pulse after vref has reached 1.2 V through its source impedance
meas tran t_present when v(vref)=1.19 rise=1 > /dev/null
meas tran t_pulse when v(xdut.clk_a)=$&threshold rise=1 from=30u > /dev/null
if t_present > 30u & t_pulse > t_present
  let start_us = (t_pulse - t_present)*1e6
  print start_us
else
  echo "error: no clk_a pulse after the reference arrived"
end
.endc
.end
