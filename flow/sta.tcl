read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)

set ::clock_tree_built 1
source $::env(CTRL_SDC)

# routed parasitics at the corner's extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)
report_parasitic_annotation

check_setup -verbose

puts "corner $::env(CORNER)"
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4

if {$::env(CORNER) eq "typical"} {
  # clocks toggle at their constraint periods, every input 0.1 times a ref2 cycle
  set_power_activity -input -activity 0.1 -clock [get_clocks ref2]
  report_power -digits 6

  set block [ord::get_db_block]
  set logic_area 0
  set logic_cells 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    set logic_area [expr {$logic_area + [$master getWidth] * [$master getHeight]}]
    incr logic_cells
  }
  set micron [expr {double([$block getDbUnitsPerMicron])}]
  set square [expr {$micron * $micron}]
  puts [format "cell area %.3f um2" [expr {$logic_area / $square}]]
  puts "cells $logic_cells"
  puts [format "core area %.3f um2" [expr {[[$block getCoreArea] area] / $square}]]
  puts [format "die area %.3f um2" [expr {[[$block getDieArea] area] / $square}]]
}
