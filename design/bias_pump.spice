* bias_pump: regulated 4.0 V sensor bias from the 1.8 V rail

.subckt bias_pump vdd vss clk en vref vout vpump ready

* controller, synthesised from rtl/pump_ctrl.sv into build/pump_ctrl.spice
xctrl vdd vss clk en cmp over bias_ok clk_a clk_b cmp_en byp ready pump_ctrl

* two equal chains, each with its own two-phase driver
xdrva vdd vss clk_a en clka_a clkb_a clock_driver
xdrvb vdd vss clk_b en clka_b clkb_b clock_driver
xchaina vdd clka_a clkb_a vpump vss n1_a n2_a n3_a n4_a n5_a n6_a n7_a b7_a boost_a
+ well1_a well2_a well3_a well4_a well5_a well6_a well7_a well_out_a well_boost_a pump_chain
xchainb vdd clka_b clkb_b vpump vss n1_b n2_b n3_b n4_b n5_b n6_b n7_b b7_b boost_b
+ well1_b well2_b well3_b well4_b well5_b well6_b well7_b well_out_b well_boost_b pump_chain

* well junctions of each chain, simulation only
xwellsa n1_a n2_a n3_a n4_a n5_a n6_a n7_a b7_a boost_a vpump
+ well1_a well2_a well3_a well4_a well5_a well6_a well7_a well_out_a well_boost_a vss pump_wells
xwellsb n1_b n2_b n3_b n4_b n5_b n6_b n7_b b7_b boost_b vpump
+ well1_b well2_b well3_b well4_b well5_b well6_b well7_b well_out_b well_boost_b vss pump_wells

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
