source [file join [file dirname [file normalize [info script]]] draw.tcl]

# LEAVES
# The driver is mirrored so that its spine faces the core across channel A, with drive_n level
# with the array's trunk ends. The bias tree and the TIA sit under the core with their spines
# facing up into channel B, and the TIA's in_n and in_p columns are those of the core.
# Leaves drawn by separate scripts reuse generated cell names for different devices, so every
# GDS after the first is read with duplicates renamed.
gds unique yes
foreach leaf {core driver bias tia} {
    gds read build/layout/soarelle_$leaf.gds
}

load soarelle
box 0 0 0 0
set origin(core) {0 0}
set origin(driver) {-16.0 164.0}
set origin(bias) {-2.75 -154.5}
set origin(tia) {214.1 -154.5}
foreach {leaf orientation} {core 0 driver h bias 0 tia 0} {
    lassign $origin($leaf) x y
    getcell soarelle_$leaf $orientation child 0 0 parent [um $x] [um $y]
}

# Point of a leaf's trunk column at a height within the leaf, in macro coordinates.
proc at {leaf column y} {
    global origin
    lassign $origin($leaf) x0 y0
    if {$leaf eq "driver"} {
        return [list [expr {$x0 - $column}] [expr {$y0 + $y}]]
    }
    return [list [expr {$x0 + $column}] [expr {$y0 + $y}]]
}

proc trunk_via {leaf column y} {
    via3 {*}[at $leaf $column $y]
}

# A strap on metal4 through points given as leaf columns and heights.
proc leaf_strap {leaf points} {
    set corners {}
    foreach {column y} $points { lappend corners {*}[at $leaf $column $y] }
    strap m4 0.3 $corners
}

# A loop port pair joined in the spine: a via on each trunk and a strap through the corners.
proc join_pair {leaf points} {
    trunk_via $leaf {*}[lrange $points 0 1]
    trunk_via $leaf {*}[lrange $points end-1 end]
    leaf_strap $leaf $points
}

# OUTLINE
set leaves_west -466.585
set leaves_east 555.13
set leaves_south -336.79
set leaves_north 257.3
set ring_width 3.0
set ring_gap 2.0
set ring_via [expr {$ring_width - 0.8}]
set inner [expr {$ring_gap + $ring_width / 2.0}]
set outer [expr {$inner + $ring_width + $ring_gap}]
foreach {name offset} [list vdd $inner vss $outer] {
    set west($name) [expr {$leaves_west - $offset}]
    set east($name) [expr {$leaves_east + $offset}]
    set south($name) [expr {$leaves_south - $offset}]
    set north($name) [expr {$leaves_north + $offset}]
}
set edge [expr {$south(vss) - $ring_width / 2.0}]

# LOOP PORTS
# Each pair is joined on metal4 in the columns of its own two trunks, whose only other metal is
# the trunks' metal3, so no strap crosses another net.
join_pair driver {10 -103.02 10 -158 7 -158}
join_pair driver {11 -103.62 11 -165 8 -165}
join_pair driver {19 -172.14 22 -172.14}
join_pair driver {20 -173.94 20 -176 23 -176}
join_pair driver {34 -20 35 -20}
join_pair driver {47 -233.5 47 -237.71 46 -237.71}
join_pair tia {7 -39.7 7 -58.78 6 -58.78}
join_pair tia {8 -78.9 8 -150.19 9 -150.19}
join_pair tia {10 -78.3 10 -150.19 11 -150.19}
foreach {x1 y1 x2 y2 x3 y3} {
    239.1 70.7 240.1 70.7 240.1 70.7
    241.1 62.5 241.1 33.4 242.1 33.4
    219.1 63.6 219.1 -0.1 220.1 -0.1
} {
    via3 $x1 $y1
    via3 $x3 $y3
    strap m4 0.3 [list $x1 $y1 $x2 $y2 $x3 $y3]
}

# SENSOR SIDE
# DRIVE, drive_n and SENSE are drawn as plates rather than wires, because any strap resistance
# adds to the driver's output impedance or to the TIA's input, and only capacitance is
# extracted. Each keeps under about 1 ohm from its leaf's trunks to its pin or the array.
# DRIVE hops over the spine's other joins on metal5, drive_n crosses channel A on metal5, and
# the driver's ap_o and an_o trunk stubs are widened on metal3 to take cut arrays. DRIVE and
# SENSE narrow to 10 um under channel B to keep their coupling into the bias tracks small.

# DRIVE
rect m3 -30.45 29.96 -28.55 36.0
via3_block -30.35 30.06 -28.65 35.9
rect m4 -34.0 29.0 -27.6 36.5
via4_block -33.6 29.4 -28.0 36.1
rect m5 -34.2 28.8 -3.7 45.0
rect m4 -17.35 -10.45 -3.7 45.4
via4_block -16.9 29.6 -4.3 44.6
via3_block -17.16 -6.3 -16.84 10.4
rect m4 -8.95 -19.5 5.0 -10.45
rect m4 -8.95 -58.0 166.0 -19.5
foreach {y1 y2} {-336.79 -152.3 -132.7 -19.5} { rect m4 124.5 $y1 166.0 $y2 }
rect m4 140.25 -152.3 150.25 -132.7

# DRIVE_N
rect m3 -30.45 21.0 -28.55 27.56
via3_block -30.35 21.1 -28.65 27.46
rect m4 -34.0 -10.0 -27.6 28.0
rect m4 -39.5 -7.5 -27.6 28.0
rect m4 -34.0 -10.0 -17.79 -1.65
via3_block -18.16 -9.8 -17.84 7.4
via4_block -33.6 -9.5 -18.6 -2.1
rect m5 -34.2 -18.0 170.0 -1.85
rect m5 170.0 -9.75 193.45 -1.85
rect m4 189.3 -10.3 193.4 -2.9
via4_block 189.5 -9.5 193.2 -3.1
rect m3 190.85 -3.85 191.35 -3.5
via3_block 189.8 -9.9 192.4 -3.9

# SENSE
rect m3 197.85 -3.85 198.35 -3.5
via3_block 196.7 -11.9 199.5 -3.9
rect m4 195.9 -12.0 200.0 -2.9
foreach {y1 y2} {-336.79 -152.3 -132.7 -12.0} { rect m4 175.5 $y1 200.0 $y2 }
rect m4 182.75 -152.3 192.75 -132.7

# CHANNEL B
# Tracks under the core on metal5, one a net, fed by metal4 columns from the leaves above and
# below and from channel A. A via4 is moved 0.1 um off its column toward the neighbour that is
# free at its height.
set track(ib_drv) -134.5
set track(ib_cnv) -137.7
set track(ib_tia) -140.9
set track(enable_b) -144.1
set track(enable) -147.3
set track(vocm) -150.5
foreach {net x1 x2} {
    ib_drv -9.5 5.25
    ib_cnv 4.15 227.2
    ib_tia 6.35 228.0
    enable_b -11.5 226.6
    enable -13.5 225.6
    vocm 10.25 247.1
} {
    strap m5 1.6 [list $x1 $track($net) $x2 $track($net)]
}

foreach {net column top via_x} {
    enable 5 -41.19 2.15
    enable_b 6 -41.79 3.15
    ib_cnv 7 -21.99 4.15
    ib_drv 8 -21.39 5.25
    ib_tia 9 -20.19 6.35
    vocm 13 -45.39 10.25
} {
    lassign [at bias $column $top] x y
    via3 $x $y
    strap m4 0.3 [list $x $y $x $track($net)]
    via4 $via_x $track($net)
}

# The core's en and en_b columns step east at their tracks onto the TIA's.
foreach {net x y step} {
    enable 225.1 -82.29 1.0
    enable_b 226.1 -27.8 1.0
    ib_cnv 227.1 -27.2 0
    vocm 247.1 -0.71 0
} {
    via3 $x $y
    strap m4 0.3 [list $x $y $x $track($net) [expr {$x + $step}] $track($net)]
}
foreach {net column top} {
    enable 12 -19.09
    enable_b 13 -16.69
    ib_tia 14 -16.09
    vocm 21 -40.29
} {
    lassign [at tia $column $top] x y
    via3 $x $y
    strap m4 0.3 [list $x $y $x $track($net)]
}
foreach {x net} {225.6 enable 226.6 enable_b 227.2 ib_cnv 228.0 ib_tia 235.1 vocm 247.1 vocm} {
    via4 $x $track($net)
}

# The conveyor outputs run straight down their own columns into the TIA's.
via3 229.1 -1.31
trunk_via tia 15 -132.59
strap m4 0.3 [concat {229.1 -1.31} [at tia 15 -132.59]]
via3 230.1 0.49
trunk_via tia 16 -130.79
strap m4 0.3 [concat {230.1 0.49} [at tia 16 -130.79]]

# CHANNEL A
# Between the driver and the core. The driver's exits leave its spine below DRIVE and drive_n,
# and the lowest exit takes the column nearest the driver, so that no exit crosses another net's
# column. vq climbs to the core's vq trunk above the array.
foreach {net column y x} {
    enable 12 -225 -13.5
    enable_b 15 -177.8 -11.5
    ib_drv 9 -175 -9.5
} {
    trunk_via driver $column $y
    lassign [at driver $column $y] x1 y1
    strap m4 0.3 [list $x1 $y1 $x $y1 $x $track($net)]
    via4 $x $track($net)
}

trunk_via driver 24 -18
strap m4 0.3 [concat [at driver 24 -18] {-5.0 146.0 -5.0 182.0 248.1 182.0}]
via3 248.1 182.0

# PINS
# Every port is a metal4 pin on the south edge. VSS and VDD rise between the sensor pins and
# beside SENSE as shields, so no signal pin sits next to DRIVE or SENSE.
proc pin {name x top width {direction ""} {use ""}} {
    global edge
    vwire m4 $x $edge $top $width
    box [um [expr {$x - $width / 2.0}]] [um $edge] [um [expr {$x + $width / 2.0}]] \
        [um [expr {$edge + 1.0}]]
    label $name s metal4
    port make
    if {$direction ne ""} { port class $direction }
    if {$use ne ""} { port use $use }
}

foreach {name x top} {
    TRIM0 205.1 -96.89
    TRIM1 206.1 -101.09
    TRIM2 207.1 -103.49
    TRIM3 208.1 -113.49
    TRIM4 209.1 -117.69
    TRIM5 210.1 -120.09
} {
    via3 $x $top
    pin $name $x $top 0.3 input
}
foreach {name leaf column top direction use} {
    EXC_P driver 25 -411.58 input analog
    EXC_N driver 26 -413.38 input analog
    EN bias 0 -73.29 input signal
    IBIAS bias 1 -38.19 input analog
    OUT_N tia 0 -131.39 output analog
    OUT_P tia 1 -131.99 output analog
} {
    lassign [at $leaf $column $top] x y
    via3 $x $y
    pin $name $x $y 0.3 $direction $use
}
pin DRIVE 145.25 $leaves_south 20.0 output analog
pin SENSE 187.75 $leaves_south 20.0 input analog

# POWER
# VDD and VSS rings with metal5 sides east to west and metal4 sides north to south, and metal5
# stripes across the leaves. A stripe lands on a leaf's VDD or VSS trunk through a via stack
# where the trunk's column is free of other straps.
foreach name {vdd vss} {
    strap m5 $ring_width [list $west($name) $south($name) $east($name) $south($name)]
    strap m5 $ring_width [list $west($name) $north($name) $east($name) $north($name)]
    strap m4 $ring_width [list $west($name) $south($name) $west($name) $north($name)]
    strap m4 $ring_width [list $east($name) $south($name) $east($name) $north($name)]
    foreach x [list $west($name) $east($name)] {
        foreach y [list $south($name) $north($name)] {
            pad via4 $x $y $ring_via $ring_via
        }
    }
}

set stripes {
    vdd 140 vss 100 vdd 60 vss 20 vdd -30 vss -70 vdd -100
    vdd -180 vss -220 vdd -260 vss -300
}
foreach {name y} $stripes {
    strap m5 $ring_width [list $west($name) $y $east($name) $y]
    foreach x [list $west($name) $east($name)] {
        pad via4 $x $y $ring_via $ring_via
    }
}

proc stack {x y} {
    via3 $x $y
    via4 $x $y
}

foreach y {60 -30 -100} { stack 211.1 $y }
foreach y {100 20 -70} { stack 212.1 $y }
foreach y {140 60 -30 -100 -180 -260} { stack {*}[at driver 0 [expr {$y - 164.0}]] }
foreach y {100 20 -70 -220 -300} { stack {*}[at driver 3 [expr {$y - 164.0}]] }
stack {*}[at bias 2 -25.5]
stack {*}[at bias 3 -65.5]
stack {*}[at tia 2 -25.5]
stack {*}[at tia 3 -65.5]
stack {*}[at tia 3 -145.5]

# SUPPLY PINS
pin VDD 202.5 -12.0 2.0
port use power
foreach y [list $south(vdd) -180 -260] { via4 202.5 $y }
pin VSS 170.5 -12.0 3.0
port use ground
# The VSS via sits high in the outer ring, clear of the pin's label, so that the LEF keeps the
# pin's full width.
foreach y [list [expr {$south(vss) + 0.7}] -220 -300] { via4 170.5 $y }

# ORIGIN
# With the box on the cell's bounding box, moving the selection to (0, 0) takes the lower-left
# corner there.
select top cell
select clear
select area
move to 0 0
select clear

# CELL NAMES
# The kit's generators give the same names to different devices in other blocks, so every
# subcell except the leaves takes the macro's prefix.
foreach name [cellname list allcells] {
    if {[string match soarelle* $name] || [string match (*) $name]} { continue }
    cellname rename $name soarelle_$name
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/soarelle.gds
lef write build/layout/soarelle.lef -hide
quit -noprompt
