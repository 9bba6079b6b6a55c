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

# Paint a horizontal bus with a cut on each listed column
proc bus {layer y width x1 x2 cut columns} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach x $columns { via $cut $x $y }
}

# Label a port on metal
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    select area label
    port make
    select clear
}

puts "ota: placing devices"

# Place the input pair, two rows of twelve fingers in one tail well with a dummy at each end
# Its vias cover 55% of each strip, enough for the buses, which takes about 4 fF off each fold node.
set pair [device sg13_hv_pmos {w 12.5 l 0.8 nf 12 guard 1 conn_gates 0 viasrc 55 viadrn 55} 0 11.2]
place $pair 0 24.88

# Place the tail, folding sinks and mirror
# Their drain and source vias cover 80% of each strip, because full strips end 0.1 um from the gate bar (M2.b).
device sg13_hv_pmos {w 4 l 4 nf 4 m 3 guard 1 conn_gates 1 viasrc 80 viadrn 80} 18.6 11.2
device sg13_hv_nmos {w 7.5 l 4 nf 4 guard 1 conn_gates 1 viasrc 80 viadrn 80} 0 0
device sg13_hv_pmos {w 8 l 2 nf 4 guard 1 conn_gates 1 viasrc 80 viadrn 80} 18.6 26.86

# Place the cascodes, four units each in the order A B B A
# Units of one cell share their rings. Unlike cells stay 0.6 um apart, because their ring contacts
# would overlap out of step and merge into bars (CntB).
set ncas [device sg13_hv_nmos {w 4 l 2 nf 1 guard 1} 19.14 0]
set pcas [device sg13_hv_pmos {w 3 l 1 nf 1 guard 1} 29.74 26.86]
foreach i {1 2 3} {
    place $ncas [expr {19.14 + 3.4 * $i}] 0
    place $pcas [expr {29.74 + 2.4 * $i}] 26.86
}

# Join the rings across the gaps
rect m1 18.54 2.0 19.14 3.0
rect m1 20.0 26.26 21.0 26.86
rect m1 30.5 26.26 31.4 26.86
rect m1 29.14 28.0 29.74 29.0

puts "ota: wiring"

# Wire the pair rows
# Contact k sits at 0.51 + 1.18 k and finger j at 1.1 + 1.18 j. Row 1 gives its drains to
# A B A B A B from the west and row 2 to B A B A B A, so both centroids lie at the middle.
# A's gates take the pads on the row's outer edge, B's those beside the shared ring.
proc columns {indices step} {
    set found {}
    foreach i $indices { lappend found [expr {$step + 1.18 * $i}] }
    return $found
}
foreach {centre outer a_drains b_drains a_gates b_gates a_bus b_bus} {
    18.04 -1 {1 5 9} {3 7 11} {1 4 5 8 9} {2 3 6 7 10} 3.0 -3.0
    31.72 1 {3 7 11} {1 5 9} {2 3 6 7 10} {1 4 5 8 9} -3.0 3.0
} {
    bus m3 $centre 1.0 0.3 15.6 via2 [columns {0 2 4 6 8 10 12} 0.51]
    set fold1 [columns $a_drains 0.51]
    set fold2 [columns $b_drains 0.51]
    bus m3 [expr {$centre + $a_bus}] 0.6 [expr {[lindex $fold1 0] - 0.3}] 16.5 via2 $fold1
    bus m3 [expr {$centre + $b_bus}] 0.6 [expr {[lindex $fold2 0] - 0.3}] 18.3 via2 $fold2
    via via3 15.25 $centre
    via via3 16.25 [expr {$centre + $a_bus}]
    via via3 18.05 [expr {$centre + $b_bus}]
    foreach x [columns $a_gates 1.1] { via via2 $x [expr {$centre + 6.47 * $outer}] }
    foreach x [columns $b_gates 1.1] { via via2 $x [expr {$centre - 6.47 * $outer}] }

    # Tie the dummies' outer contacts to the ring, so the well is on tail
    rect m1 0.08 [expr {$centre - 2}] 0.36 [expr {$centre + 2}]
    rect m1 14.82 [expr {$centre - 2}] 15.10 [expr {$centre + 2}]
}

# Tie the dummy gates to their outer contacts
foreach {pad strip_end} {11.57 11.9 38.19 37.85} {
    set low [expr {$pad - 0.105}]
    set high [expr {$pad + 0.105}]
    rect m1 0.36 $low 1.44 $high
    rect m1 0.36 [expr {min($strip_end, $low)}] 0.66 [expr {max($strip_end, $high)}]
    rect m1 13.74 $low 14.82 $high
    rect m1 14.52 [expr {min($strip_end, $low)}] 14.82 [expr {max($strip_end, $high)}]
}

# Join the inp pads on the west, and take inn from the shared ring to the north edge
rect m3 -0.6 11.32 14.5 11.82
rect m3 -0.6 37.94 14.5 38.44
rect m4 -0.6 -0.6 -0.1 38.44
via via3 -0.35 11.57
via via3 -0.35 38.19
rect m3 -1.9 24.35 14.5 25.41
rect m3 -1.9 24.35 -1.4 39.6

# Run the tail and fold trunks between the two wells
rect m4 15.0 17.54 15.5 32.22
rect m4 16.0 1.45 16.5 29.02
rect m4 17.8 2.85 18.3 35.02

# Wire the tail rows, tail below each row centre and vdd above, row 1 on the pair's tail bus
set tail_x {23.49 32.25}
set vdd_x {19.11 27.87 36.63}
foreach centre {13.79 18.73 23.67} {
    if {$centre != 18.73} { bus m3 [expr {$centre - 0.69}] 1.0 21.0 32.45 via2 $tail_x }
    bus m3 [expr {$centre + 0.8}] 1.0 18.9 36.9 via2 $vdd_x
    via via3 21.35 [expr {$centre - 0.69}]
    via via3 34.45 [expr {$centre + 0.8}]
    rect m1 18.68 [expr {$centre - 1.5}] 18.96 [expr {$centre + 1.5}]
    rect m1 36.78 [expr {$centre - 1.5}] 37.06 [expr {$centre + 1.5}]
}
bus m3 18.04 1.0 15.5 32.45 via2 $tail_x
rect m4 21.1 12.6 21.6 23.48

# Take the tail gates, one bar a row, to the south edge
rect m4 25.5 -0.6 26.0 21.7
foreach bar {11.57 16.51 21.45} {
    rect m3 25.5 [expr {$bar - 0.25}] 26.0 [expr {$bar + 0.25}]
    via {via2 via3} 25.75 $bar
}

# Wire the sinks, fold1 on the end contacts, fold2 in the middle and vss between
bus m3 1.65 0.4 0.3 30.1 via2 {0.51 18.03 19.65 29.85}
bus m3 3.05 0.4 9.0 26.7 via2 {9.27 23.05 26.45}
via via3 16.25 1.65
via via3 18.05 3.05
bus m3 6.0 1.0 -1.9 18.2 via2 {4.89 13.65}

# Tie the NMOS rings to vss through a pad outside the gate bar
rect m1 4.6 8.6 5.4 9.2
rect m2 4.6 8.85 5.4 9.15
via via1 4.8 9.0
via via2 5.2 9.0
rect m3 5.0 6.0 5.4 9.15

# Take the sink gates to the south edge
via via2 2.7 0.37
rect m3 2.45 -0.6 2.95 0.52

# Wire the NMOS cascodes, their gates to the south edge
bus m3 2.35 0.4 21.8 33.1 via2 {22.03 32.23}
bus m3 3.75 0.4 25.2 40.4 via2 {25.43 28.83}
bus m3 0.37 0.34 20.4 31.5 via2 {20.84 24.24 27.64 31.04}
rect m3 20.4 -0.6 20.9 0.54
via via3 32.85 2.35
via via3 40.15 3.75

# Wire the PMOS mirror and cascodes, vbpc to the east edge
bus m3 28.47 0.3 27.3 39.1 via2 {31.63 38.83}
bus m3 29.02 0.3 18.9 37.7 via2 {19.11 28.63 30.25 37.45}
bus m3 29.57 0.3 23.6 35.3 via2 {23.87 32.65 35.05}
bus m3 30.12 0.3 33.8 40.4 via2 {34.03 36.43}
bus m3 30.67 0.3 30.5 40.9 via2 {30.94 33.34 35.74 38.14}
bus m3 33.1 1.0 21.3 34.7 via2 {21.49 26.25}
via via2 27.45 27.23
rect m3 27.3 27.09 27.6 28.62
via via3 32.85 28.47
via via3 40.15 30.12
via via3 34.45 33.1

# Run the mirror, vdd and out trunks
rect m4 32.6 2.15 33.1 28.62
rect m4 34.2 14.09 34.7 39.6
rect m4 39.9 3.55 40.4 39.6

# Label the ports in the schematic's order
pin vdd m4 34.45 39.4
pin vss m3 -1.7 6.0
pin inp m4 -0.35 -0.4
pin inn m3 -1.65 39.4
pin out m4 40.15 39.4
pin vbp m4 25.75 -0.4
pin vbpc m3 40.7 30.67
pin vbn m3 2.7 -0.4
pin vbnc m3 20.65 -0.4

puts "ota: writing ota.gds"
writeall force
gds write ota.gds
quit -noprompt
