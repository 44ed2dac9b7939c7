* bias_pump: regulated 4.0 V sensor bias from the 1.8 V rail

.subckt bias_pump vdd vss clk en vref vout vpump ready

* controller, synthesised from rtl/pump_ctrl.sv into build/pump_ctrl.spice
xctrl vdd vss clk en cmp over bias_ok clk_a clk_b cmp_en byp ready pump_ctrl

* two equal chains, each with its own two-phase driver
xdrva vdd vss clk_a clka_a clkb_a clock_driver
xdrvb vdd vss clk_b clka_b clkb_b clock_driver
xchaina vdd clka_a clkb_a vpump vss pump_chain
xchainb vdd clka_b clkb_b vpump vss pump_chain

* regulation loop
xdiv vdd vss vpump byp tap sense divider
xbias vdd vss vref cmp_en ibias bias_ok comparator_bias
xcmp vdd vss tap vref ibias cmp_en bias_ok cmp comparator

* over-voltage limit on its own divider tap
xlimit vdd vss vref sense cmp_en over overvoltage

* output
xfilter vpump vout vss output_filter
xbypass vdd vss vpump vout byp bypass_switch

* wire estimates between blocks
cwclka clk_a vss 20f
cwclkb clk_b vss 20f
cwcmp cmp vss 10f
cwbyp byp vss 30f
cwtap tap vss 10f
cwibias ibias vss 10f
cwbias_ok bias_ok vss 20f
cwsense sense vss 10f
cwover over vss 20f
cwvpump vpump vss 200f
cwvout vout vss 50f
.ends bias_pump
