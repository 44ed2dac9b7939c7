* regulated state of the whole circuit at the start of the mismatch bench

* controller in regulation: sync and run set, count at 16 (ready high), bias_ok taken, over
* clear, sample high, passed low. the nodes are the flops' storage nodes in build/pump_ctrl.spice,
* whose instance names can change with a new synthesis; the post script then finds no regulated
* cycle and fails.
.ic v(xdut.xctrl.x24.a_1108_47#)={vdd} v(xdut.xctrl.x25.a_1108_47#)={vdd}
.ic v(xdut.xctrl.x13.a_543_47#)={vdd} v(xdut.xctrl.x13.a_1108_47#)=0
.ic v(xdut.xctrl.x14.a_543_47#)={vdd} v(xdut.xctrl.x14.a_1108_47#)=0
.ic v(xdut.xctrl.x15.a_543_47#)={vdd} v(xdut.xctrl.x15.a_1108_47#)=0
.ic v(xdut.xctrl.x16.a_543_47#)={vdd} v(xdut.xctrl.x16.a_1108_47#)=0
.ic v(xdut.xctrl.x17.a_543_47#)=0 v(xdut.xctrl.x17.a_1108_47#)={vdd}
.ic v(xdut.xctrl.x18.a_543_47#)=0 v(xdut.xctrl.x18.a_1108_47#)={vdd}
.ic v(xdut.xctrl.x19.a_543_47#)=0 v(xdut.xctrl.x19.a_1108_47#)={vdd}
.ic v(xdut.xctrl.x20.a_543_47#)={vdd} v(xdut.xctrl.x20.a_1108_47#)=0
.ic v(xdut.xctrl.x21.a_543_47#)={vdd} v(xdut.xctrl.x21.a_1108_47#)=0
.ic v(xdut.xctrl.x22.a_543_47#)=0 v(xdut.xctrl.x22.a_1108_47#)={vdd}
.ic v(xdut.xctrl.x23.a_543_47#)={vdd} v(xdut.xctrl.x23.a_1108_47#)=0

* comparator latch in its high state. without it the operating point settled the latch low
* at tt and ff_hot from 4.05 V, 10 mV above the nominal trip.
.ic v(xdut.xcmp.left)={vdd-0.7} v(xdut.xcmp.right)={vdd-0.01}

* chain a, the one that pumps in regulation, as it is where vpump passes vpump_start on the
* droop of a settled cycle. the levels come from the last whole cycle of a 200 us scratch run
* that started in regulation, nominal sample, one run a corner, and are picked by the corner's
* vdd (1.62 V ss_cold, 1.8 V tt, 1.98 V ff_hot). the other wells, chain b and the drivers
* take their levels from the operating point.
.param chain_n1={vdd < 1.71 ? 1.828 : vdd < 1.89 ? 1.888 : 1.977}
.param chain_n2={vdd < 1.71 ? 1.082 : vdd < 1.89 ? 1.353 : 1.619}
.param chain_n3={vdd < 1.71 ? 2.437 : vdd < 1.89 ? 2.348 : 2.305}
.param chain_n4={vdd < 1.71 ? 1.691 : vdd < 1.89 ? 1.813 : 1.947}
.param chain_n5={vdd < 1.71 ? 3.061 : vdd < 1.89 ? 2.820 : 2.623}
.param chain_n6={vdd < 1.71 ? 2.286 : vdd < 1.89 ? 2.245 : 2.217}
.param chain_n7={vdd < 1.71 ? 4.832 : vdd < 1.89 ? 4.637 : 4.474}
.param chain_boost={vdd < 1.71 ? 3.978 : vdd < 1.89 ? 4.171 : 4.267}
.param chain_well1={vdd < 1.71 ? 1.270 : vdd < 1.89 ? 1.615 : 1.931}
.ic v(xdut.n1_a)={chain_n1} v(xdut.n2_a)={chain_n2} v(xdut.n3_a)={chain_n3}
.ic v(xdut.n4_a)={chain_n4} v(xdut.n5_a)={chain_n5} v(xdut.n6_a)={chain_n6}
.ic v(xdut.n7_a)={chain_n7} v(xdut.b7_a)={chain_n6} v(xdut.well7_a)={chain_n6}
.ic v(xdut.boost_a)={chain_boost} v(xdut.xchaina.g2)={chain_boost}
.ic v(xdut.well1_a)={chain_well1} v(xdut.well_out_a)={vpump_start}

* both drivers' start latches released and their soft start over, as in regulation. with en high
* from the start the latch is bistable at the operating point.
.ic v(xdut.xdrva.waiting)=0 v(xdut.xdrva.started)={vdd} v(xdut.xdrva.soft)=0
.ic v(xdut.xdrvb.waiting)=0 v(xdut.xdrvb.started)={vdd} v(xdut.xdrvb.soft)=0
