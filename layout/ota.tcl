# Folded-cascode OTA core

# Start from no saved cells, because load would reopen them and draw over them
foreach file [glob -nocomplain *.mag] { file delete $file }
drc off
load ota
cellname delete (UNNAMED)
units microns
box values 0 0 0 0

# Generate a kit device with its boundary's lower left at x y
proc device {type parameters x y} {
    set all [dict merge [sg13g2::${type}_defaults] $parameters]
    box values $x $y $x $y
    return [instance list celldef [magic::gencell_create $type sg13g2 $all]]
}

# Place another copy of a generated device
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell
}

# Fill two rows of four unit copies, the generated first unit at x y
proc place_rows {cell x y pitch row_pitch} {
    foreach row {0 1} {
        foreach i {0 1 2 3} {
            if {$row == 0 && $i == 0} { continue }
            place $cell [expr {$x + $pitch * $i}] [expr {$y + $row_pitch * $row}]
        }
    }
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a 0.2 um cut, or a stack of them, centred on x y
proc via {layers x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach layer $layers { paint $layer }
}

# Paint a square pad centred on x y
proc pad {layer x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack cuts from metal low to metal high on x y, with pads on the metals between
# The pads meet the minimum metal area (M2.d and up) that a lone cut would break.
proc stack {x y low high} {
    for {set metal $low} {$metal < $high} {incr metal} {
        via via$metal $x $y
        if {$metal > $low} { pad m$metal $x $y }
    }
}

# Paint a straight wire between two points, its ends squared off past them
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Paint a wire through a list of points
proc path {layer points {width 0.3}} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        wire $layer $x1 $y1 $x2 $y2 $width
    }
}

# Label a port on metal
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    select area label
    port make
    select clear
}

# Contact k of a device whose boundary starts at x0, with gate length l
proc contact {x0 l k} {
    return [expr {$x0 + 0.51 + ($l + 0.38) * $k}]
}

# Centre of finger j
proc finger {x0 l j} {
    return [expr {$x0 + 0.7 + $l / 2.0 + ($l + 0.38) * $j}]
}

# Tie the outer contact strip of a device row to its ring on Metal1
# side is -1 for the strip beside the west ring and 1 for the east one.
proc tie_strip {x y1 y2 side} {
    if {$side < 0} {
        rect m1 [expr {$x - 0.43}] $y1 [expr {$x - 0.05}] $y2
    } else {
        rect m1 [expr {$x + 0.05}] $y1 [expr {$x + 0.43}] $y2
    }
}

puts "ota: placing devices"

# Place the folding sinks, two rows of 16 um fingers, D A B D over D B A D
set sink [device sg13_hv_nmos {w 7.5 l 16 nf 4 guard 1 conn_gates 0 viasrc 80 viadrn 80} 0 0]
place $sink 0 8.68

# Place the input pair, two rows of twelve fingers with a dummy at each end, and the pair
# cascodes between them in the same tail well, D A B D
# The pair's vias cover 55% of each strip, enough for the buses, which keeps the drains light.
# Unlike cells stay 0.6 um apart, because their ring contacts would overlap out of step and
# merge into bars (CntB).
set pair_y 19.88
set pair [device sg13_hv_pmos {w 12.5 l 0.8 nf 12 guard 1 conn_gates 0 viasrc 55 viadrn 55} 0 $pair_y]
place $pair 25.98 $pair_y
set casc_y 21.13
set casc [device sg13_hv_pmos {w 10 l 1 nf 1 guard 1} 15.78 $casc_y]
foreach i {1 2 3} { place $casc [expr {15.78 + 2.4 * $i}] $casc_y }

# Place the tail above the pair, twelve fingers in two rows
# Its vias cover 80% of each strip, because full strips end 0.1 um from the gate bar (M2.b).
set tail_y 36.98
device sg13_hv_pmos {w 4 l 4 nf 6 m 2 guard 1 conn_gates 1 viasrc 80 viadrn 80} 0 $tail_y

# Place the NMOS cascodes, four units a row, D A B D over D B A D
set ncas_x 45.2
set ncas [device sg13_hv_nmos {w 4 l 2 nf 1 guard 1} $ncas_x $pair_y]
place_rows $ncas $ncas_x $pair_y 3.4 5.18

# Place the PMOS cascodes above them on the same axis, D B A D over D A B D
set pcas_x 47.0
set pcas_y 33.6
set pcas [device sg13_hv_pmos {w 3 l 1 nf 1 guard 1} $pcas_x $pcas_y]
place_rows $pcas $pcas_x $pcas_y 2.4 4.18

# Place the PMOS mirror, two rows D A B D over D B A D
set mirror_x 60.6
set mirror [device sg13_hv_pmos {w 8 l 2 nf 4 guard 1 conn_gates 0 viasrc 80 viadrn 80} $mirror_x $pair_y]
place $mirror $mirror_x [expr {$pair_y + 9.18}]

puts "ota: wiring"

# Tie the sinks' outer contacts and dummy gates to the ring
# Row 0 gives its drains fold1 west and fold2 east, row 1 the reverse, so both centroids lie
# at the middle and each fold node has one drain beside a dummy in each row.
foreach row_y {0 8.68} {
    tie_strip [contact 0 16 0] [expr {$row_y + 0.66}] [expr {$row_y + 8.02}] -1
    tie_strip [contact 0 16 4] [expr {$row_y + 0.66}] [expr {$row_y + 8.02}] 1
}
foreach j {0 3} {
    set x1 [expr {0.76 + 16.38 * $j}]
    set x2 [expr {16.64 + 16.38 * $j}]
    rect m1 $x1 0 $x2 0.3
    rect m1 $x1 8.3 $x2 9.05
    rect m1 $x1 17.0 $x2 17.36
}

# Join the active gate pads across the middle ring and take vbn to the south edge
rect m2 17.19 8.165 49.35 9.195
via via2 [finger 0 16 1] 0.37
rect m3 24.83 -0.6 25.33 0.52

# Tie the middle contacts to vss through a pad below the ring
stack 33.27 2.0 2 4
stack 33.27 15.4 2 4
rect m1 33.0 -0.7 33.54 0.0
stack 33.27 -0.45 1 4
wire m4 33.27 -0.6 33.27 15.4

# Drop the fold buses onto the sink drains
# The buses run above the sinks, fold1 over the ring and fold2 in the gap, 1.7 um apart. Each
# node has one long drop and one short one with a jog, placed as mirror images.
stack 16.89 6.0 2 4
wire m4 16.89 6.0 16.89 17.0
via via3 16.89 17.0
wire m4 50.25 15.6 50.25 17.0
via via3 50.25 17.0
via via3 50.25 15.6
wire m3 49.65 15.6 50.25 15.6 0.4
via via2 49.65 15.6
stack 49.65 6.0 2 4
wire m4 49.65 6.0 49.65 19.0
via via3 49.65 19.0
wire m4 16.29 15.6 16.29 19.0
via via3 16.29 19.0
via via3 16.29 15.6
wire m3 16.29 15.6 16.89 15.6 0.4
via via2 16.89 15.6
wire m3 16.89 17.0 53.41 17.0
wire m3 16.29 19.0 52.51 19.0

# Raise the fold buses to the pair cascode drains
via via3 18.69 17.0
wire m4 18.69 17.0 18.69 22.4
stack 18.69 22.4 2 4
via via3 22.47 19.0
wire m4 22.47 19.0 22.47 22.4
stack 22.47 22.4 2 4

# Raise them to the NMOS cascode sources, the upper row's through a jog
foreach {x y top jog} {51.49 17.0 21.0 0 52.51 19.0 21.0 0 53.41 17.0 28.0 52.51 50.59 19.0 28.0 51.49} {
    via via3 $x $y
    wire m4 $x $y $x $top
    if {$jog == 0} {
        stack $x $top 2 4
    } else {
        via via3 $x $top
        wire m3 $x $top $jog $top 0.4
        via via2 $jog $top
    }
}

# Take the pair cascode gates to the sinks' ring
via via2 19.38 21.5
via via2 21.78 21.5
wire m3 19.38 21.5 21.78 21.5
via via3 20.58 21.5
wire m4 20.58 17.6 20.58 21.5
rect m1 20.43 17.28 20.73 17.75
stack 20.58 17.6 1 4

# Tie the pair rows' outer contacts and dummy gates to the ring, which is tail
foreach x0 {0 25.98} {
    tie_strip [expr {$x0 + 0.51}] 20.54 32.9 -1
    tie_strip [expr {$x0 + 14.67}] 20.54 32.9 1
    foreach {low high} {20.145 20.355 33.085 33.295} {
        rect m1 [expr {$x0 + 0.36}] $low [expr {$x0 + 1.44}] $high
        rect m1 [expr {$x0 + 0.36}] [expr {min($low, 20.54)}] [expr {$x0 + 0.66}] [expr {max($high, 32.9)}]
        rect m1 [expr {$x0 + 13.74}] $low [expr {$x0 + 14.82}] $high
        rect m1 [expr {$x0 + 14.52}] [expr {min($low, 20.54)}] [expr {$x0 + 14.82}] [expr {max($high, 32.9)}]
    }
}

# Tie the cascode row's dummies to the ring and join the rings across the gaps
foreach u {15.78 22.98} {
    tie_strip [expr {$u + 0.51}] 21.79 31.65 -1
    tie_strip [expr {$u + 1.89}] 21.79 31.65 1
    rect m1 [expr {$u + 0.76}] 21.05 [expr {$u + 1.64}] 21.5
    rect m1 [expr {$u + 0.76}] 31.94 [expr {$u + 1.64}] 32.39
}
rect m1 15.1 26.0 15.86 27.4
rect m1 25.3 26.0 26.06 27.4

# Wire the pair rows
# Contact k sits at 0.51 + 1.18 k and finger j at 1.1 + 1.18 j. The west row gives its drains
# to A B A B A B and the east row to B A B A B A, so both centroids lie at the middle. pair1 and
# pair2 run the whole block on buses of the same length, and A's gates take the south pads.
proc columns {x0 indices step} {
    set found {}
    foreach i $indices { lappend found [expr {$x0 + $step + 1.18 * $i}] }
    return $found
}
# Start the drain lists with the cascode sources
set pair1 {20.07}
set pair2 {21.09}
set inp {}
set inn {}
foreach {x0 a_drains b_drains a_gates b_gates} {
    0 {1 5 9} {3 7 11} {1 4 5 8 9} {2 3 6 7 10}
    25.98 {3 7 11} {1 5 9} {2 3 6 7 10} {1 4 5 8 9}
} {
    set tail [columns $x0 {0 2 4 6 8 10 12} 0.51]
    wire m3 [expr {$x0 + 0.51}] 26.72 [expr {$x0 + 14.67}] 26.72 1.0
    foreach x $tail { via via2 $x 26.72 }
    set pair1 [concat $pair1 [columns $x0 $a_drains 0.51]]
    set pair2 [concat $pair2 [columns $x0 $b_drains 0.51]]
    set inp [concat $inp [columns $x0 $a_gates 1.1]]
    set inn [concat $inn [columns $x0 $b_gates 1.1]]
}
wire m3 1.69 29.72 39.47 29.72 0.6
foreach x $pair1 { via via2 $x 29.72 }
wire m3 1.69 23.72 39.47 23.72 0.6
foreach x $pair2 { via via2 $x 23.72 }
foreach x $inp { via via2 $x 20.25 }
wire m3 -2.2 20.25 [lindex [lsort -real $inp] end] 20.25
foreach x $inn { via via2 $x 33.19 }
wire m3 -1.65 33.19 [lindex [lsort -real $inn] end] 33.19
via via3 -1.65 33.19
wire m4 -1.65 33.19 -1.65 47.6 0.5

# Wire the tail rows, tail low in each row and vdd high
foreach row_y {36.98 41.92} {
    tie_strip 0.51 [expr {$row_y + 0.66}] [expr {$row_y + 4.52}] -1
    tie_strip 26.79 [expr {$row_y + 0.66}] [expr {$row_y + 4.52}] 1
    set tail_bus [expr {$row_y + 1.72}]
    set vdd_bus [expr {$row_y + 3.48}]
    wire m3 4.89 $tail_bus 30.0 $tail_bus 0.5
    foreach k {1 3 5} { via via2 [contact 0 4 $k] $tail_bus }
    wire m3 0.51 $vdd_bus 26.79 $vdd_bus 0.5
    foreach k {0 2 4 6} { via via2 [contact 0 4 $k] $vdd_bus }
}

# Drop the tail node onto the pair rows' tail buses
foreach x {10.0 30.0} {
    wire m4 $x 26.72 $x 43.64
    foreach y {26.72 38.7 43.64} { via via3 $x $y }
}

# Join the tail gate bars and take vbp to the west edge
rect m2 0.51 41.645 26.79 42.435
via via2 1.0 42.04
wire m3 -2.2 42.04 1.0 42.04

# Tie the NMOS cascode dummies to the ring and the ring to the sinks' ring
foreach row_y {19.88 25.06} {
    foreach u [list $ncas_x [expr {$ncas_x + 10.2}]] {
        tie_strip [expr {$u + 0.51}] [expr {$row_y + 0.66}] [expr {$row_y + 4.52}] -1
        tie_strip [expr {$u + 2.89}] [expr {$row_y + 0.66}] [expr {$row_y + 4.52}] 1
        rect m1 [expr {$u + 0.76}] $row_y [expr {$u + 2.64}] [expr {$row_y + 0.3}]
        rect m1 [expr {$u + 0.76}] [expr {$row_y + 4.8}] [expr {$u + 2.64}] [expr {$row_y + 5.18}]
    }
}
rect m1 45.4 17.36 45.7 19.88

# Join the NMOS cascode gates across the middle ring and take vbnc to the south edge
foreach u {48.6 52.0} {
    rect m2 [expr {$u + 0.81}] 24.545 [expr {$u + 2.59}] 25.575
    via via2 [expr {$u + 1.7}] 25.06
}
wire m3 50.3 25.06 59.4 25.06
via via3 59.4 25.06
wire m4 59.4 -0.6 59.4 25.06

# Tie the PMOS cascode dummies to the ring
foreach row_y {33.6 37.78} {
    foreach u [list $pcas_x [expr {$pcas_x + 7.2}]] {
        tie_strip [expr {$u + 0.51}] [expr {$row_y + 0.66}] [expr {$row_y + 3.52}] -1
        tie_strip [expr {$u + 1.89}] [expr {$row_y + 0.66}] [expr {$row_y + 3.52}] 1
        rect m1 [expr {$u + 0.76}] $row_y [expr {$u + 1.64}] [expr {$row_y + 0.3}]
        rect m1 [expr {$u + 0.76}] [expr {$row_y + 3.8}] [expr {$u + 1.64}] [expr {$row_y + 4.18}]
    }
}

# Join the PMOS cascode gates and take vbpc to the east edge
foreach u {49.4 51.8} {
    rect m2 [expr {$u + 0.81}] 37.265 [expr {$u + 1.59}] 38.295
    via via2 [expr {$u + 1.2}] 33.97
}
wire m3 50.6 33.97 53.0 33.97
stack 51.8 33.97 3 5
wire m5 51.8 33.97 72.2 33.97

# Link the cascodes' drains
# Both quads carry mirror on one diagonal and out on the other. The middle rows meet directly,
# out on the west and mirror on the east, and the outer rows reach them through jogs.
via via2 49.11 29.3
path m3 {49.11 29.3 49.11 30.6 49.91 30.6 49.91 34.5}
via via2 49.91 34.5
via via2 54.89 29.3
path m3 {54.89 29.3 54.89 33.0 53.69 33.0 53.69 34.5}
via via2 53.69 34.5
via via2 54.89 22.0
wire m3 54.89 22.0 55.59 22.0 0.4
via via3 55.59 22.0
wire m4 55.59 22.0 55.59 30.6
via via3 49.51 30.6
wire m4 44.2 30.6 55.59 30.6
via via2 49.11 22.0
path m3 {49.11 22.0 48.41 22.0 48.41 40.8 49.91 40.8}
via via2 49.91 40.8
via via3 48.41 33.0
via via3 54.3 33.0
wire m4 48.41 33.0 54.3 33.0
via via2 53.69 40.8
path m3 {53.69 40.8 53.69 42.5 44.2 42.5}
via via3 44.2 42.5
wire m4 44.2 30.6 44.2 47.7

# Take the mirror node to the mirror gates
via via4 54.3 33.0
wire m5 54.3 33.0 64.7 33.0
wire m5 64.7 29.06 64.7 33.0
stack 64.7 29.06 2 5

# Tie the mirror's outer contacts and dummy gates to the ring, and join its active gates
foreach row_y {19.88 29.06} {
    tie_strip 61.11 [expr {$row_y + 0.66}] [expr {$row_y + 8.52}] -1
    tie_strip 70.63 [expr {$row_y + 0.66}] [expr {$row_y + 8.52}] 1
}
foreach j {0 3} {
    set x1 [expr {61.36 + 2.38 * $j}]
    set x2 [expr {63.24 + 2.38 * $j}]
    rect m1 $x1 19.9 $x2 20.2
    rect m1 $x1 28.7 $x2 29.43
    rect m1 $x1 37.87 $x2 38.24
}
rect m2 63.79 28.545 67.95 29.575

# Tie the mirror's middle contacts to vdd
foreach y {22.0 31.0} {
    wire m3 61.11 $y 70.63 $y
    foreach x {61.11 65.87 70.63} { via via2 $x $y }
}

# Link the top nodes
# top1 runs on Metal4 and top2 on Metal3, each from its two cascode sources to its two mirror
# drains, the lower mirror row through a jog.
stack 52.31 36.5 2 4
stack 51.29 38.9 2 4
path m4 {51.29 38.9 51.29 36.5 68.25 36.5}
stack 68.25 36.5 2 4
wire m4 64.09 27.0 64.09 36.5
via via3 64.09 27.0
wire m3 63.49 27.0 64.09 27.0 0.4
via via2 63.49 27.0
via via2 51.29 36.8
path m3 {51.29 36.8 51.29 37.9 68.85 37.9}
wire m3 52.31 37.9 52.31 38.7
via via2 52.31 38.7
wire m3 63.49 37.9 63.49 36.6
via via2 63.49 36.6
via via3 68.85 37.9
wire m4 68.85 27.0 68.85 37.9
via via3 68.85 27.0
wire m3 68.25 27.0 68.85 27.0 0.4
via via2 68.25 27.0

# Run vdd on Metal5 over the tail to the cascodes, the mirror and the east edge
wire m5 0.51 45.4 71.85 45.4 1.0
foreach x {2.0 13.65 25.0} { stack $x 45.4 3 5 }
stack 47.51 40.0 2 5
wire m5 47.51 40.0 47.51 45.4
stack 70.63 36.0 2 5
wire m5 70.63 36.0 70.63 45.4

# Wall inn off from out with vss on Metal3 and Metal4, from the sinks' ring to the north edge
rect m1 42.55 17.28 42.85 17.75
stack 42.7 17.6 1 4
wire m4 42.7 17.6 42.7 47.7
wire m3 42.7 19.6 42.7 47.7
foreach y {20.0 33.0 47.0} { via via3 42.7 $y }

# Label the ports in the schematic's order
pin vdd m5 72.1 45.4
pin vss m4 33.27 -0.45
pin inp m3 -2.0 20.25
pin inn m4 -1.65 47.5
pin out m4 44.2 47.5
pin vbp m3 -2.0 42.04
pin vbpc m5 72.1 33.97
pin vbn m3 25.08 -0.4
pin vbnc m4 59.4 -0.4

puts "ota: writing ota.gds"
writeall force
gds write ota.gds
quit -noprompt
