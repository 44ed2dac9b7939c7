# keep the netlist's own clock input buffer, which the flow's buffer removal would take out
set_dont_touch [get_cells clock_input]
