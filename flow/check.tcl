# instances left unplaced and signal nets left without a routed wire
read_db $::env(RIVEL_RESULTS)/6_final.odb
set block [ord::get_db_block]

set unplaced 0
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} {
    incr unplaced
  }
}

set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}

set report [open $::env(RIVEL_REPORTS)/placement_routing.rpt w]
puts $report "instances [llength [$block getInsts]]"
puts $report "unplaced instances $unplaced"
puts $report "nets [llength [$block getNets]]"
puts $report "unrouted nets $unrouted"
close $report
