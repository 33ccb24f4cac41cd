# Smiora array core for Magic: bit cell, precharge, tap columns and the tiled sm_array, written as GDS

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# Pitches in um; every coordinate below is on the 5 nm grid, from the cell's lower left corner
set W 2.64
set H 4.60
set TAP 1.40
set PRE 5.05
set ROWS 16
set COLUMNS 16

proc draw {shapes} {
    foreach {layer x1 y1 x2 y2} $shapes {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
}

# A label sticks only to paint of its own cell, so each port gets a 0.2 um square of its metal
proc mark {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    paint $layer
    label $name c $layer
}

# Bit cell

# Wells and Activ, bands A (VDDP well, E1) to D (latch NMOS) from the bottom. A2 lies along
# the row, and its WBL side runs on over the top edge into the flipped row, which shares it.
load sm_bitcell
draw [list \
    nwell 0 0 $W 0.80 \
    nwell 0 2.60 $W 3.52 \
    pdiff 0.945 0.19 1.245 0.49 \
    pdiff 1.245 0.34 1.515 0.49 \
    pdiff 1.515 0.19 1.815 0.49 \
    nsd   2.025 0.19 2.475 0.49 \
    ndiff 0.545 1.11 1.245 1.51 \
    ndiff 1.245 1.11 1.515 1.41 \
    ndiff 1.515 1.11 2.325 1.51 \
    psd   1.085 1.86 2.40 2.16 \
    pdiff 0.515 2.91 0.815 3.21 \
    pdiff 0.815 2.91 1.455 3.06 \
    pdiff 1.455 2.91 2.635 3.21 \
    ndiff 0.325 3.83 1.125 4.60 \
    ndiff 1.125 3.83 1.685 3.98 \
    ndiff 1.685 3.83 2.065 4.13 \
    ndiff 2.065 3.83 2.335 4.03 \
    ndiff 2.335 3.83 2.635 4.13 \
]

# Gates: QB runs from E4 through L1 to D1, Q from L2 to D2, RWL joins E1, E3 and E2, and WWL
# turns down from A2 to its contact
draw {
    poly 0.885 0.93 1.015 2.73
    poly 0.885 2.48 1.185 2.78
    poly 0.885 2.73 1.385 3.41
    poly 1.385 3.28 1.615 3.41
    poly 1.485 3.28 1.615 4.16
    poly 1.795 2.73 2.295 3.39
    poly 2.135 3.39 2.265 4.21
    poly 1.865 3.32 2.265 3.62
    poly 0.125 4.17 1.305 4.30
    poly 0.125 3.32 0.255 4.30
    poly 0.125 3.32 0.475 3.62
    poly 1.315 0.16 1.445 1.59
    poly 1.855 0.91 1.985 1.69
    poly 1.315 0.91 1.985 1.04
    poly 1.92 0.67 2.22 1.04
}

# Metal. The latch rail (VSSL) is on Metal2, since the WBL contacts take the row edge on Metal1.
draw [list \
    m1 0 0 $W 0.08 \
    m1 1.015 0 1.175 0.47 \
    m1 2.10 0 2.26 0.47 \
    m1 1.535 0.26 1.795 0.42 \
    m1 1.585 0.26 1.745 1.39 \
    m1 1.925 0.715 2.36 0.925 \
    m1 2.07 1.13 2.28 1.61 \
    m1 0.615 1.13 0.775 2.09 \
    m1 0 1.93 $W 2.09 \
    m1 0.905 2.55 2.565 2.71 \
    m1 2.405 2.55 2.565 4.11 \
    m1 1.40 2.915 1.81 3.205 \
    m1 0.585 2.93 0.745 3.55 \
    m1 0.585 3.39 2.145 3.55 \
    m1 0.885 3.39 1.045 4.11 \
    m1 0.105 3.32 0.405 3.635 \
    m1 0.405 3.85 0.705 4.73 \
    m1 1.78 3.85 2.00 4.75 \
    m2 0 0.72 $W 0.92 \
    m2 2.07 1.175 2.28 1.865 \
    m2 1.30 2.915 1.91 3.16 \
    m2 0 3.39 $W 3.59 \
    m2 0.30 3.85 0.76 4.20 \
    m2 0 4.50 $W $H \
    m3 0.45 0 0.66 $H \
    m3 2.07 0 2.28 $H \
    m3 1.41 2.915 1.80 3.30 \
    m4 0 2.96 $W 3.16 \
]

# Contacts and vias
draw {
    pdc 1.015 0.26 1.175 0.42
    pdc 1.585 0.26 1.745 0.42
    nsc 2.10 0.26 2.26 0.42
    ndc 0.615 1.18 0.775 1.34
    ndc 1.585 1.18 1.745 1.34
    ndc 2.095 1.18 2.255 1.34
    psc 1.155 1.93 2.33 2.09
    pdc 0.585 2.98 0.745 3.14
    pdc 1.525 2.98 1.685 3.14
    pdc 2.405 2.98 2.565 3.14
    ndc 0.475 4.52 0.635 4.68
    ndc 0.885 3.90 1.045 4.06
    ndc 1.795 3.90 1.955 4.06
    ndc 2.405 3.90 2.565 4.06
    pc 0.955 2.55 1.115 2.71
    pc 1.935 3.39 2.095 3.55
    pc 0.215 3.39 0.375 3.55
    pc 1.99 0.74 2.15 0.90
    via1 1.97 0.72 2.17 0.92
    via1 2.075 1.22 2.275 1.42
    via2 2.075 1.22 2.275 1.42
    via1 1.505 2.96 1.705 3.16
    via2 1.505 2.96 1.705 3.16
    via3 1.505 2.96 1.705 3.16
    via1 0.195 3.39 0.395 3.59
    via1 0.455 3.95 0.655 4.15
    via2 0.455 3.95 0.655 4.15
    via1 1.79 4.50 1.99 4.70
}

# Precharge and keeper, below row 0, sharing its VDDP rail and well

load sm_precharge
draw [list \
    nwell 0 -3.04 $W 0 \
    pdiff 0.03 -1.35 0.84 -0.35 \
    pdiff 0.84 -0.50 1.98 -0.35 \
    pdiff 1.98 -0.65 2.28 -0.35 \
    pdiff 0.03 -2.73 1.35 -2.13 \
    ndiff 0.03 -3.65 1.35 -3.35 \
    psd 0.105 -5.03 2.535 -4.71 \
]
draw {
    poly 0.37 -1.55 0.50 -0.17
    poly 0.37 -1.55 1.35 -1.42
    poly 1.05 -1.72 1.35 -1.42
    poly 0.91 -0.87 1.91 -0.17
    poly 0.37 -4.06 0.50 -1.95
    poly 0.37 -4.06 0.70 -3.76
    poly 0.88 -4.54 1.01 -1.95
    poly 0.55 -4.54 1.01 -4.24
}
draw [list \
    m1 0 -0.08 $W 0 \
    m1 0.10 -2.71 0.26 0 \
    m1 2.05 -0.63 2.21 0 \
    m1 0.585 -1.345 0.795 -0.37 \
    m1 1.10 -0.845 1.46 -0.595 \
    m1 1.12 -2.88 1.28 -1.44 \
    m1 0.61 -3.04 1.28 -2.88 \
    m1 0.61 -3.58 0.77 -2.88 \
    m1 0.56 -3.58 0.82 -3.42 \
    m1 0.10 -4.99 0.26 -3.37 \
    m1 1.12 -4.99 1.28 -3.37 \
    m1 0.44 -4.055 0.94 -3.765 \
    m1 0.44 -4.535 0.94 -4.245 \
    m1 0 -4.99 $W -4.73 \
    m2 0.545 -1.30 2.32 -1.10 \
    m2 0.90 -0.825 1.60 -0.615 \
    m2 0 -4.01 $W -3.81 \
    m2 0 -4.49 $W -4.29 \
    m3 2.07 -$PRE 2.28 0 \
    m3 1.175 -$PRE 1.385 -0.575 \
]
draw {
    pdc 0.10 -1.28 0.26 -0.42
    pdc 0.61 -1.28 0.77 -0.42
    pdc 2.05 -0.58 2.21 -0.42
    pdc 0.10 -2.66 0.26 -2.20
    pdc 1.12 -2.66 1.28 -2.20
    ndc 0.10 -3.58 0.26 -3.42
    ndc 0.61 -3.58 0.77 -3.42
    ndc 1.12 -3.58 1.28 -3.42
    psc 0.175 -4.95 2.465 -4.79
    pc 1.12 -1.65 1.28 -1.49
    pc 1.20 -0.80 1.36 -0.64
    pc 0.47 -3.99 0.63 -3.83
    pc 0.62 -4.47 0.78 -4.31
    via1 0.59 -1.30 0.79 -1.10
    via2 2.075 -1.30 2.275 -1.10
    via1 1.18 -0.82 1.38 -0.62
    via2 1.18 -0.82 1.38 -0.62
    via1 0.455 -4.01 0.655 -3.81
    via1 0.60 -4.49 0.80 -4.29
}

# Tap column: VDDCELL well tie, the VDDP and VSS straps on Metal3 and the VSSL strap on Metal5.
# Metal3 has no fourth track beside the VDDCELL landing in band C, so the latch rails climb to
# Metal5 through the middle track of band D. The vias on the shared rails sit 0.25 um off the
# row boundary, so the flipped neighbour's vias keep their space.

load sm_tap
draw [list \
    nwell 0 0 $TAP 0.80 \
    nwell 0 2.60 $TAP 3.52 \
    nsd 0.40 2.91 1.00 3.21 \
    m1 0 0 $TAP 0.08 \
    m1 0 1.93 $TAP 2.09 \
    m1 0.42 2.935 0.98 3.185 \
    m1 0.15 0 0.56 0.50 \
    m1 0.80 1.86 1.19 2.16 \
    m2 0 0.72 $TAP 0.92 \
    m2 0 3.39 $TAP 3.59 \
    m2 0.40 2.915 1.00 3.16 \
    m2 0.15 0 0.56 0.50 \
    m2 0.80 1.76 1.19 2.26 \
    m2 0.52 3.90 0.82 $H \
    m2 0 4.50 $TAP $H \
    m3 0.15 0 0.36 $H \
    m3 0.98 0 1.19 $H \
    m3 0.57 2.62 0.77 3.34 \
    m3 0.57 3.88 0.77 $H \
    m4 0 2.96 $TAP 3.16 \
    m4 0.52 3.88 0.82 $H \
    m5 0.52 0 0.82 $H \
    nsc 0.47 2.98 0.93 3.14 \
    via1 0.57 2.96 0.77 3.16 \
    via2 0.57 2.96 0.77 3.16 \
    via3 0.57 2.96 0.77 3.16 \
    via1 0.155 0.25 0.355 0.45 \
    via2 0.155 0.25 0.355 0.45 \
    via1 0.985 1.91 1.185 2.11 \
    via2 0.985 1.91 1.185 2.11 \
    via2 0.57 4.15 0.77 4.35 \
    via3 0.57 4.15 0.77 4.35 \
    via4 0.57 4.15 0.77 4.35 \
]

load sm_pretap
draw [list \
    nwell 0 -3.04 $TAP 0 \
    m1 0 -0.08 $TAP 0 \
    m1 0 -4.99 $TAP -4.73 \
    m2 0 -4.01 $TAP -3.81 \
    m2 0 -4.49 $TAP -4.29 \
    m2 0.70 -5.04 1.34 -4.71 \
    m3 0.15 -$PRE 0.36 0 \
    m3 0.98 -$PRE 1.19 0 \
    m5 0.52 -$PRE 0.82 0 \
    via1 0.985 -4.96 1.185 -4.76 \
    via2 0.985 -4.96 1.185 -4.76 \
]

# Array: tap columns at both ends and between columns 7 and 8

proc column_x {column} {
    global W TAP
    return [expr {$TAP + $column * $W + ($column >= 8 ? $TAP : 0)}]
}

# A cell's own origin goes to x y. By default Magic aligns the bounding box instead, which
# would move a cell whose paint reaches past its edge.
proc place {cell x y {orientation ""}} {
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
}

load sm_array
set taps [list 0 [expr {$TAP + 8 * $W}] [expr {2 * $TAP + 16 * $W}]]
set right [expr {3 * $TAP + $COLUMNS * $W}]
set top [expr {$ROWS * $H}]

# Odd rows are flipped, with the cell origin on the row's top edge. A row pair shares its VDDP
# rail and E1 well, and neighbouring pairs share the latch VSSL rail and the WBL contacts.
for {set row 0} {$row < $ROWS} {incr row} {
    set flip [expr {$row % 2 ? "v" : ""}]
    set y [expr {$row % 2 ? ($row + 1) * $H : $row * $H}]
    foreach x $taps {
        place sm_tap $x $y $flip
    }
    for {set column 0} {$column < $COLUMNS} {incr column} {
        place sm_bitcell [column_x $column] $y $flip
    }
}
foreach x $taps {
    place sm_pretap $x 0
}
for {set column 0} {$column < $COLUMNS} {incr column} {
    place sm_precharge [column_x $column] 0
}

# The last row is flipped, so its VDDP rail and well get their other half here
draw [list \
    nwell 0 $top $right [expr {$top + 0.40}] \
    m1 0 $top $right [expr {$top + 0.08}] \
]

# Ports: row lines on the left tap, bitlines at their ends, supplies on the left straps
for {set row 0} {$row < $ROWS} {incr row} {
    set base [expr {$row * $H}]
    foreach {name layer local} {WWL metal2 3.49 RWL metal2 0.82 VDDCELL metal4 3.06} {
        set y [expr {$row % 2 ? $base + $H - $local : $base + $local}]
        mark $name$row $layer 0.10 [format %.3f $y]
    }
}
for {set column 0} {$column < $COLUMNS} {incr column} {
    set x [column_x $column]
    mark WBL$column metal3 [format %.3f [expr {$x + 0.555}]] [expr {$top - 0.10}]
    mark RBL$column metal3 [format %.3f [expr {$x + 2.175}]] [expr {0.10 - $PRE}]
    mark SO$column metal3 [format %.3f [expr {$x + 1.28}]] [expr {0.10 - $PRE}]
}
mark PCREQ metal2 0.10 -4.39
mark ISO metal2 0.10 -3.91
mark VDDP metal3 0.255 [expr {0.10 - $PRE}]
mark VSSL metal5 0.67 [expr {0.10 - $PRE}]
mark VSS metal3 1.085 [expr {0.10 - $PRE}]

gds write $out/sm_array.gds
puts "wrote $out/sm_array.gds"
quit -noprompt
