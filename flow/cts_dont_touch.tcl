# PRE_CTS_TCL and POST_CTS_TCL of za_block (config.mk). Before CTS our flip-flops (ZA_SEQ_CELLS,
# the catalogue's sequential cells) leave dont_touch: CTS reconnects every clock sink's CLK pin
# to a new clock net, which a dont_touch instance refuses (ODB-0370). After CTS they take it back
# for the rest of the flow.
set za_after_cts [info exists ::za_cts_lifted]
set n 0
foreach master $::env(ZA_SEQ_CELLS) {
  foreach c [get_cells -quiet -filter "ref_name == $master"] {
    if {$za_after_cts} { set_dont_touch $c } else { unset_dont_touch $c }
    incr n
  }
}
if {$za_after_cts} {
  puts "zalabs: dont_touch back on $n za_* sequential instances after CTS"
} else {
  set ::za_cts_lifted 1
  puts "zalabs: dont_touch lifted from $n za_* sequential instances for CTS"
}
