# ---------------------------------------------------------------------------------------------------------------
# flow.tcl                              place and route of the WOKS block
# ---------------------------------------------------------------------------------------------------------------

# -- inputs -----------------------------------------------------------------------------------------------------

foreach name {BLOCK_OUT BLOCK_NETLIST BLOCK_TOP PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "flow.tcl: $name is not set"
        exit 2
    }
}
set out     $::env(BLOCK_OUT)
set netlist $::env(BLOCK_NETLIST)
set top     $::env(BLOCK_TOP)
set techlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
file mkdir $out

set site          woks3v3
set tap           TAP
set fillers       {FILL4 FILL1}
set signal_layers met1-met4

# The flow places its own taps, every 62 sites (29.76 um) from the row start and at the row end, so that exactly 57
# sites lie between two TAPs, the widest cell the template allows. Magic measures LU.2 and LU.3 from the centre of a
# tap licon (15 um), and no point of a segment is then more than 14.88 um from one. A pitch of 63 sites left the
# n diffusion in the middle of each segment 15.12 um from the p tap licons of stage 3 (LU.2). tapcell is not used.
# It rounds its in-row pitch down to whole TAP widths (28.80 um, 55-site segments) and staggers its taps from row to
# row, and a probe block of mostly MAJ3_1 failed detailed placement (DPL-0036) at 66 % logic use with 6 to 9 sites
# left at each row end.
set tap_pitch 62

set_thread_count 2

# -- libraries and netlist --------------------------------------------------------------------------------------

read_lef $techlef
read_lef lef/$site.lef
foreach lef [lsort [glob lef/*.lef]] {
    if {[file tail $lef] ne "$site.lef"} {
        read_lef $lef
    }
}
read_verilog $netlist
link_design $top

# -- floorplan --------------------------------------------------------------------------------------------------

# The core is sized with the taps counted, because in a block this small they take as much area as the logic.
# A row of k segments is 29.76 k + 2.40 um wide and holds k + 1 taps, so the whole-number k that keeps cells and
# taps under the density is worked out for every row count, and the squarest core is kept.
set row_height 4.07
set site_width 0.48
set tap_sites  5
set density    0.45

set tap_width     [expr {$tap_sites * $site_width}]
set pitch_width   [expr {$tap_pitch * $site_width}]
set segment_sites [expr {$tap_pitch - $tap_sites}]

set logic_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set logic_area [expr {$logic_area + [$master getWidth] * double([$master getHeight]) / 1e6}]
}

set best_rows     0
set best_segments 0
for {set rows 1} {$rows <= 100} {incr rows} {
    set segments [expr {max(1, int(ceil(($logic_area / ($rows * $row_height) + $tap_width * (1 - $density))
                                        / ($density * $pitch_width - $tap_width))))}]
    set width [expr {$segments * $pitch_width + $tap_width}]
    if {$best_rows == 0 || abs($width - $rows * $row_height)
                           < abs($best_segments * $pitch_width + $tap_width - $best_rows * $row_height)} {
        set best_rows     $rows
        set best_segments $segments
    }
}

# Margins are whole sites across and whole rows up, so the tracks, counted from the die corner, fall on the pin
# lines of every placed cell. The floorplan snaps a core corner to the row grid anyway.
set row_sites [expr {$best_segments * $tap_pitch + $tap_sites}]
set margin_x  [expr {4 * $site_width}]
set margin_y  $row_height
set core_x    [format %.3f [expr {$row_sites * $site_width}]]
set core_y    [format %.3f [expr {$best_rows * $row_height}]]
initialize_floorplan -site $site \
    -die_area  [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_x}] [expr {$margin_y + $core_y}]]

# A row one site short would move the last TAP off the row end.
set block_rows [[ord::get_db_block] getRows]
if {[llength $block_rows] != $best_rows} {
    puts stderr "flow.tcl: the floorplan holds [llength $block_rows] rows, expected $best_rows"
    exit 1
}
foreach row $block_rows {
    if {[$row getSiteCount] != $row_sites} {
        puts stderr "flow.tcl: [$row getName] holds [$row getSiteCount] sites, expected $row_sites"
        exit 1
    }
}

# -- tracks -----------------------------------------------------------------------------------------------------

make_tracks li1  -x_offset 0.24  -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.24  -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24  -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met3 -x_offset 0.24  -x_pitch 0.96 -y_offset 0.185 -y_pitch 0.74
make_tracks met4 -x_offset 0.24  -x_pitch 0.96 -y_offset 0.185 -y_pitch 0.74
make_tracks met5 -x_offset 0.24  -x_pitch 0.96 -y_offset 1.665 -y_pitch 3.33

# -- taps -------------------------------------------------------------------------------------------------------

set tap_master [[ord::get_db] findMaster $tap]
set tap_columns {}
for {set column 0} {$column <= $row_sites - $tap_sites} {incr column $tap_pitch} {
    lappend tap_columns $column
}
if {[lindex $tap_columns end] != $row_sites - $tap_sites} {
    puts stderr "flow.tcl: the last TAP stands at site [lindex $tap_columns end] of $row_sites"
    exit 1
}

foreach row $block_rows {
    lassign [$row getOrigin] row_x row_y
    set spacing [$row getSpacing]
    set number  0
    foreach column $tap_columns {
        set inst [odb::dbInst_create [ord::get_db_block] $tap_master "tap_[$row getName]_$number"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$row_x + $column * $spacing}] $row_y
        $inst setPlacementStatus LOCKED
        $inst setSourceType DIST
        incr number
    }
}

# -- fixed corners ----------------------------------------------------------------------------------------------

# Logic cells of the two rows that share the first VGND rail (ROW_1 flipped, ROW_2 upright) are fixed corner to
# corner, so the routed block always holds that junction. The placer found such pairs only by chance, and one
# placement of stage 2 had none. Every row holds its taps at the same sites, so the pairs below lie in the first
# segment of both rows (sites 5 to 62), with their junctions at sites 10, 13 and 37. Sites are counted from the
# right edge of the first TAP.
set corner_row [expr {$margin_y + $row_height}]
set corners {
    drive1_b  MX  2  0
    drive0_b  R0  5  1
    snap0     MX  8  0
    drive2_b  R0 32  1
}
if {$best_rows < 3} {
    puts stderr "flow.tcl: $best_rows rows leave no ROW_1 and ROW_2 for the fixed corners"
    exit 1
}
foreach {name orient sites above} $corners {
    set inst [[ord::get_db_block] findInst $name]
    if {$inst eq "NULL"} {
        puts stderr "flow.tcl: the netlist holds no $name for the fixed corners"
        exit 1
    }
    set width [expr {[[$inst getMaster] getWidth] / [[[$inst getMaster] getSite] getWidth]}]
    if {$sites < 0 || $sites + $width > $segment_sites} {
        puts stderr "flow.tcl: $name at site $sites runs past the first segment of $segment_sites sites"
        exit 1
    }
    set x [expr {$margin_x + $tap_width + $sites * $site_width}]
    set y [expr {$corner_row + $above * $row_height}]
    place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}

# -- power grid -------------------------------------------------------------------------------------------------

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 13.44 -offset 3.36
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# -- placement --------------------------------------------------------------------------------------------------

global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
optimize_mirroring
check_placement -verbose

# -- routing ----------------------------------------------------------------------------------------------------

set_routing_layers -signal $signal_layers
global_route -verbose
detailed_route -output_drc $out/5_route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]

# -- fill -------------------------------------------------------------------------------------------------------

filler_placement $fillers
global_connect
check_placement -verbose
check_power_grid -net VPWR
check_power_grid -net VGND

# -- results ----------------------------------------------------------------------------------------------------

write_db      $out/6_final.odb
write_def     $out/6_final.def
write_verilog $out/6_final.v

# -- report -----------------------------------------------------------------------------------------------------

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

proc microns {value} {
    global dbu
    return [format %.3f [expr {double($value) / $dbu}]]
}

set die  [$block getDieArea]
set core [$block getCoreArea]

set cell_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    if {[$master getType] ne "CORE_SPACER"} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    }
}

# one signal net a line after a header (tool net total_wl pins)
report_wire_length -net * -detailed_route -file $out/6_wire_length.txt
set table [open $out/6_wire_length.txt]
gets $table
set length 0.0
while {[gets $table line] >= 0} {
    set length [expr {$length + [lindex $line 2]}]
}
close $table

set tap_xs [lmap column $tap_columns {format %.2f [expr {$column * $site_width}]}]

set report [open $out/report.txt w]
puts $report "block               $top"
puts $report "die (um)            [microns [$die dx]] x [microns [$die dy]]"
puts $report "core (um)           [microns [$core dx]] x [microns [$core dy]]"
puts $report "rows                [llength [$block getRows]]"
puts $report "tap pitch (sites)   $tap_pitch, $segment_sites between two TAPs"
puts $report "taps in core (um)   [join $tap_xs]"
puts $report "cells and taps (%)  [format %.1f [expr {100.0 * $cell_area / ([$core dx] * double([$core dy]))}]]"
puts $report "wire length (um)    [format %.2f $length]"
puts $report "route violations    $violations"
puts $report ""
puts $report "master              count"
foreach name [lsort [dict keys $counts]] {
    puts $report [format "%-19s %d" $name [dict get $counts $name]]
}
puts $report [format "%-19s %d" total [llength [$block getInsts]]]
close $report

if {$violations != 0} {
    puts stderr "flow.tcl: $violations detailed-route violations, see $out/5_route_drc.rpt"
    exit 1
}
