source [file join [file dirname [info script]] draw.tcl]

dict set device_types r069 sky130_fd_pr__res_high_po_0p69

# TOP CELL
# One spine of metal3 trunks on the west, rows of devices east of it. Every net that leaves its
# row or is a port owns a trunk.
proc draw_tia {cell ports rows gds} {
    global trunk_x trunk_low trunk_high
    load $cell
    box 0 0 0 0

    foreach row $rows {
        foreach net [row_nets [lindex $row 1]] { incr uses($net) }
    }
    set index 0
    foreach net [lsort [array names uses]] {
        if {$uses($net) > 1 || $net in $ports} {
            set trunk_x($net) [expr {$index * 1.0}]
            incr index
        }
    }
    set block_x [expr {$index * 1.0 + 2.0}]

    set y 0.0
    foreach row $rows {
        lassign $row direction devices
        even_pairs $devices $block_x $y $direction
        set y [draw_row $devices $block_x $y $direction]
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

# MATCHED TRACKS
# The device order of each row gives the two nets of a differential pair neighbouring tracks of
# the same kind. Both nets, and the tracks just outside them, run from the spine to the row's far
# end, so the two halves see the same wire length and the same coupling.
set pairs {{OUT_P OUT_N} {dp_i dn_i} {in_p in_n}}

proc even_pairs {devices x0 top direction} {
    global pairs trunk_x track_pitch device_gap mim_margin
    set nets [row_nets $devices]

    set x [expr {$x0 - $device_gap / 2.0}]
    foreach device $devices {
        lassign $device name kind w l nf
        lassign [device_size $kind $w $l $nf] half_width
        if {$kind eq "mim"} { set x [expr {$x + $mim_margin}] }
        set x [expr {$x + $device_gap + 2 * $half_width}]
    }
    set far_x [expr {$x - $device_gap / 2.0 + 0.5}]

    if {$direction eq "down"} {
        set first_track [expr {$top - [row_height $devices] - 0.5}]
    } else {
        set first_track [expr {$top - 0.5}]
    }
    foreach pair $pairs {
        set indices [lmap net $pair { lsearch $nets $net }]
        if {-1 in $indices} { continue }
        lassign [lsort -integer $indices] low high
        set extended [list [expr {$low - 1}] $low $high [expr {$high + 1}]]
        foreach index $extended {
            set net [lindex $nets $index]
            if {$index < 0 || ![info exists trunk_x($net)]} { continue }
            set track_y [expr {$first_track - $index * $track_pitch}]
            hwire m2 $trunk_x($net) $far_x $track_y 0.3
        }
    }
}

# DEVICES
# Name, kind, total width, length, fingers and nets, as in draw.tcl. Where a schematic device is
# drawn as two halves (suffix a and b), LVS merges them back into one.
set bias_row {
    {XNREF nfet 3 1 1 {ib_tia ib_tia VSS VSS}}
    {XNPB nfet 6 1 1 {pbias ib_tia VSS VSS}}
    {XNPC nfet 3 1 1 {pcasc ib_tia VSS VSS}}
    {XCMT nfet 6 1 1 {cm_tail ib_tia VSS VSS}}
    {XNNC nfet 1 3 1 {ncasc ncasc VSS VSS}}
    {XPPB pfet 6 0.5 1 {pbias pbias VDD VDD}}
    {XPPC pfet 1 0.8 1 {pcasc pcasc VDD VDD}}
    {XPNC pfet 3 0.5 1 {ncasc pbias VDD VDD}}
    {XCMR nlvt 10 0.5 1 {cmfb_o vocm cm_tail VSS}}
    {XCMS nlvt 10 0.5 1 {cm_dummy cm cm_tail VSS}}
    {XPCD pfet 2.4 0.5 1 {cm_dummy cm_dummy VDD VDD}}
    {XPCO pfet 2.4 0.5 1 {cmfb_o cm_dummy VDD VDD}}
}

set clamp_row {
    {XNOFF1 nfet 1 0.15 1 {ib_tia en_b VSS VSS}}
    {XNOFF2 nfet 1 0.15 1 {ncasc en_b VSS VSS}}
    {XPOFF3 pfet 1 0.15 1 {cmfb_o en VDD VDD}}
    {XPOFF4 pfet 1 0.15 1 {cm_dummy en VDD VDD}}
    {XCCXa pfet 12.5 20 1 {VDD cmfb_o VDD VDD}}
    {XCCXb pfet 12.5 20 1 {VDD cmfb_o VDD VDD}}
}

set tail_row {
    {XTAIL1 nfet 100 1 10 {tail ib_tia VSS VSS}}
    {XTAIL2 nfet 100 1 10 {tail ib_tia VSS VSS}}
    {XTAIL3 nfet 100 1 10 {tail ib_tia VSS VSS}}
}

# Cross-coupled quad, the second row mirrored in order under the first
set input_row_a {
    {XINP1 nlvt 96 0.18 12 {dp_o in_p tail VSS}}
    {XINN1 nlvt 96 0.18 12 {dn_o in_n tail VSS}}
}

set input_row_b {
    {XINN2 nlvt 96 0.18 12 {dn_o in_n tail VSS}}
    {XINP2 nlvt 96 0.18 12 {dp_o in_p tail VSS}}
}

# The pbias clamp leads so that its nets take the tracks ahead of dp_i and dn_i.
set folding_row {
    {XPOFF1 pfet 1 0.15 1 {pbias en VDD VDD}}
    {XPTP1 pfet 90 0.5 10 {dp_i pbias VDD VDD}}
    {XPTN1 pfet 90 0.5 10 {dn_i pbias VDD VDD}}
    {XPCPa pfet 16 0.5 2 {dp_i cmfb_i VDD VDD}}
    {XPCNa pfet 16 0.5 2 {dn_i cmfb_i VDD VDD}}
    {XPCNb pfet 16 0.5 2 {dn_i cmfb_i VDD VDD}}
    {XPCPb pfet 16 0.5 2 {dp_i cmfb_i VDD VDD}}
    {XPTN2 pfet 90 0.5 10 {dn_i pbias VDD VDD}}
    {XPTP2 pfet 90 0.5 10 {dp_i pbias VDD VDD}}
}

# The output clamps lead, with source and drain named the other way round, so that the output
# tracks lie between en_b and pcasc. The PMOS cascodes have nine fingers, which do not split into
# equal halves, so they sit side by side; the NMOS cascodes and sinks split and interleave.
set cascode_row {
    {XNOFF3 nfet 1 0.15 1 {VSS en_b OUT_P VSS}}
    {XNOFF4 nfet 1 0.15 1 {VSS en_b OUT_N VSS}}
    {XPOFF2 pfet 1 0.15 1 {pcasc en VDD VDD}}
    {XPKP pfet 90 0.15 9 {OUT_N pcasc dp_i VDD}}
    {XPKN pfet 90 0.15 9 {OUT_P pcasc dn_i VDD}}
    {XNKPa nfet 10 0.15 1 {OUT_P ncasc sink_p VSS}}
    {XNKNa nfet 10 0.15 1 {OUT_N ncasc sink_n VSS}}
    {XNKNb nfet 10 0.15 1 {OUT_N ncasc sink_n VSS}}
    {XNKPb nfet 10 0.15 1 {OUT_P ncasc sink_p VSS}}
    {XNSPa nfet 30 2 3 {sink_p ib_tia VSS VSS}}
    {XNSNa nfet 30 2 3 {sink_n ib_tia VSS VSS}}
    {XNSNb nfet 30 2 3 {sink_n ib_tia VSS VSS}}
    {XNSPb nfet 30 2 3 {sink_p ib_tia VSS VSS}}
}

# Feedback pairs between dummies tied to VSS, then the CMFB sense group. XRFN is named from its
# output end, so the tracks run in_p, OUT_N, OUT_P, in_n.
set feedback_row {
    {XRFD1 r069 0.69 3.51 1 {VSS VSS VSS}}
    {XRFP r069 0.69 3.51 1 {in_p OUT_N VSS}}
    {XRFN r069 0.69 3.51 1 {OUT_P in_n VSS}}
    {XRFD2 r069 0.69 3.51 1 {VSS VSS VSS}}
    {XCFD1 mim 11 11 1 {VSS VSS}}
    {XCFP mim 11 11 1 {in_p OUT_N}}
    {XCFN mim 11 11 1 {in_n OUT_P}}
    {XCFD2 mim 11 11 1 {VSS VSS}}
    {XCSP mim 5 5 1 {OUT_P cm}}
    {XRSP r035 0.35 40 1 {OUT_P cm VSS}}
    {XRSN r035 0.35 40 1 {OUT_N cm VSS}}
    {XCSN mim 5 5 1 {OUT_N cm}}
}

set tia_ports {
    VDD VSS en en_b ib_tia vocm in_p in_n OUT_P OUT_N dp_o dp_i dn_o dn_i cmfb_o cmfb_i
}
set tia_rows [list \
    [list down $clamp_row] \
    [list down $bias_row] \
    [list down $folding_row] \
    [list down $cascode_row] \
    [list down $feedback_row] \
    [list down $input_row_a] \
    [list up $input_row_b] \
    [list down $tail_row]]

draw_tia soarelle_tia $tia_ports $tia_rows build/layout/soarelle_tia.gds
quit -noprompt
