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

# The gates between clk_word and the two strobe buffers are kept with their nets too. The repair once put a
# buffer between the strobe NAND2 and the sense NOR2 to speed up wl_en, and sense_start then lagged wl_en by
# 86 ps at ss_cold. The walk goes back from the buffers' inputs and stops at kept cells and registers.
proc strobe_cone {} {
  set block [ord::get_db_block]
  set kept [kept_instances]
  set cells {}
  set nets {}
  set queue {}
  foreach name {wl_en_buffer sense_buffer we_en_buffer} {
    lappend queue [[$block findInst $name] findITerm A]
  }
  while {$queue != {}} {
    set net [[lindex $queue 0] getNet]
    set queue [lrange $queue 1 end]
    if {$net == "NULL" || [lsearch -exact $nets [$net getName]] >= 0} {
      continue
    }
    set driver [$net getFirstOutput]
    if {$driver == "NULL"} {
      continue
    }
    set cell [$driver getInst]
    if {[lsearch -exact $kept [$cell getName]] >= 0 || [[$cell getMaster] isSequential]} {
      continue
    }
    lappend nets [$net getName]
    lappend cells [$cell getName]
    foreach pin [$cell getITerms] {
      if {[$pin isInputSignal]} {
        lappend queue $pin
      }
    }
  }
  if {[llength $cells] < 3} {
    error "the strobe gates between clk_word and the strobe buffers were not found (found: $cells)"
  }
  return [list $cells $nets]
}

proc keep_cells {} {
  foreach name [kept_instances] {
    set_dont_touch $name
  }
  lassign [strobe_cone] cells nets
  foreach name $cells {
    set_dont_touch $name
  }
  foreach name $nets {
    set_dont_touch [get_nets $name]
  }
}

proc release_cells {} {
  foreach name [kept_instances] {
    unset_dont_touch $name
  }
  lassign [strobe_cone] cells nets
  foreach name $cells {
    unset_dont_touch $name
  }
  foreach name $nets {
    unset_dont_touch [get_nets $name]
  }
}
