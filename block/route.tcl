# UPCLAT routed block

# Settings, each of which an environment variable can override
proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set design upclat_block
set verilog [setting UPCLAT_BLOCK_VERILOG block/upclat_block.v]
set lef_folder [setting UPCLAT_BLOCK_LEF lef]
set gds_folder [setting UPCLAT_BLOCK_GDS build/gds]
set output [setting UPCLAT_BLOCK_OUTPUT build/block]
set top_layer [setting UPCLAT_BLOCK_TOP_LAYER Metal5]
set route_iterations [setting UPCLAT_BLOCK_ROUTE_ITERATIONS 64]
set python [setting PYTHON python3]
set pdk_root [setting PDK_ROOT /opt/pdk]
set tech_lef $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set cells {upclat_buf_1 upclat_latch_1 upclat_dff_1 upclat_div2_1 upclat_and2_1 upclat_xor2_1 upclat_mux2_1 upclat_rx_1
  upclat_tail_1 upclat_bias_1 upclat_spacer_1 upclat_endcap_tie upclat_endcap}

# Floorplan in sites and tracks
set site_width 0.48
set row_height 10.08
set track_pitch 0.42
set rows 6
set row_sites 160
set margin_sites 10
set margin_tracks 24

# Power grid
set band_width 1.00
set strap_width 2.00
set strap_pitch 20.16
set strap_offset 4.80

set started [clock milliseconds]

# Global placement of so few cells took 12 s on eight threads against none on four, so use at most four
set_thread_count [setting UPCLAT_BLOCK_THREADS [expr {min([exec nproc], 4)}]]

proc elapsed {since} {
  return [format "%.1f s" [expr {([clock milliseconds] - $since) / 1000.0}]]
}

proc fail {message} {
  puts stderr "block: FAILED: $message"
  exit 1
}

# Run one step, print its progress and stop the build on its first error
proc step {name body} {
  puts "block: $name"
  set start [clock milliseconds]
  if {[catch {uplevel 1 $body} message]} {
    fail "$name: $message"
  }
  puts "block: $name done, [elapsed $start]"
}

proc need_file {path what} {
  if {![file isfile $path]} {
    fail "$what $path is missing"
  }
}

proc block {} {
  return [ord::get_db_block]
}

proc instances_of {master} {
  set found {}
  foreach instance [[block] getInsts] {
    if {[[$instance getMaster] getName] eq $master} {
      lappend found $instance
    }
  }
  return $found
}

# Remove the last build's results, so that a failed build leaves none behind
step "clear $output" {
  file mkdir $output
  foreach suffix {odb def gds drc} {
    file delete -force $output/$design.$suffix
  }
}

step "read the LEF" {
  need_file $tech_lef "the kit's technology LEF"
  need_file $lef_folder/CmlSite.lef "the site LEF"
  foreach cell $cells {
    need_file $lef_folder/$cell.lef "the LEF of $cell"
  }
  read_lef $tech_lef
  read_lef $lef_folder/CmlSite.lef
  foreach cell $cells {
    read_lef $lef_folder/$cell.lef
  }
}

step "read $verilog" {
  need_file $verilog "the block's Verilog"
  set handle [open $verilog]
  set lines [split [read $handle] "\n"]
  close $handle

  # Name the first cell that no LEF defines, since link_design only reports its error code
  set number 0
  foreach line $lines {
    incr number
    if {[regexp {^\s*([A-Za-z_]\w*)\s+([A-Za-z_\\]\S*)\s*\(} $line -> master instance]
        && $master ni {module input output inout wire assign}} {
      if {[[ord::get_db] findMaster $master] eq "NULL"} {
        fail "$verilog line $number: cell $master of instance $instance has no LEF (read: [join $cells {, }])"
      }
    }
  }
  read_verilog $verilog
  link_design $design
}

# Rows of CmlSite, with margins on the track grids for the pins
step "floorplan" {
  set core_left [expr {$margin_sites * $site_width}]
  set core_bottom [expr {$margin_tracks * $track_pitch}]
  set core_right [expr {$core_left + $row_sites * $site_width}]
  set core_top [expr {$core_bottom + $rows * $row_height}]
  initialize_floorplan -site CmlSite \
    -die_area [list 0 0 [expr {$core_right + $core_left}] [expr {$core_top + $core_bottom}]] \
    -core_area [list $core_left $core_bottom $core_right $core_top]

  # Offset the vertical tracks by half a site so that they meet the pins
  make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
  set core_width [format %.2f [expr {$core_right - $core_left}]]
  set core_height [format %.2f [expr {$core_top - $core_bottom}]]
  puts "block: $rows rows of $row_sites sites, core $core_width by $core_height um"
}

step "place the end caps" {
  place_endcaps -left_edge upclat_endcap_tie -right_edge upclat_endcap
}

# VNW and VSUB join the rails in each row's tying end cap
step "connect the supplies" {
  add_global_connection -net VDD -pin_pattern {^(VDD|VNW)$} -power
  add_global_connection -net VSS -pin_pattern {^(VSS|VSUB)$} -ground
  global_connect
}

# Metal3 followpins on the supply bands and Metal4 straps, joined by Via3 alone
step "power grid" {
  set_voltage_domain -power VDD -ground VSS
  define_pdn_grid -name grid -voltage_domains Core -pins Metal4
  add_pdn_stripe -grid grid -layer Metal3 -width $band_width -followpins
  add_pdn_stripe -grid grid -layer Metal4 -width $strap_width -pitch $strap_pitch -offset $strap_offset
  add_pdn_connect -grid grid -layers {Metal3 Metal4}
  pdngen
}

step "place the pins" {
  place_pins -hor_layers Metal3 -ver_layers Metal4
}

step "place the cells" {
  global_placement -density 0.75
  detailed_placement
  check_placement -verbose
}

# Fill every gap, so that each row's rails, bands, rings and bias track are unbroken
step "place the spacers" {
  filler_placement upclat_spacer_1
  check_placement -verbose
  set vbn [[block] findNet VBN]
  if {$vbn eq "NULL"} {
    error "the Verilog has no net VBN"
  }
  foreach master {upclat_spacer_1 upclat_endcap_tie upclat_endcap} {
    foreach instance [instances_of $master] {
      [$instance findITerm VBN] connect $vbn
    }
  }
  global_connect
  puts "block: [llength [instances_of upclat_spacer_1]] spacers; VBN has [llength [$vbn getITerms]] pins"
}

# The detailed router takes abutted pins for separate targets and fails its connectivity check on the bias
# tracks, and the global router gives the end caps' pins no guide. So VBN is routed from one pin in each row,
# a logic cell's where the row has one, and the row's other VBN pins join the net again after routing, through
# the track that they abut.
step "pick one VBN pin in each row" {
  set vbn [[block] findNet VBN]
  set chosen [dict create]
  foreach iterm [$vbn getITerms] {
    set instance [$iterm getInst]
    lassign [$instance getLocation] x row
    set kind [lsearch {upclat_spacer_1 upclat_endcap_tie upclat_endcap} [[$instance getMaster] getName]]
    set rank [expr {($kind + 1) * 1e9 + $x}]
    if {![dict exists $chosen $row] || [lindex [dict get $chosen $row] 0] > $rank} {
      dict set chosen $row [list $rank $iterm]
    }
  }
  set routed {}
  dict for {row entry} $chosen {
    lappend routed [lindex $entry 1]
  }
  set set_aside {}
  foreach iterm [$vbn getITerms] {
    if {$iterm ni $routed} {
      lappend set_aside $iterm
      $iterm disconnect
    }
  }
  set names {}
  foreach iterm $routed {
    lappend names [[$iterm getInst] getName]
  }
  puts "block: VBN routed from [join [lsort $names] {, }]; [llength $set_aside] pins set aside"
}

step "global route" {
  set_routing_layers -signal Metal2-$top_layer
  global_route -verbose
}

step "detailed route" {
  set report $output/$design.drc
  detailed_route -output_drc $report -droute_end_iter $route_iterations -verbose 1

  # Count the violations both ways, so that a report that did not come out is no pass
  if {![file exists $report]} {
    error "the router wrote no violation report $report"
  }
  set handle [open $report]
  set listed [regexp -all -line {^\s*violation type:} [read $handle]]
  close $handle
  set violations [expr {max($listed, [drt::detailed_route_num_drvs])}]
  if {$violations > 0} {
    error "the router left $violations violations, listed in $report"
  }
  puts "block: no violation"
}

step "join the rest of each bias track to VBN" {
  set vbn [[block] findNet VBN]
  foreach iterm $set_aside {
    $iterm connect $vbn
  }
  puts "block: VBN has [llength [$vbn getITerms]] pins"
}

step "write the database" {
  write_db $output/$design.odb.part
  file rename -force $output/$design.odb.part $output/$design.odb
  write_def $output/$design.def.part
  file rename -force $output/$design.def.part $output/$design.def
}

step "stream the GDS" {
  set arguments [list --def $output/$design.def --top $design --output $output/$design.gds --tech-lef $tech_lef \
                   --lef $lef_folder/CmlSite.lef]
  foreach cell $cells {
    need_file $gds_folder/$cell.gds "the GDS of $cell"
    lappend arguments --lef $lef_folder/$cell.lef --gds $gds_folder/$cell.gds
  }
  if {[catch {exec $python block/stream_gds.py {*}$arguments >@stdout 2>@stderr}]} {
    error "block/stream_gds.py failed"
  }
}

puts "block: $design built in [elapsed $started]"
