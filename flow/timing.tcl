read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design $::env(TIMING_DESIGN)
# figures are named in ns whatever the Liberty's unit
set_cmd_units -time ns
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
report_parasitic_annotation
check_setup -verbose

# worst path of each group
report_checks -path_delay max -group_path_count 1 -fields {slew cap input_pins} -digits 4 > $::env(TIMING_SETUP)
report_checks -path_delay min -group_path_count 1 -fields {slew cap input_pins} -digits 4 > $::env(TIMING_HOLD)
