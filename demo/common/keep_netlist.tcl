# Keep the block as drawn: connect every cell's supply pins to VDD / VSS now (the platform
# defines these rules only at the PDN step, and skips instances marked do-not-touch), then
# forbid the flow to touch our instances and signal nets (no buffering or resizing).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
foreach inst [get_cells *] {
  set_dont_touch $inst
}
foreach net [get_nets *] {
  set name [get_full_name $net]
  if {$name ne "VDD" && $name ne "VSS"} {
    set_dont_touch $net
  }
}
