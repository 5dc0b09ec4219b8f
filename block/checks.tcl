# dp12t block checks

# fail on any cell that is not placed
proc require_placed {} {
  set unplaced {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {![$inst isPlaced]} {
      lappend unplaced [$inst getName]
    }
  }
  if {[llength $unplaced] > 0} {
    error "block: [llength $unplaced] cells are not placed: [lrange $unplaced 0 9]"
  }
}

# fail on any violation that detailed routing left
proc require_no_violations {violations report} {
  if {![string is integer -strict $violations] || $violations < 0} {
    error "block: detailed route gave no violation count ($violations)"
  }
  if {$violations > 0} {
    error "block: detailed route left $violations violations, listed in $report"
  }
}
