yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang --top pump_ctrl --blackboxed-module clock_gate --blackboxed-module clock_buffer rtl/pump_ctrl.sv
hierarchy -check -top pump_ctrl
chtype -map clock_gate sky130_fd_sc_hd__dlclkp_1
chtype -map clock_buffer sky130_fd_sc_hd__clkbuf_1

synth -top pump_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *__lpflow_* -dont_use *__probe_* -dont_use *__clkdlybuf* -dont_use *__dlygate*
opt_clean -purge

# constants from a tie cell, port-to-port nets through a buffer
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

tee -o build/pump_ctrl.stat stat -liberty $liberty
write_verilog -noattr build/pump_ctrl.v
write_json build/pump_ctrl.json
