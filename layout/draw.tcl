# GEOMETRY HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# A via1 gets its metal1 end enclosure from the stripe under it and its metal2 one from the
# strap that always leaves it, so its pads stay narrow enough for the 0.44 um finger pitch.
proc via1 {x y} {
    pad via1 $x $y 0.26 0.26
    pad m1 $x $y 0.26 0.36
}

proc via2 {x y} {
    pad via2 $x $y 0.28 0.28
    pad m2 $x $y 0.38 0.38
    pad m3 $x $y 0.38 0.38
}

proc via3 {x y} {
    pad via3 $x $y 0.32 0.32
    pad m3 $x $y 0.42 0.42
    pad m4 $x $y 0.42 0.42
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# DEVICE PLACEMENT
# A generated device is centred on its own origin, so the centre of its bounding box is the
# origin whatever the generator draws around it.
proc place {type name x y params {turned 0}} {
    set p [sky130::${type}_defaults]
    foreach {key value} $params { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    if {$turned} {
        rotate 90
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {[magic::i2u [expr {$x2 - $x1}]] / 2.0}]
    set half_height [expr {[magic::i2u [expr {$y2 - $y1}]] / 2.0}]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
    return [list $half_width $half_height]
}

set device_types {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    r035 sky130_fd_pr__res_high_po_0p35
    r141 sky130_fd_pr__res_high_po_1p41
    r035h sky130_fd_pr__res_high_po_0p35
    r141h sky130_fd_pr__res_high_po_1p41
    mim sky130_fd_pr__cap_mim_m3_1
}

proc generator_params {kind w l nf} {
    if {$kind eq "mim"} {
        return [list w $w l $l]
    }
    if {[string match r* $kind]} {
        return [list l $l viagl 100]
    }
    return [list w [expr {$w / double($nf)}] l $l nf $nf viagl 100]
}

# Size of a device as the generator draws it, from a throwaway instance.
proc device_size {kind w l nf} {
    global device_types size_cache
    set key [list $kind $w $l $nf]
    if {![info exists size_cache($key)]} {
        set type [dict get $device_types $kind]
        set size_cache($key) [place $type probe 0 0 [generator_params $kind $w $l $nf] \
            [string match *h $kind]]
        select cell probe
        delete
    }
    return $size_cache($key)
}

# MOS WIRING
# Finger pitch, gate contact offset and guard ring offset are the generator's own, as it draws
# them for these sizes. Gate pads are joined by a metal1 strap above and below the fingers and
# brought out through the guard ring at the centre line. Sources are strapped on metal2 at a
# quarter of the finger height and leave on the left, drains at minus a quarter and leave on the
# right. A single finger keeps both straps on its centre line. The body is taken from the left
# guard ring. With its gate contacts alternating, the generator holds the finger pitch at
# 0.48 um for every length up to 0.19 um.
proc mos_wires {kind w l nf nets x y half_width half_height} {
    lassign $nets drain gate source body
    set finger [expr {$w / double($nf)}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$interleaved ? max($l, 0.19) + 0.29 : $l + 0.29}]
    set gate_offset [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set pad_half [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set gate_y [expr {$finger / 2.0 + $gate_offset}]
    set riser_y [expr {$half_height + 0.25}]
    set left_pin [expr {$x - $half_width - 0.5}]
    set right_pin [expr {$x + $half_width + 0.5}]
    set guard_x [expr {$x - $half_width + 0.265}]

    foreach side {1 -1} {
        set xs {}
        for {set i 0} {$i < $nf} {incr i} {
            if {$interleaved && ($i % 2 == 1) != ($side == 1)} { continue }
            lappend xs [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
        }
        set low [expr {min([tcl::mathfunc::min {*}$xs] - $pad_half, $x - 0.115)}]
        set high [expr {max([tcl::mathfunc::max {*}$xs] + $pad_half, $x + 0.115)}]
        hwire m1 $low $high [expr {$y + $side * $gate_y}] 0.23
        vwire m1 $x [expr {$y + $side * $gate_y}] [expr {$y + $side * $riser_y}] 0.23
        via1 $x [expr {$y + $side * $riser_y}]
    }

    if {$nf == 1} {
        set source_y $y
        set drain_y $y
    } else {
        set source_y [expr {$y + $finger / 4.0}]
        set drain_y [expr {$y - $finger / 4.0}]
    }
    set first_drain {}
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe [expr {$x + ($j - $nf / 2.0) * $pitch}]
        if {$j % 2 == 0} {
            via1 $stripe $source_y
            set last_source $stripe
        } else {
            via1 $stripe $drain_y
            if {$first_drain eq ""} { set first_drain $stripe }
        }
    }
    hwire m2 $left_pin [expr {$last_source + 0.13}] $source_y 0.32
    hwire m2 [expr {$first_drain - 0.13}] $right_pin $drain_y 0.32

    set body_y [expr {$y - $finger / 2.0 - 0.35}]
    via1 $guard_x $body_y

    return [list \
        [list $source $left_pin $source_y] \
        [list $drain $right_pin $drain_y] \
        [list $gate $x [expr {$y + $riser_y}]] \
        [list $gate $x [expr {$y - $riser_y}]] \
        [list $body $guard_x $body_y]]
}

# RESISTOR WIRING
# The upper head leaves on the left and the lower head on the right, both on metal2.
proc res_wires {l nets x y half_width} {
    lassign $nets upper lower body
    set head_y [expr {$l / 2.0 + 1.0}]
    set left_pin [expr {$x - $half_width - 0.5}]
    set right_pin [expr {$x + $half_width + 0.5}]
    set guard_x [expr {$x - $half_width + 0.265}]
    via1 $x [expr {$y + $head_y}]
    hwire m2 $left_pin [expr {$x + 0.13}] [expr {$y + $head_y}] 0.32
    via1 $x [expr {$y - $head_y}]
    hwire m2 [expr {$x - 0.13}] $right_pin [expr {$y - $head_y}] 0.32
    via1 $guard_x $y
    return [list \
        [list $upper $left_pin [expr {$y + $head_y}]] \
        [list $lower $right_pin [expr {$y - $head_y}]] \
        [list $body $guard_x $y]]
}

# A resistor turned clockwise has its upper head on the right and its left guard on top.
proc turned_res_wires {l nets x y half_height} {
    lassign $nets upper lower body
    set head_x [expr {$l / 2.0 + 1.0}]
    set guard_y [expr {$y + $half_height - 0.265}]
    via1 [expr {$x + $head_x}] $y
    via1 [expr {$x - $head_x}] $y
    via1 $x $guard_y
    return [list \
        [list $upper [expr {$x + $head_x}] $y] \
        [list $lower [expr {$x - $head_x}] $y] \
        [list $body $x $guard_y]]
}

# MIM WIRING
# The bottom plate is metal3 itself and leaves on the right. Its stub keeps 0.45 um from the
# plate, because wide metal3 needs 0.4 um even from its own net. The top plate leaves on metal4
# to the left and drops to metal3 1.4 um out, because metal3 must keep 1.34 um from the MIM
# layer. The row leaves an extra micron left of a MIM for that.
set mim_margin 1.0

proc mim_wires {nets x y half_width} {
    lassign $nets top bottom
    set left_pin [expr {$x - $half_width - 1.4}]
    set right_pin [expr {$x + $half_width + 0.6}]
    hwire m4 $left_pin [expr {$x - $half_width + 1.5}] $y 0.6
    via3 $left_pin $y
    hwire m3 [expr {$x + $half_width - 0.5}] $right_pin $y 0.6
    return [list [list $top $left_pin $y] [list $bottom $right_pin $y]]
}

# ROWS AND CHANNELS
# A row of devices has one routing channel, below it (down) or above it (up). Every net of the
# row owns one metal2 track in the channel, and every pin drops a metal3 stub onto its track.
# Tracks of nets that leave the row run west to a metal3 trunk in the spine. A device of kind
# mim is a MIM capacitor with its w and l in um and its nets given as top and bottom plate.
set track_pitch 0.6
set device_gap 2.0

# Tracks follow the order in which nets first appear in the row, except that the nets of a
# script's track_order list, where it sets one, come first and in that list's order.
proc row_nets {devices} {
    global track_order
    set nets {}
    foreach device $devices {
        foreach net [lindex $device 5] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    if {![info exists track_order]} { return $nets }
    set first [lmap net $track_order { if {$net ni $nets} continue; set net }]
    set rest [lmap net $nets { if {$net in $first} continue; set net }]
    return [concat $first $rest]
}

proc row_height {devices} {
    set height 0
    foreach device $devices {
        lassign $device name kind w l nf
        set height [expr {max($height, 2 * [lindex [device_size $kind $w $l $nf] 1] + 0.9)}]
    }
    return $height
}

proc row_span {devices} {
    global track_pitch
    return [expr {[row_height $devices] + [llength [row_nets $devices]] * $track_pitch + 1.6}]
}

proc draw_row {devices x0 top direction} {
    global device_types track_pitch device_gap mim_margin trunk_x
    set nets [row_nets $devices]
    set height [row_height $devices]
    set channel [expr {[llength $nets] * $track_pitch + 0.4}]
    if {$direction eq "down"} {
        set row_bottom [expr {$top - $height}]
        set first_track [expr {$row_bottom - 0.5}]
        set bottom [expr {$row_bottom - $channel}]
    } else {
        set first_track [expr {$top - 0.5}]
        set row_top [expr {$top - $channel}]
        set bottom [expr {$row_top - $height}]
    }

    # DEVICES
    set pins {}
    set x [expr {$x0 - $device_gap / 2.0}]
    foreach device $devices {
        lassign $device name kind w l nf nets_of_device
        lassign [device_size $kind $w $l $nf] half_width half_height
        if {$kind eq "mim"} {
            set x [expr {$x + $mim_margin}]
        }
        set x [expr {$x + $device_gap / 2.0 + $half_width}]
        if {$direction eq "down"} {
            set y [expr {$row_bottom + 0.45 + $half_height}]
        } else {
            set y [expr {$row_top - 0.45 - $half_height}]
        }
        place [dict get $device_types $kind] $name $x $y [generator_params $kind $w $l $nf] \
            [string match *h $kind]
        if {$kind eq "mim"} {
            lappend pins {*}[mim_wires $nets_of_device $x $y $half_width]
        } elseif {[string match r*h $kind]} {
            lappend pins {*}[turned_res_wires $l $nets_of_device $x $y $half_height]
        } elseif {[string match r* $kind]} {
            lappend pins {*}[res_wires $l $nets_of_device $x $y $half_width]
        } else {
            lappend pins {*}[mos_wires $kind $w $l $nf $nets_of_device $x $y \
                $half_width $half_height]
        }
        set x [expr {$x + $half_width + $device_gap / 2.0}]
    }

    # TRACKS AND STUBS
    set index 0
    foreach net $nets {
        set track_y [expr {$first_track - $index * $track_pitch}]
        set xs {}
        foreach pin $pins {
            lassign $pin pin_net pin_x pin_y
            if {$pin_net ne $net} { continue }
            via2 $pin_x $pin_y
            vwire m3 $pin_x $pin_y $track_y 0.3
            via2 $pin_x $track_y
            lappend xs $pin_x
        }
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            via2 $trunk_x($net) $track_y
            trunk_reach $net $track_y
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_y 0.3
        incr index
    }
    return [expr {$bottom - 1.2}]
}

proc trunk_reach {net y} {
    global trunk_low trunk_high
    if {![info exists trunk_low($net)]} {
        set trunk_low($net) $y
        set trunk_high($net) $y
    }
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

proc draw_trunks {} {
    global trunk_x trunk_low trunk_high
    foreach net [array names trunk_x] {
        if {![info exists trunk_low($net)]} { continue }
        vwire m3 $trunk_x($net) [expr {$trunk_low($net) - 0.3}] [expr {$trunk_high($net) + 0.3}] 0.5
    }
}

# UPPER METAL
# A via4 pad is wider than the 1 um trunk pitch of a spine, so it needs one free neighbour
# column. Its metal5 pad is too small on its own (met5.4) and must sit on a metal5 strap.
proc via4 {x y} {
    pad via4 $x $y 1.18 1.18
    pad m4 $x $y 1.18 1.18
    pad m5 $x $y 1.6 1.6
}

# A straight strap through a list of corner points, each segment carried half a width past its
# ends so that the corners close.
proc strap {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# VIA ARRAYS
# A contact area that Magic fills with as many cuts as fit, for straps that carry the sensor
# current between layers.
proc via3_block {x1 y1 x2 y2} {
    rect via3 $x1 $y1 $x2 $y2
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc via4_block {x1 y1 x2 y2} {
    rect via4 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect m5 [expr {$x1 - 0.21}] [expr {$y1 - 0.21}] [expr {$x2 + 0.21}] [expr {$y2 + 0.21}]
}
