source [file join [file dirname [file normalize [info script]]] draw.tcl]

# CAPACITOR ARRAY
# Seventeen rows of 23 units hold the fixed part, the six bits, the B dummy and twelve spare units,
# with a ring of dummy units around them. The spare units are tied to VSS like the ring. They
# were fixed units, taken out because the extracted wiring and fringe put code 0 at 3.84 pF. Every group is point-symmetric about the centre unit, which is bit 0,
# and the pairs are dealt out by weight so that each group spreads over the whole grid.
# Each channel between unit rows carries the A line of the row below and the B line of the row
# above on metal4, with a VSS line between them that keeps A and B from coupling.
set unit_pitch_x 7.7
set unit_pitch_y 7.4
set grid_rows 19
set grid_columns 25
set bottom_nets {VSS drive_n bot0 bot1 bot2 bot3 bot4 bot5}
set group_weights {dummy 122 fixed 36 bit5 16 bit4 8 bit3 4 bit2 2 bit1 1 spare 6}

proc deal_groups {} {
    global group_weights
    set total 0
    foreach {group weight} $group_weights { incr total $weight; set dealt($group) 0 }
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        foreach {group weight} $group_weights {
            set lag [expr {$weight * $step / double($total) - $dealt($group)}]
            if {$best eq "" || $lag > $best_lag} { set best $group; set best_lag $lag }
        }
        incr dealt($best)
        lappend order $best
    }
    return $order
}

proc unit_role {row column order} {
    global grid_rows grid_columns
    set inner_columns [expr {$grid_columns - 2}]
    if {$row == 0 || $column == 0 || $row == $grid_rows - 1 || $column == $grid_columns - 1} {
        return {ring VSS}
    }
    set index [expr {($row - 1) * $inner_columns + $column - 1}]
    set last [expr {($grid_rows - 2) * $inner_columns - 1}]
    set centre [expr {$last / 2}]
    if {$index == $centre} { return {A bot0} }
    set group [lindex $order [expr {min($index, $last - $index)}]]
    switch $group {
        dummy { return {B VSS} }
        spare { return {ring VSS} }
        fixed { return {A drive_n} }
        default { return [list A bot[string index $group end]] }
    }
}

proc draw_array {spine_x} {
    global unit_pitch_x unit_pitch_y grid_rows grid_columns bottom_nets array_trunk_x
    set order [deal_groups]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 4.65
    dict set p l 4.65
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_probe {*}$p
    select cell unit_probe
    set unit [instance list celldef]
    delete

    set index 0
    foreach net [concat $bottom_nets {A B}] {
        set array_trunk_x($net) [expr {$spine_x + $index * 1.0}]
        incr index
    }

    for {set row 0} {$row < $grid_rows} {incr row} {
        set y [expr {$row * $unit_pitch_y}]
        foreach net [concat $bottom_nets {A B}] { set first($net) {} }
        for {set column 0} {$column < $grid_columns} {incr column} {
            set x [expr {$column * $unit_pitch_x}]
            set corner_x [um [expr {$x - 3.255}]]
            set corner_y [um [expr {$y - 2.525}]]
            box $corner_x $corner_y $corner_x $corner_y
            getcell $unit
            lassign [unit_role $row $column $order] top bottom
            switch $top {
                A { vwire m4 [expr {$x - 0.7}] [expr {$y + 2.0}] [expr {$y + 3.165}] 1.0 }
                B { vwire m4 [expr {$x - 0.7}] [expr {$y - 2.0}] [expr {$y - 3.165}] 1.0 }
                ring {
                    # top plate strapped to the bottom plate's metal4 tab
                    rect m4 [expr {$x + 1.3}] [expr {$y - 1.0}] [expr {$x + 2.85}] [expr {$y + 1.0}]
                }
            }
            set line_y [expr {$y + ([lsearch $bottom_nets $bottom] - 3.5) * 0.58}]
            via2 [expr {$x + 2.2}] $line_y
            if {$first($bottom) eq ""} { set first($bottom) [expr {$x + 2.2}] }
            if {$top ne "ring" && $first($top) eq ""} { set first($top) [expr {$x - 1.2}] }
        }
        foreach net $bottom_nets {
            if {$first($net) eq ""} { continue }
            set line_y [expr {$y + ([lsearch $bottom_nets $net] - 3.5) * 0.58}]
            hwire m2 $first($net) $array_trunk_x($net) $line_y 0.3
            via2 $array_trunk_x($net) $line_y
        }
        if {$first(A) ne ""} {
            hwire m4 $first(A) $array_trunk_x(A) [expr {$y + 2.965}] 0.4
            via3 $array_trunk_x(A) [expr {$y + 2.965}]
        }
        if {$first(B) ne ""} {
            hwire m4 $first(B) $array_trunk_x(B) [expr {$y - 2.965}] 0.4
            via3 $array_trunk_x(B) [expr {$y - 2.965}]
        }
        if {$row < $grid_rows - 1} {
            hwire m4 -3.255 $array_trunk_x(VSS) [expr {$y + 3.7}] 0.3
            via3 $array_trunk_x(VSS) [expr {$y + 3.7}]
        }
    }
}

# SWITCH DRIVERS AND BIT SWITCHES
# Each bit places its two inverters and then its two switches, whose width doubles with the bit.
proc bit_devices {k} {
    set switch_width [expr {0.75 * (1 << $k)}]
    set fingers [expr {$k < 4 ? 1 : (1 << ($k - 3))}]
    return [list \
        [list XNI$k nfet 1 0.5 1 [list trim_b$k TRIM$k VSS VSS]] \
        [list XPI$k pfet 2 0.5 1 [list trim_b$k TRIM$k VDD VDD]] \
        [list XNS$k nfet 1 0.5 1 [list sel$k trim_b$k VSS VSS]] \
        [list XPS$k pfet 2 0.5 1 [list sel$k trim_b$k VDD VDD]] \
        [list XND$k nfet $switch_width 0.15 $fingers [list bot$k sel$k drive_n VSS]] \
        [list XNG$k nfet $switch_width 0.15 $fingers [list bot$k trim_b$k VSS VSS]]]
}

# TOP CELL
# The array sits west of its own spine. The device rows sit east of a second spine, and the
# nets that they share with the array cross between the spines on metal4 above the array.
proc draw_core {cell ports rows rows_above gds} {
    global trunk_x trunk_low trunk_high array_trunk_x shared_nets
    global unit_pitch_x unit_pitch_y grid_rows grid_columns
    load $cell
    box 0 0 0 0

    set array_spine_x [expr {($grid_columns - 1) * $unit_pitch_x + 5.3}]
    set block_spine_x [expr {$array_spine_x + [llength $shared_nets] + 3.0}]
    foreach row $rows {
        foreach net [row_nets [lindex $row 1]] { incr uses($net) }
    }
    set index 0
    foreach net [lsort [array names uses]] {
        if {$uses($net) > 1 || $net in $ports || $net in $shared_nets} {
            set trunk_x($net) [expr {$block_spine_x + $index * 1.0}]
            incr index
        }
    }
    foreach net $shared_nets {
        if {![info exists trunk_x($net)]} {
            set trunk_x($net) [expr {$block_spine_x + $index * 1.0}]
            incr index
        }
    }
    set block_x [expr {$block_spine_x + $index * 1.0 + 2.0}]

    draw_array $array_spine_x

    set array_top [expr {($grid_rows - 1) * $unit_pitch_y + 3.5}]
    set y [expr {($grid_rows - 1) / 2.0 * $unit_pitch_y - 0.6}]
    foreach row [lrange $rows 0 [expr {$rows_above - 1}]] {
        set y [expr {$y + [row_span [lindex $row 1]]}]
    }
    foreach row $rows {
        lassign $row direction devices
        set y [draw_row $devices $block_x $y $direction]
    }

    set index 0
    foreach net $shared_nets {
        set bridge_y [expr {$array_top + 1.5 + $index * 1.0}]
        vwire m3 $array_trunk_x($net) -3.5 [expr {$bridge_y + 0.3}] 0.5
        hwire m4 $array_trunk_x($net) $trunk_x($net) $bridge_y 0.5
        via3 $array_trunk_x($net) $bridge_y
        via3 $trunk_x($net) $bridge_y
        trunk_reach $net $bridge_y
        incr index
    }
    draw_trunks

    foreach net $ports {
        set x $trunk_x($net)
        set y [expr {($trunk_low($net) + $trunk_high($net)) / 2.0}]
        box [um $x] [um $y] [um $x] [um $y]
        label $net c metal3
    }

    file mkdir [file dirname $gds]
    select top cell
    gds write $gds
}

# CONVEYOR
# Sizes follow cells/soarelle_conveyor.spice: name, kind, total width, length, fingers and nets
# (drain gate source body, or upper lower body for a resistor, whose width is in its kind).
# Resistors of kind r035h and r141h lie on their side, so a long one sets no row height. The
# longest get low rows of their own, which keep every row within about 300 um.
set conveyor_bias {
    {XNB nfet 4 1 1 {ib_cnv ib_cnv VSS VSS}}
    {XCIF nfet 25 10 1 {VSS ibf VSS VSS}}
    {XNBP nfet 16 1 1 {pb ibf VSS VSS}}
    {XRB r141 1.41 12 1 {VDD sbp VSS}}
    {XPB pfet 48 0.5 6 {pb pb sbp VDD}}
    {XCPF pfet 25 10 1 {VDD pbf VDD VDD}}
    {XCLF nfet 25 10 1 {VSS ldf VSS VSS}}
}

set conveyor_bias_filters {
    {XRIF r035h 0.35 40 1 {ib_cnv ibf VSS}}
    {XRPF r035h 0.35 160 1 {pb pbf VSS}}
    {XRLF r035h 0.35 80 1 {ld ldf VSS}}
}

set conveyor_tail_first {
    {XRT1 r141 1.41 5.4 1 {VDD st1 VSS}}
    {XPT1 pfet 96 0.5 12 {sp pbf st1 VDD}}
    {XRT2 r141 1.41 5.4 1 {VDD st2 VSS}}
    {XPT2 pfet 96 0.5 12 {sp pbf st2 VDD}}
    {XRT3 r141 1.41 5.4 1 {VDD st3 VSS}}
    {XPT3 pfet 96 0.5 12 {sp pbf st3 VDD}}
    {XRT4 r141 1.41 5.4 1 {VDD st4 VSS}}
    {XPT4 pfet 96 0.5 12 {sp pbf st4 VDD}}
    {XRT5 r141 1.41 5.4 1 {VDD st5 VSS}}
    {XPT5 pfet 96 0.5 12 {sp pbf st5 VDD}}
    {XRT6 r141 1.41 5.4 1 {VDD st6 VSS}}
    {XPT6 pfet 96 0.5 12 {sp pbf st6 VDD}}
    {XRT7 r141 1.41 5.4 1 {VDD st7 VSS}}
    {XPT7 pfet 96 0.5 12 {sp pbf st7 VDD}}
    {XRT8 r141 1.41 5.4 1 {VDD st8 VSS}}
    {XPT8 pfet 96 0.5 12 {sp pbf st8 VDD}}
    {XPR1 plvt 96 0.5 12 {rd vq sp sp}}
    {XPR2 plvt 96 0.5 12 {rd vq sp sp}}
    {XPR3 plvt 96 0.5 12 {rd vq sp sp}}
    {XPR4 plvt 14 0.5 2 {rd vq sp sp}}
}

set conveyor_tail_second {
    {XRT9 r141 1.41 5.4 1 {VDD st9 VSS}}
    {XPT9 pfet 96 0.5 12 {sp pbf st9 VDD}}
    {XRT10 r141 1.41 5.4 1 {VDD st10 VSS}}
    {XPT10 pfet 96 0.5 12 {sp pbf st10 VDD}}
    {XRT11 r141 1.41 5.4 1 {VDD st11 VSS}}
    {XPT11 pfet 96 0.5 12 {sp pbf st11 VDD}}
    {XRT12 r141 1.41 5.4 1 {VDD st12 VSS}}
    {XPT12 pfet 96 0.5 12 {sp pbf st12 VDD}}
    {XRT13 r141 1.41 5.4 1 {VDD st13 VSS}}
    {XPT13 pfet 96 0.5 12 {sp pbf st13 VDD}}
    {XRT14 r141 1.41 5.4 1 {VDD st14 VSS}}
    {XPT14 pfet 96 0.5 12 {sp pbf st14 VDD}}
    {XRT15 r141 1.41 5.4 1 {VDD st15 VSS}}
    {XPT15 pfet 96 0.5 12 {sp pbf st15 VDD}}
    {XRT16 r141 1.41 5.4 1 {VDD st16 VSS}}
    {XPT16 pfet 96 0.5 12 {sp pbf st16 VDD}}
    {XPR5 plvt 96 0.5 12 {rd vq sp sp}}
    {XPR6 plvt 96 0.5 12 {rd vq sp sp}}
    {XPR7 plvt 96 0.5 12 {rd vq sp sp}}
    {XPR8 plvt 28 0.5 4 {rd vq sp sp}}
}

set conveyor_fixed_source {
    {XNBF nfet 8 1 1 {pf ibf VSS VSS}}
    {XPBF plvt 16 1 2 {pf pf sbf VDD}}
    {XCPFF pfet 25 10 1 {VDD pff VDD VDD}}
    {XCPFF2 pfet 25 10 1 {VDD pff VDD VDD}}
    {XCPFF3 pfet 25 10 1 {VDD pff VDD VDD}}
    {XPFS pfet 40 0.15 4 {vf en_b VDD VDD}}
    {XRFA r141 1.41 14 1 {vf fs VSS}}
    {XPFX1 plvt 57 1 6 {in_p pff fs VDD}}
    {XPFX2 plvt 57 1 6 {in_p pff fs VDD}}
    {XPOFF6 pfet 1 0.15 1 {pf en VDD VDD}}
    {XPOFF7 pfet 1 0.15 1 {pff en VDD VDD}}
}

set conveyor_fixed_source_resistors {
    {XRBF r141h 1.41 100 1 {VDD sbf VSS}}
    {XRPFF r035h 0.35 160 1 {pf pff VSS}}
}

set conveyor_replica {
    {XNRD1 nlvt 96 1 12 {rd rd VSS VSS}}
    {XNRD2 nlvt 96 1 12 {rd rd VSS VSS}}
    {XNRD3 nlvt 96 1 12 {rd rd VSS VSS}}
    {XNRD4 nlvt 96 1 12 {rd rd VSS VSS}}
    {XNRC nlvt 48 1 6 {rc rd VSS VSS}}
    {XPRC plvt 8 1 1 {rc rc VDD VDD}}
    {XPRD plvt 8 1 1 {ld rc VDD VDD}}
    {XNLD nlvt 48 1 6 {ld ld ldd VSS}}
    {XRLDD r141 1.41 13.1 1 {ldd VSS VSS}}
    {XNT1 nfet 12 1 1 {ct1 ibf VSS VSS}}
    {XNT2 nfet 12 1 1 {ct2 ibf VSS VSS}}
    {XNC1 nlvt 16 0.5 2 {cmy in_p ct1 VSS}}
    {XNC2 nlvt 16 0.5 2 {cm_o vocm ct1 VSS}}
    {XNC3 nlvt 16 0.5 2 {cmy in_n ct2 VSS}}
    {XNC4 nlvt 16 0.5 2 {cm_o vocm ct2 VSS}}
    {XPCY plvt 8 0.5 1 {cmy cmy VDD VDD}}
    {XPCZ plvt 8 0.5 1 {cm_o cmy VDD VDD}}
    {XCCM pfet 20 5 1 {VDD ccm VDD VDD}}
    {XRCM r141h 1.41 60 1 {cm_o ccm VSS}}
}

set conveyor_clamps {
    {XNOFF1 nfet 1 0.15 1 {ib_cnv en_b VSS VSS}}
    {XNOFF2 nfet 1 0.15 1 {ibf en_b VSS VSS}}
    {XNOFF3 nfet 1 0.15 1 {rd en_b VSS VSS}}
    {XNOFF4 nfet 1 0.15 1 {ld en_b VSS VSS}}
    {XNOFF5 nfet 1 0.15 1 {ldf en_b VSS VSS}}
    {XNOFF6 nfet 1 0.15 1 {oa en_b VSS VSS}}
    {XNOFF7 nfet 1 0.15 1 {ob en_b VSS VSS}}
    {XNOFF8 nfet 1 0.15 1 {ra_o en_b VSS VSS}}
    {XNOFF9 nfet 1 0.15 1 {rb_o en_b VSS VSS}}
    {XNOFF10 nfet 1 0.15 1 {dl en_b VSS VSS}}
    {XPOFF1 pfet 1 0.15 1 {pb en VDD VDD}}
    {XPOFF2 pfet 1 0.15 1 {pbf en VDD VDD}}
    {XPOFF3 pfet 1 0.15 1 {rc en VDD VDD}}
    {XPOFF4 pfet 1 0.15 1 {cmy en VDD VDD}}
    {XPOFF5 pfet 1 0.15 1 {cm_o en VDD VDD}}
}

# Enable delay, three resistors a row
set conveyor_delay {
    {XRDL1 r035h 0.35 80 1 {en dl1 VSS}}
    {XRDL2 r035h 0.35 80 1 {dl1 dl2 VSS}}
    {XRDL3 r035h 0.35 80 1 {dl2 dl3 VSS}}
    {XCDL1 nfet 25 10 1 {VSS dl VSS VSS}}
    {XCDL2 nfet 25 10 1 {VSS dl VSS VSS}}
    {XCDL3 nfet 25 10 1 {VSS dl VSS VSS}}
}

set conveyor_bypass {
    {XRDL4 r035h 0.35 80 1 {dl3 dl4 VSS}}
    {XRDL5 r035h 0.35 80 1 {dl4 dl5 VSS}}
    {XRDL6 r035h 0.35 80 1 {dl5 dl VSS}}
    {XPDL pfet 1 0.5 1 {fast dl VDD VDD}}
    {XNDL nfet 1 0.5 1 {fast dl VSS VSS}}
    {XNST1 nfet 4 0.15 1 {pb en pbs VSS}}
    {XNST2 nfet 4 0.15 1 {pbs fast pbf VSS}}
    {XNSF1 nfet 4 0.15 1 {pf en pfs VSS}}
    {XNSF2 nfet 4 0.15 1 {pfs fast pff VSS}}
    {XNSL1 nfet 4 0.15 1 {ld en lds VSS}}
    {XNSL2 nfet 4 0.15 1 {lds fast ldf VSS}}
}

# Half B mirrors half A about the array's axis, row for row and in the same order. The halves
# differ only in the input resistor and its switch.
proc conveyor_half {node input resistor_length switch_width switch_fingers} {
    set tag [string tolower $node]
    set inner [list \
        [list XRS$node r141 1.41 $resistor_length 1 [list $node s$tag VSS]] \
        [list XNS$node nfet $switch_width 0.15 $switch_fingers [list s$tag en VSS VSS]] \
        [list XCG$node nlvt 60 0.15 6 [list $input r${tag}_i $node VSS]] \
        [list XPSW$node pfet 20 0.15 2 [list e$tag en_b VDD VDD]] \
        [list XRD$node r141 1.41 11.6 1 [list e$tag d$tag VSS]] \
        [list XPD${node}1 plvt 96 0.35 12 [list $input cm_i d$tag VDD]] \
        [list XPD${node}2 plvt 96 0.35 12 [list $input cm_i d$tag VDD]]]

    set outer {}
    for {set i 1} {$i <= 6} {incr i} {
        lappend outer [list XPA$node$i plvt 96 0.5 12 [list o$tag $node sp sp]]
    }
    for {set i 1} {$i <= 4} {incr i} {
        lappend outer [list XNL$node$i nlvt 96 1 12 [list o$tag ldf l$tag VSS]]
    }
    lappend outer \
        [list XRLD$node r141 1.41 2.5 1 [list l$tag VSS VSS]] \
        [list XRLD${node}2 r141 1.41 2.5 1 [list l$tag VSS VSS]] \
        [list XRL$node r141 1.41 1.5 1 [list o$tag n$tag VSS]] \
        [list XCN$node pfet 18 10 1 [list VDD n$tag VDD VDD]] \
        [list XCN${node}2 pfet 6 10 1 [list VDD n$tag VDD VDD]] \
        [list XPF$node plvt 40 0.35 2 [list VSS o$tag f$tag f$tag]] \
        [list XRLS$node r141 1.41 2.5 1 [list r${tag}_o f$tag VSS]] \
        [list XRSF$node r141 1.41 5.4 1 [list VDD sf$tag VSS]] \
        [list XPS$node pfet 96 0.5 12 [list r${tag}_o pbf sf$tag VDD]] \
        [list XRSF${node}2 r141 1.41 5.4 1 [list VDD sf${tag}2 VSS]] \
        [list XPS${node}2 pfet 96 0.5 12 [list r${tag}_o pbf sf${tag}2 VDD]]
    return [list $inner $outer]
}

lassign [conveyor_half A in_p 4.6 40 4] conveyor_a_inner conveyor_a_outer
lassign [conveyor_half B in_n 10.3 20 2] conveyor_b_inner conveyor_b_outer

set core_ports {
    VDD VSS en en_b ib_cnv vq vocm drive_n A in_p in_n
    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ra_o ra_i rb_o rb_i cm_o cm_i
}
set shared_nets {VSS drive_n bot0 bot1 bot2 bot3 bot4 bot5 A B}
set core_rows [list \
    [list down $conveyor_bias] \
    [list down $conveyor_bias_filters] \
    [list down $conveyor_tail_first] \
    [list down $conveyor_tail_second] \
    [list down $conveyor_fixed_source] \
    [list down $conveyor_fixed_source_resistors] \
    [list down $conveyor_a_outer] \
    [list down $conveyor_a_inner] \
    [list up $conveyor_b_inner] \
    [list up $conveyor_b_outer] \
    [list up $conveyor_replica] \
    [list up $conveyor_clamps] \
    [list up $conveyor_delay] \
    [list up $conveyor_bypass] \
    [list up [concat [bit_devices 0] [bit_devices 1] [bit_devices 2]]] \
    [list up [concat [bit_devices 3] [bit_devices 4] [bit_devices 5]]]]

draw_core soarelle_core $core_ports $core_rows 8 build/layout/soarelle_core.gds
quit -noprompt
