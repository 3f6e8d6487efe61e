# cinder-carry test die in plain OpenROAD (issue 8): pad ring (ICeWall), a block of kit rows (3.78 um,
# CoreSite) under a block of our rows (7.56 um, cc_site), our taps in columns in our rows, power grid,
# place, route, fill, write. Called by flow/die/die.py, which pre-checks the inputs and runs the merge,
# seal ring, metal fill, DRC, LVS and simulation; every input comes from the environment, every output
# goes to $FLOW_OUT.
proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
proc step {name} { puts "FLOW-STEP $name [clock milliseconds]" }

set out      $::env(FLOW_OUT)
set top      $::env(FLOW_TOP)
set netlist  $::env(FLOW_NETLIST)
set lefs     $::env(FLOW_LEFS)
set libs     $::env(FLOW_LIBS)
set pad_tcl  $::env(FLOW_PADS)
set threads  [env_or FLOW_THREADS 3]
# die edge (um, square); pads: IO_LENGTH 180, bond pad 70 outside each pad, seal ring band 70 outside
# that (the ORFS platform's numbers: IO_BONDPAD_SIZE, IO_SEALRING_OFFSET)
set die        [env_or FLOW_DIE 1000]
set io_offset  140
# rows: kit rows (CoreSite, 3.78) at the bottom, our rows (cc_site, 7.56) above; the width is
# $tap_spans spans of $tap_pitch sites plus one tap, as in flow/block.tcl
set kit_rows   [env_or FLOW_KIT_ROWS 60]
set our_rows   [env_or FLOW_OUR_ROWS 4]
# the kit rows are wider than ours (which end on a tap column) and fill most of the core: their spare
# room gets kit decap cells (35 % GatPoly) instead of the seal-to-pad fill's 23 %: with 12 kit rows as
# wide as ours the die measured 14.76 % GatPoly against GFil.g's 15 % minimum
set kit_w      [env_or FLOW_KIT_WIDTH 300]
# an empty band of $gap_rows kit-row heights between the two blocks: where a kit row's VSS rail and
# our first row's VSS rail coincided, the kit cells' substrate-tie contacts and our taps' tie contacts
# sat on one line 0.08 um apart (Cnt.b), and our 0.48 um rail came within 0.20 um of kit Metal1 (M1.e,
# measured on the first die)
set gap_rows   [env_or FLOW_GAP_ROWS 1]
set tap_pitch  [env_or FLOW_TAP_PITCH_SITES 72]
set tap_spans  [env_or FLOW_TAP_SPANS 6]
set_thread_count $threads
file mkdir $out

step read
foreach lef $lefs { read_lef $lef }
foreach lib $libs { read_liberty $lib }
read_verilog $netlist
link_design $top

# Physical only; and kit cells the flow must not pick on its own (no repair, no CTS: nothing is
# inserted, the netlist is placed as written).
set_dont_use [get_lib_cells */cc_tap]
set_dont_use [get_lib_cells */cc_fill_*]

step floorplan
set site_w  0.48
set kit_h   3.78
set our_h   7.56
if {$kit_rows % 2} { error "FLOW_KIT_ROWS must be even: the kit block must end on a VSS rail under our first row" }
set our_w   [expr {($tap_spans * $tap_pitch + 2) * $site_w}]
set kit_sites [expr {int($kit_w / $site_w)}]
set core_w  [expr {max($our_w, $kit_sites * $site_w)}]
set core_h  [expr {($kit_rows + $gap_rows) * $kit_h + $our_rows * $our_h}]
# lower left on the site grid (x) and on whole 7.56 um periods (y) from the die origin, so that every
# row and the Metal1/Metal2 tracks fall on the cells' pin landings
set x0 [expr {round(($die - $core_w) / 2.0 / $site_w) * $site_w}]
set y0 [expr {round(($die - $core_h) / 2.0 / $our_h) * $our_h}]
initialize_floorplan -site CoreSite -die_area [list 0 0 $die $die] \
  -core_area [list $x0 $y0 [expr {$x0 + $core_w}] [expr {$y0 + $core_h}]]
set block [ord::get_db_block]
set dbu [$block getDefUnits]
foreach row [$block getRows] { odb::dbRow_destroy $row }
set tech [ord::get_db_tech]
set lib_kit ""; set lib_our ""
foreach lib [[ord::get_db] getLibs] {
  if {[$lib findSite CoreSite] ne "NULL"} { set kit_site [$lib findSite CoreSite] }
  if {[$lib findSite cc_site] ne "NULL"} { set our_site [$lib findSite cc_site] }
}
set nsites [expr {round($our_w / $site_w)}]
set sw [expr {round($site_w * $dbu)}]
set X0 [expr {round($x0 * $dbu)}]
set Y0 [expr {round($y0 * $dbu)}]
set y $Y0
# kit rows: R0 (VSS below), MX (VDD below), ...: an even count ends on VSS
for {set r 0} {$r < $kit_rows} {incr r} {
  set orient [expr {$r % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block "KROW_$r" $kit_site $X0 $y $orient HORIZONTAL $kit_sites $sw
  incr y [expr {round($kit_h * $dbu)}]
}
# our rows: R0 (VSS below) first, above the gap
incr y [expr {round($gap_rows * $kit_h * $dbu)}]
for {set r 0} {$r < $our_rows} {incr r} {
  set orient [expr {$r % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block "CROW_$r" $our_site $X0 $y $orient HORIZONTAL $nsites $sw
  incr y [expr {round($our_h * $dbu)}]
}
puts "FLOW-INFO rows: $kit_rows kit rows, a gap of $gap_rows, $our_rows cc rows; kit rows $kit_sites sites, ours $nsites sites, at ($x0, $y0), [expr {$core_w}] x [expr {$core_h}] um"
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

step pads
# supplies first, so that connect_by_abutment joins the pad ring to these nets (as the platform's pad.tcl)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDD -pin_pattern {^vdd$} -power
add_global_connection -net VSS -pin_pattern {^vss$} -ground
add_global_connection -net IOVDD -pin_pattern {^iovdd$} -power
add_global_connection -net IOVSS -pin_pattern {^iovss$} -ground
global_connect
source $pad_tcl
make_fake_io_site -name IOLibSite -width 1 -height 180
make_fake_io_site -name IOLibCSite -width 180 -height 180
make_io_sites -horizontal_site IOLibSite -vertical_site IOLibSite -corner_site IOLibCSite -offset $io_offset
foreach side {IO_SOUTH IO_EAST IO_NORTH IO_WEST} { place_pads -row $side $pads($side) }
place_corners sg13g2_Corner
foreach side {IO_NORTH IO_EAST IO_SOUTH IO_WEST} {
  place_io_fill -row $side sg13g2_Filler10000 sg13g2_Filler4000 sg13g2_Filler2000 sg13g2_Filler1000 \
    sg13g2_Filler400 sg13g2_Filler200
}
connect_by_abutment
place_bondpad -bond bondpad_70x70 sg13g2_IOPad* -offset {5.0 -70.0}
remove_io_rows

step taps
set tap_master [[ord::get_db] findMaster cc_tap]
set ntap 0
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "cc_site"} { continue }
  set o [$row getOrigin]
  for {set k 0} {$k <= $tap_spans} {incr k} {
    set inst [odb::dbInst_create $block $tap_master "TAP_[$row getName]_C$k"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[lindex $o 0] + $k * $tap_pitch * $sw}] [lindex $o 1]
    $inst setPlacementStatus FIRM
    incr ntap
  }
}
puts "FLOW-INFO taps $ntap"

step pdn
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
# Metal1 followpins 0.44 wide (the kit's rail; inside our 0.48 rails), Metal4 straps 0.6 wide on the
# tap columns (VDD, VSS, ...; the via stacks land in the taps, as in the block), a core ring on
# Metal5 (horizontal) / TopMetal1 (vertical) that the straps reach and that connects to the pads.
set strap_w 0.6
set col_pitch [expr {$tap_pitch * $site_w}]
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_ring -grid grid -layers {Metal5 TopMetal1} -widths {5.0} -spacings {2.0} -core_offsets {6.0} \
  -connect_to_pads
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width $strap_w -pitch [expr {2 * $col_pitch}] \
  -spacing [expr {$col_pitch - $strap_w}] -offset [expr {[$tap_master getWidth] / 2.0 / $dbu}] \
  -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
add_pdn_connect -grid grid -layers {Metal5 TopMetal1}
pdngen

step place
set_routing_layers -signal [env_or FLOW_ROUTE_LAYERS Metal2-Metal4]
global_placement -density [env_or FLOW_DENSITY 0.6] -skip_io
detailed_placement
check_placement -verbose
write_def $out/place.def

step groute
global_route -allow_congestion -verbose
step droute
detailed_route -output_drc $out/droute_drc.rpt -droute_end_iter [env_or FLOW_DROUTE_ITERS 64] -verbose 1

step fill
filler_placement {cc_fill_8 cc_fill_4 cc_fill_2 cc_fill_1 sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
global_connect
check_placement -verbose

step write
write_def $out/$top.def
write_verilog $out/$top.v
if {[info exists ::env(FLOW_CDLS)]} {
  write_cdl -include_fillers -masters $::env(FLOW_CDLS) $out/$top.cdl
}
write_db $out/$top.odb
report_design_area
set fh [open $out/stats.txt w]
foreach inst [$block getInsts] {
  puts $fh "INST [[$inst getMaster] getName] [[$inst getMaster] getWidth] [[$inst getMaster] getHeight] [$inst getName]"
}
set core [$block getCoreArea]
set d [$block getDieArea]
puts $fh "CORE [$core xMin] [$core yMin] [$core xMax] [$core yMax] $dbu"
puts $fh "DIE [$d xMin] [$d yMin] [$d xMax] [$d yMax] $dbu"
# pad pins the driver labels for LVS: each signal pad's `pad` pin (at the bond pad) with its net
foreach inst [$block getInsts] {
  if {![string match sg13g2_IOPad* [[$inst getMaster] getName]]} { continue }
  foreach it [$inst getITerms] {
    set n [$it getNet]
    if {$n eq "NULL"} { continue }
    set bb [$it getBBox]
    puts $fh "PIN [$inst getName] [[$it getMTerm] getName] [$n getName] [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]"
  }
}
# one Metal4 strap of each core supply, where the driver labels VDD and VSS for the core LVS
foreach name {VDD VSS} {
  set net [$block findNet $name]
  set done 0
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if {!$done && ![$w isVia] && [[$w getTechLayer] getName] eq "Metal4"} {
        puts $fh "SUPPLY $name Metal4 [$w xMin] [$w yMin] [$w xMax] [$w yMax]"
        set done 1
      }
    }
  }
}
close $fh
step done
