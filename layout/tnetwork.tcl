# T-network feedback capacitor

# Core map, north row first: f Cf (bottom plate on in), 2 C2 (on out), 1 C1 (on vss)
set core {
    11111111111
    11111111111
    111fffff111
    11111111111
    11122222111
    11111111111
    11122222111
    11111111111
    111fffff111
    11111111111
    11111111111
}
set size 11
set pitch 2.59
set ring 3.28
set plate 1.175
set pad 0.82

# Cf rows leave west and C2 rows east, counted from the south
set in_rows {2 8}
set in_column 3
set out_rows {4 6}
set out_column 7

# Switch row below the array
set switch_y -8.0
set bus_y -11.0
set bottom -12.5
set reset_x 1.85
set gain_x 25.85
set dummy_step 1.85

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a 0.2 um via between two metals with a square of both metals around it
proc via {cut lower upper x y {metal 0.3}} {
    set half [expr {$metal / 2.0}]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
}

proc center {index} {
    global pitch
    return [expr {$index * $pitch}]
}

proc net_at {column row} {
    global core size
    if {$column < 0 || $row < 0 || $column >= $size || $row >= $size} {
        return ""
    }
    return [string index [lindex $core [expr {$size - 1 - $row}]] $column]
}

# Start from an empty folder, since load reopens a saved cell
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
drc off
load tnetwork
box values 0 0 0 0

# Generate the unit capacitor and the switches
puts "tnetwork: generating devices"
# wmin and lmin keep the 1.15 um unit, and cap_surround 0 gives it a TopVia1.
set unit_par [dict merge [sg13g2::cap_cmim_defaults] {w 1.15 l 1.15 wmin 1.15 lmin 1.15 cap_surround 0}]
# One contact and a short Metal2 strip on each side keep the reset switch's drain-to-source
# coupling at 0.04 fF instead of 0.12 fF with the default full strips.
set switch_par [dict merge [sg13g2::sg13_hv_nmos_defaults] {w 1.0 l 0.45 nf 1 guard 1 diffcov 30 viasrc 30 viadrn 30}]
set dummy_par [dict merge [sg13g2::sg13_hv_nmos_defaults] {w 0.5 l 0.45 nf 1 guard 1 diffcov 30 viasrc 30 viadrn 30}]
set devices {}
foreach {kind par} [list cap_cmim $unit_par sg13_hv_nmos $switch_par sg13_hv_nmos $dummy_par] {
    set instance [magic::gencell_create $kind sg13g2 $par]
    lappend devices [instance list celldef $instance]
    select cell $instance
    delete
}
lassign $devices unit switch dummy
select clear

# Place the core units
puts "tnetwork: placing the core and the dummy ring"
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        place $unit [expr {[center $column] - $plate}] [expr {[center $row] - $plate}]
    }
}

# Place the vss dummy ring
# The ring sits 3.28 um from the core so that its TopMetal1 keeps 1.64 um from the t sheet
# (TM1.b). Two south units are left out where t leaves the array.
set low [expr {-$ring}]
set high [expr {[center [expr {$size - 1}]] + $ring}]
set ring_units {}
for {set index 0} {$index < $size} {incr index} {
    lappend ring_units [center $index] $high $low [center $index] $high [center $index]
    if {$index < $size - 2} {
        lappend ring_units [center $index] $low
    }
}
lappend ring_units $low $low $low $high $high $low $high $high
foreach {x y} $ring_units {
    place $unit [expr {$x - $plate}] [expr {$y - $plate}]
}

# Write the unit map for the layout picture, each unit's role and its MIM square
set half_unit 0.575
set map [open tnetwork.units w]
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set role [dict get {f Cf 2 C2 1 C1} [net_at $column $row]]
        puts $map [format "%s %.3f %.3f %.3f %.3f" $role [expr {[center $column] - $half_unit}] \
            [expr {[center $row] - $half_unit}] [expr {[center $column] + $half_unit}] [expr {[center $row] + $half_unit}]]
    }
}
foreach {x y} $ring_units {
    puts $map [format "dummy %.3f %.3f %.3f %.3f" [expr {$x - $half_unit}] [expr {$y - $half_unit}] \
        [expr {$x + $half_unit}] [expr {$y + $half_unit}]]
}
close $map

# Bridge neighbouring bottom plates of the same net on Metal5
puts "tnetwork: wiring"
set gap [expr {$pitch - 2 * $plate}]
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set net [net_at $column $row]
        set x [center $column]
        set y [center $row]
        if {[net_at [expr {$column + 1}] $row] eq $net} {
            rect m5 [expr {$x + $plate}] [expr {$y - 0.5}] [expr {$x + $plate + $gap}] [expr {$y + 0.5}]
        }
        if {[net_at $column [expr {$row + 1}]] eq $net} {
            rect m5 [expr {$x - 0.5}] [expr {$y + $plate}] [expr {$x + 0.5}] [expr {$y + $plate + $gap}]
        }
    }
}

# Join the ring plates and tie the ring's top plates to them
set outer_low [expr {$low - $plate}]
set outer_high [expr {$high + $plate}]
set gap_west [expr {[center [expr {$size - 3}]] + $plate}]
rect m5 $outer_low $outer_low [expr {$low + $plate}] $outer_high
rect m5 [expr {$high - $plate}] $outer_low $outer_high $outer_high
rect m5 $outer_low [expr {$high - $plate}] $outer_high $outer_high
rect m5 $outer_low $outer_low $gap_west [expr {$low + $plate}]
rect m6 [expr {$low - $pad}] [expr {$low - $pad}] [expr {$low + $pad}] [expr {$high + $pad}]
rect m6 [expr {$high - $pad}] [expr {$low - $pad}] [expr {$high + $pad}] [expr {$high + $pad}]
rect m6 [expr {$low - $pad}] [expr {$high - $pad}] [expr {$high + $pad}] [expr {$high + $pad}]
rect m6 [expr {$low - $pad}] [expr {$low - $pad}] [expr {[center [expr {$size - 3}]] + $pad}] [expr {$low + $pad}]
set corner_gap [expr {$ring / 2.0}]
foreach {x y} [list [expr {-$corner_gap}] $low $low [expr {-$corner_gap}] \
                   [expr {-$corner_gap}] $high $low [expr {$high - $corner_gap}] \
                   [expr {$high - $corner_gap}] $high $high [expr {$high - $corner_gap}] \
                   $high [expr {-$corner_gap}]] {
    box values [um [expr {$x - 0.31}]] [um [expr {$y - 0.31}]] [um [expr {$x + 0.31}]] [um [expr {$y + 0.31}]]
    paint via5
}

# Tie the core's C1 plates to the ring
set last [expr {$size - 1}]
foreach index {1 5 9} {
    set c [center $index]
    rect m5 [expr {$c - 0.5}] [expr {[center $last] + $plate}] [expr {$c + 0.5}] [expr {$high - $plate}]
    rect m5 [expr {$low + $plate}] [expr {$c - 0.5}] [expr {-$plate}] [expr {$c + 0.5}]
    rect m5 [expr {[center $last] + $plate}] [expr {$c - 0.5}] [expr {$high - $plate}] [expr {$c + 0.5}]
}
foreach index {1 5} {
    set c [center $index]
    rect m5 [expr {$c - 0.5}] [expr {$low + $plate}] [expr {$c + 0.5}] [expr {-$plate}]
}

# Cover the core with the t sheet, with a tab down through the ring gap
set sheet_high [expr {[center $last] + $pad}]
rect m6 [expr {-$pad}] [expr {-$pad}] $sheet_high $sheet_high
set tab_west 23.4
set tab_east 26.5
rect m6 $tab_west -5.0 $tab_east [expr {-$pad}]
rect m5 22.8 -5.0 $tab_east -2.9
foreach x {24.3 25.6} {
    box values [um [expr {$x - 0.31}]] [um -3.9] [um [expr {$x + 0.31}]] [um -3.28]
    paint via5
}

# Name t on the sheet, so that benches can probe it in the extracted netlist
box values 10um 10um 11um 11um
label t c m6

# Take in from each Cf row west to a spine under the west ring
set in_x $low
foreach row $in_rows {
    set y [center $row]
    set via_x [expr {[center $in_column] - 0.875}]
    via via4 m4 m5 $via_x $y
    rect m4 [expr {$in_x - 0.15}] [expr {$y - 0.15}] [expr {$via_x + 0.15}] [expr {$y + 0.15}]
}
rect m4 [expr {$in_x - 0.15}] [expr {$switch_y - 0.15}] [expr {$in_x + 0.15}] [expr {[center [lindex $in_rows end]] + 0.15}]

# Take out from each C2 row east to a spine under the east ring
set out_x $high
foreach row $out_rows {
    set y [center $row]
    set via_x [expr {[center $out_column] + 0.875}]
    via via4 m4 m5 $via_x $y
    rect m4 [expr {$via_x - 0.15}] [expr {$y - 0.15}] [expr {$out_x + 0.15}] [expr {$y + 0.15}]
}
rect m4 [expr {$out_x - 0.15}] [expr {$bus_y - 0.15}] [expr {$out_x + 0.15}] [expr {[center [lindex $out_rows end]] + 0.15}]

# Place the switches and their dummies
# Each pair abuts on its FIXED_BBOX, so the two guard rings share a side.
set dummy_x [expr {$reset_x - $dummy_step}]
set gain_dummy_x [expr {$gain_x - $dummy_step}]
place $dummy [expr {$dummy_x - 0.925}] [expr {$switch_y - 0.84}]
place $switch [expr {$reset_x - 0.925}] [expr {$switch_y - 1.09}]
place $dummy [expr {$gain_dummy_x - 0.925}] [expr {$switch_y - 0.84}]
place $switch [expr {$gain_x - 0.925}] [expr {$switch_y - 1.09}]

# Grow the one-contact Metal1 pads and the unused north gate pads to the area rules (M1.d, M2.d)
foreach {x pad_y} [list $dummy_x 0.325 $reset_x 0.575 $gain_dummy_x 0.325 $gain_x 0.575] {
    foreach side {-0.415 0.415} {
        rect m1 [expr {$x + $side - 0.15}] [expr {$switch_y - 0.17}] [expr {$x + $side + 0.15}] [expr {$switch_y + 0.17}]
    }
    rect m2 [expr {$x - 0.115}] [expr {$switch_y + $pad_y}] [expr {$x + 0.115}] [expr {$switch_y + $pad_y + 0.7}]
}

# Strap in across the reset dummy to the reset drain, and t across the gain dummy to the gain drain
# The straps run on Metal2 through each pair's middle, so in and out meet only end to end
# across the reset gate.
foreach {x drain_x} [list $dummy_x $reset_x $gain_dummy_x $gain_x] {
    rect m2 [expr {$x - 1.2}] [expr {$switch_y - 0.1}] [expr {$drain_x - 0.315}] [expr {$switch_y + 0.1}]
    via via2 m2 m3 [expr {$x - 1.05}] $switch_y 0.4
    via via3 m3 m4 [expr {$x - 1.05}] $switch_y 0.4
}
rect m4 [expr {$in_x - 0.15}] [expr {$switch_y - 0.15}] [expr {$dummy_x - 0.9}] [expr {$switch_y + 0.15}]
set t_x [expr {$gain_dummy_x - 1.05}]
via via4 m4 m5 $t_x -4.6
rect m4 [expr {$t_x - 0.15}] $switch_y [expr {$t_x + 0.15}] -4.6

# Run out from both switch sources east, then down to the bus below the switch row
foreach x [list $reset_x $gain_x] {
    set drop_x [expr {$x + 1.15}]
    rect m2 [expr {$x + 0.315}] [expr {$switch_y - 0.1}] [expr {$drop_x + 0.1}] [expr {$switch_y + 0.1}]
    rect m2 [expr {$drop_x - 0.1}] [expr {$bus_y - 0.15}] [expr {$drop_x + 0.1}] [expr {$switch_y + 0.1}]
    via via2 m2 m3 $drop_x $bus_y 0.4
    via via3 m3 m4 $drop_x $bus_y 0.4
}
rect m4 [expr {$reset_x + 1.0}] [expr {$bus_y - 0.15}] [expr {$outer_high}] [expr {$bus_y + 0.15}]

# Tie the guard rings to the vss ring
foreach {x ring_x ring_y} [list 5.18 [expr {$reset_x + 0.925}] [expr {$switch_y + 1.09}] \
                                21.5 [expr {$gain_dummy_x - 0.925}] $switch_y] {
    rect m5 [expr {$x - 0.5}] -6.0 [expr {$x + 0.5}] [expr {$low - $plate}]
    via via4 m4 m5 $x -5.7 0.4
    via via3 m3 m4 $x -5.7 0.4
    via via2 m2 m3 $x -5.7 0.4
    via via1 m1 m2 $x -5.7 0.4
    rect m1 [expr {$x - 0.15}] [expr {$ring_y - 0.08}] [expr {$x + 0.15}] -5.7
    rect m1 [expr {min($x, $ring_x) - 0.08}] [expr {$ring_y - 0.08}] [expr {max($x, $ring_x) + 0.08}] [expr {$ring_y + 0.08}]
}

# Take the gates down to the south edge
foreach {name x pad_y} [list rst_b $dummy_x -0.615 rst $reset_x -0.865 \
                             gain_b $gain_dummy_x -0.615 gain $gain_x -0.865] {
    rect m2 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$switch_y + $pad_y + 0.1}]
    pin $name m2 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$bottom + 0.3}]
}

# Label the ports
pin in m4 $outer_low [expr {$switch_y - 0.15}] [expr {$in_x + 0.15}] [expr {$switch_y + 0.15}]
pin out m4 [expr {$out_x - 0.15}] [expr {$bus_y - 0.15}] $outer_high [expr {$bus_y + 0.15}]
pin vss m5 2.0 [expr {$low - 0.5}] 3.0 [expr {$low + 0.5}]

# Write the GDS
select top cell
gds write tnetwork.gds
puts "tnetwork: wrote tnetwork.gds"
quit -noprompt
