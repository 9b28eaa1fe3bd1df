# Routed sequencer at one corner

read_liberty $::env(VINTAR_LIB)
read_db $::env(VINTAR_ODB)
read_sdc $::env(VINTAR_SDC)
set_propagated_clock [all_clocks]

# count signal nets with two pins or more and no wire
set open_nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr open_nets
  }
}
puts "open nets $open_nets"

# Extract the wires and scale them to the corner, since the flow's rules hold nominal
# wires only.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(VINTAR_RCX_RULES)
set scale $::env(VINTAR_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(VINTAR_SPEF)
read_spef $::env(VINTAR_SPEF)

# record the constraint check and the worst paths
check_setup -verbose > $::env(VINTAR_CHECK)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} \
  > $::env(VINTAR_PATHS)
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} \
  >> $::env(VINTAR_PATHS)

# print the worst path of each group, setup then hold
foreach kind {max min} {
  foreach path [find_timing_paths -path_delay $kind -group_path_count 1] {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts "slack $kind $endpoint [get_property $path slack]"
  }
}
