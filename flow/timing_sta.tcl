# ==============================================================================
# timing_sta.tcl              Worst paths at the slow corner
# ==============================================================================

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_OUT)/netlist.v
link_design $::env(TIMING_TOP)
read_sdc $::env(TIMING_SDC)

# 5% late derate on cells and wires
set_timing_derate -late 1.05

# worst path of each clock group
puts "section clocks"
report_checks -path_delay max -group_path_count 1 -format full -digits 3

# worst path into the accumulator and DTC word
puts "section word"
report_checks -path_delay max -to [get_pins -quiet {divider_domain.accumulator.*/D}] -group_path_count 1 \
    -format full -digits 3

puts "timing report end"
