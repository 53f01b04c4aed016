# Routed korsense_logic at the slow and fast corners: slack, setup checks and antennas

foreach name {LOGIC_RESULTS LOGIC_SDC SLOW_LIB FAST_LIB SLOW_RCX FAST_RCX LOGIC_SPEF_DIR} {
  if { ![info exists ::env($name)] } {
    error "final_timing: $name is not set"
  }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(LOGIC_RESULTS)/6_final.odb
read_sdc $::env(LOGIC_SDC)

# CTS names its buffers after the clock port (clkbuf_0_in_bus\[8\] in the database), and
# read_spef does not match them in what write_spef gives. Rename them in this session only.
proc plain_name { name } {
  return [regsub -all {[][]} [string map {\\ {}} $name] _]
}
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [regexp {[][]} [$inst getName]] } {
    $inst rename [plain_name [$inst getName]]
  }
}
foreach net [$block getNets] {
  if { [regexp {[][]} [$net getName]] && [llength [$net getBTerms]] == 0 } {
    $net rename [plain_name [$net getName]]
  }
}

# The rows are defined with a 5 % derate on cells and nets, whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# parasitics: slow with maximum RC, fast with minimum
foreach corner {slow fast} rules [list $::env(SLOW_RCX) $::env(FAST_RCX)] {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  write_spef $::env(LOGIC_SPEF_DIR)/6_final_$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $::env(LOGIC_SPEF_DIR)/6_final_$corner.spef
}

report_parasitic_annotation -report_unannotated

# paths for the log
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

# figures
set clean [check_setup -verbose]
puts "final_timing: check_setup = [expr {$clean ? 0 : 1}]"
foreach corner {slow fast} {
  puts "final_timing: setup_slack $corner = [format %.4f [worst_slack -max -corner $corner]]"
  puts "final_timing: hold_slack $corner = [format %.4f [worst_slack -min -corner $corner]]"
}
set antenna_nets [check_antennas]
puts "final_timing: antenna_nets = $antenna_nets"
