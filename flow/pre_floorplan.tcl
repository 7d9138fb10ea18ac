# Connect VDD/VSS first: dont_touch instances are skipped by a later global_connect (ODB-0383),
# which leaves their supply pins open and fails LVS.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set za_cells [get_cells -filter "ref_name =~ za_*"]
puts "zalabs: dont_touch on [llength $za_cells] za_* instances"
set_dont_touch $za_cells
