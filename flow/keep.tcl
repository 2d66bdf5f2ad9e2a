# Instances marked (* keep *) in the RTL are the sequencer's timing cells. Buffer removal and resizing
# would drop or swap them, so they stay dont_touch from the floorplan on, except while the clock tree
# is built: clock_tree_synthesis stops on a dont_touch sink when it buffers the clock in front of it.

proc kept_instances {} {
  set names {}
  foreach source $::env(KEEP_SOURCES) {
    set file [open $source]
    set text [read $file]
    close $file
    foreach {match master name} [regexp -all -inline {\(\*\s*keep\s*\*\)\s*(\w+)\s+(\w+)} $text] {
      set inst [[ord::get_db_block] findInst $name]
      if { $inst == "NULL" } {
        error "kept instance $name ($master) is missing"
      }
      if { [[$inst getMaster] getName] != $master } {
        error "kept instance $name is [[$inst getMaster] getName], not $master"
      }
      lappend names $name
    }
  }
  if { $names == {} } {
    error "no (* keep *) instance found in $::env(KEEP_SOURCES)"
  }
  return $names
}

proc keep_cells {} {
  foreach name [kept_instances] {
    set_dont_touch $name
  }
}

proc release_cells {} {
  foreach name [kept_instances] {
    unset_dont_touch $name
  }
}
