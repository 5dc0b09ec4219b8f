# dp12t block checks

# return the loaded block, failing if there is none
proc loaded_block {} {
  set block [ord::get_db_block]
  if {$block eq "NULL"} {
    error "block: no design is loaded"
  }
  return $block
}

# Fail on a Liberty file that the project's reader refuses, and check before
# read_liberty, because OpenSTA reads a garbled number without a word.
proc require_good_liberty {python liberty} {
  set failed [catch {exec env PYTHONPATH=[pwd] $python -m dp12t.liberty $liberty 2>@1} said]
  set lines {}
  foreach line [split $said \n] {
    if {[string trim $line] ne "" && $line ne "child process exited abnormally"} {
      lappend lines $line
    }
  }
  set verdict [lsearch -inline -glob $lines "liberty: FAILED: *"]
  if {$verdict ne ""} {
    error $verdict
  }
  if {$failed} {
    error "block: the Liberty check of $liberty ended without a verdict: [lindex $lines end]"
  }
  foreach line $lines {
    puts $line
  }
}

# fail on any master that the Liberty file does not describe
proc require_liberty_cells {liberty masters} {
  set missing {}
  foreach master [lsort -unique $masters] {
    if {[sta::find_liberty_cell $master] eq "NULL"} {
      lappend missing $master
    }
  }
  if {[llength $missing] > 0} {
    error "block: $liberty has no Liberty cell for [join $missing {, }]"
  }
}

# fail on any cell that is not placed
proc require_placed {} {
  set unplaced {}
  foreach inst [[loaded_block] getInsts] {
    if {![$inst isPlaced]} {
      lappend unplaced [$inst getName]
    }
  }
  if {[llength $unplaced] > 0} {
    error "block: [llength $unplaced] cells are not placed: [lrange $unplaced 0 9]"
  }
}

# Fail on any violation that detailed routing left. The router counts in a
# 32-bit int, so a larger or negative count means the count itself is wrong.
proc require_no_violations {violations report} {
  if {![regexp {^-?(0|[1-9][0-9]*)$} $violations]} {
    error "block: detailed route gave no violation count, but \"$violations\""
  }
  if {$violations < 0 || $violations > 2147483647} {
    error "block: detailed route gave a violation count of $violations, outside 0 to 2147483647"
  }
  if {$violations > 0} {
    error "block: detailed route left $violations violations, listed in $report"
  }
}

# Return the count of violating nets that check_antennas gave, failing on
# anything that is not such a count.
proc require_antenna_count {nets} {
  if {![regexp {^(0|[1-9][0-9]*)$} $nets] || $nets > 2147483647} {
    error "block: check_antennas gave no count of violating nets, but \"$nets\""
  }
  return $nets
}

# the number of instances of one master in the loaded block
proc instances_of {master} {
  set count 0
  foreach inst [[loaded_block] getInsts] {
    if {[[$inst getMaster] getName] eq $master} {
      incr count
    }
  }
  return $count
}

# Return a dict of each pin of a master to its antenna gate area and its
# diffusion area, each the largest entry or 0. Only the default oxide's gate
# areas count, as in check_antennas. The Tcl API has no form of dbMTerm's
# getDiffArea or the pin model's getGateArea that it can call, so the
# master's library is written back as LEF from the database and read here.
proc antenna_areas {master} {
  set channel [file tempfile path]
  close $channel
  try {
    if {![odb::write_macro_lef [$master getLib] $path]} {
      error "block: OpenROAD could not write the LEF of [$master getName] to $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
  } finally {
    file delete $path
  }

  # pins of the master's own MACRO
  set areas {}
  set inside 0
  set pin ""
  foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set value [lindex $words 1]
    switch -- [lindex $words 0] {
      MACRO {
        set inside [expr {$value eq [$master getName]}]
      }
      PIN {
        if {$inside} {
          set pin $value
          set oxide2 0
          dict set areas $pin {0 0}
        }
      }
      END {
        if {$value eq $pin} {
          set pin ""
        }
      }
      ANTENNAMODEL {
        set oxide2 [expr {$value eq "OXIDE2"}]
      }
      ANTENNAGATEAREA {
        if {$pin ne "" && !$oxide2} {
          lassign [dict get $areas $pin] gate diffusion
          dict set areas $pin [list [expr {max($gate, $value)}] $diffusion]
        }
      }
      ANTENNADIFFAREA {
        if {$pin ne ""} {
          lassign [dict get $areas $pin] gate diffusion
          dict set areas $pin [list $gate [expr {max($diffusion, $value)}]]
        }
      }
    }
  }
  return $areas
}

# Fail on a signal pin of a cell in the block that has no antenna area: an
# input without gate area or an output without diffusion area. check_antennas
# skips such an input, so a missing area would pass a violating net.
proc require_antenna_areas {} {
  set masters {}
  foreach inst [[loaded_block] getInsts] {
    set master [$inst getMaster]
    dict set masters [$master getName] $master
  }
  set missing {}
  foreach name [lsort [dict keys $masters]] {
    set master [dict get $masters $name]
    # a diode's input has diffusion in place of a gate
    if {[$master getType] eq "CORE_ANTENNACELL"} {
      continue
    }
    set areas [antenna_areas $master]
    foreach mterm [$master getMTerms] {
      if {[$mterm getSigType] in {POWER GROUND}} {
        continue
      }
      lassign [dict get $areas [$mterm getName]] gate diffusion
      set direction [$mterm getIoType]
      if {$direction ne "OUTPUT" && $gate <= 0} {
        lappend missing "$name [$mterm getName] (gate)"
      }
      if {$direction ne "INPUT" && $diffusion <= 0} {
        lappend missing "$name [$mterm getName] (diffusion)"
      }
    }
  }
  if {[llength $missing] > 0} {
    error "block: [llength $missing] signal pins have no antenna area in the LEFs, so check_antennas cannot check their nets: [join $missing {, }]"
  }
}

# Fail unless the diode's LEF gives it one pin besides power and ground, an
# input with antenna diffusion area, because repair_antennas otherwise stops
# on a Tcl error of its own. read_lef names each library after its file.
proc require_diode {diode lef_dir} {
  set master [[ord::get_db] findMaster $diode]
  if {$master eq "NULL"} {
    error "block: no LEF in $lef_dir has the diode cell $diode"
  }
  set lef [file join $lef_dir [[$master getLib] getName].lef]
  set pins {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend pins $mterm
    }
  }
  if {[llength $pins] != 1} {
    error "block: $lef gives $diode [llength $pins] pins besides power and ground, where the diode needs one"
  }
  set pin [lindex $pins 0]
  set name [$pin getName]
  if {[$pin getIoType] ne "INPUT"} {
    error "block: $lef gives $diode's pin $name the direction [$pin getIoType], where the diode needs INPUT"
  }
  lassign [dict get [antenna_areas $master] $name] gate diffusion
  if {$diffusion <= 0} {
    error "block: $lef gives $diode's pin $name no antenna diffusion area"
  }
}
