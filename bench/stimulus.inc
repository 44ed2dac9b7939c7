* clock and reference through their source impedances, the ip and its sensor load
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clk 1k
vreference reference_source 0 1.2
rreference reference_source vref 10k

xdut vdd 0 clk en vref vout vpump ready bias_pump

* sensor
csensor vout 0 20p
rsensor vout 0 40meg
