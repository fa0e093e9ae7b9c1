source [file join [file dirname [file normalize [info script]]] draw.tcl]

# PG MIRROR
# Sizes follow cells/soarelle_bias.spice, in the row format of draw.tcl. The diode XPD and its
# three 10 uA copies are units of w 16 l 2, with the copies on either side of the diode and a
# dummy at each end. The short boost copies and their switches close the row, which keeps bk_drv,
# bk_cnv and bk_tia in its channel.
set pg_mirror {
    {XPDUM1 pfet 16 2 1 {VDD VDD VDD VDD}}
    {XPOT pfet 16 2 1 {ib_tia pg VDD VDD}}
    {XPOD pfet 16 2 1 {ib_drv pg VDD VDD}}
    {XPD pfet 16 2 1 {pg pg VDD VDD}}
    {XPOC pfet 16 2 1 {ib_cnv pg VDD VDD}}
    {XPDUM2 pfet 16 2 1 {VDD VDD VDD VDD}}
    {XPBD pfet 7 0.5 1 {bk_drv pg VDD VDD}}
    {XPBC pfet 7 0.5 1 {bk_cnv pg VDD VDD}}
    {XPBT pfet 7 0.5 1 {bk_tia pg VDD VDD}}
    {XPSD pfet 1 0.15 1 {ib_drv kick_b bk_drv VDD}}
    {XPSC pfet 1 0.15 1 {ib_cnv kick_b bk_cnv VDD}}
    {XPST pfet 1 0.15 1 {ib_tia kick_b bk_tia VDD}}
}

# NR MIRROR AND NMOS
# XNR and XNM are drawn as two units of w 2 each, in the order XNR XNM XNM XNR, between their
# cascodes and two dummies.
set nr_mirror {
    {XNDUM1 nfet 2 1 1 {VSS VSS VSS VSS}}
    {XNRC nlvt 16 0.5 2 {IBIAS IBIAS nrc VSS}}
    {XNR1 nfet 2 1 1 {nrc IBIAS VSS VSS}}
    {XNM1 nfet 2 1 1 {nmc nr VSS VSS}}
    {XNM2 nfet 2 1 1 {nmc nr VSS VSS}}
    {XNR2 nfet 2 1 1 {nrc IBIAS VSS VSS}}
    {XNMC nlvt 16 0.5 2 {pg nr nmc VSS}}
    {XNDUM2 nfet 2 1 1 {VSS VSS VSS VSS}}
    {XNP nfet 1 0.15 1 {IBIAS enable nr VSS}}
    {XNG nfet 1 0.15 1 {nr enable_b VSS VSS}}
    {XNI1 nfet 4 0.5 1 {enable_b EN VSS VSS}}
    {XNI2 nfet 8 0.5 1 {enable enable_b VSS VSS}}
    {XNK1 nfet 1 0.15 1 {kick_b enable nk VSS}}
    {XNK2 nfet 1 0.15 1 {nk dly VSS VSS}}
    {XNV nfet 2 0.15 1 {vb enable VSS VSS}}
    {XNO nfet 1 0.15 1 {vocm enable_b VSS VSS}}
    {XNDL nfet 1 20 1 {dly enable VSS VSS}}
}

# CAPACITORS AND PMOS LOGIC
set capacitors {
    {XCDL mim 22 22 1 {dly VSS}}
    {XCV1 mim 22 22 1 {vocm VSS}}
    {XCV2 mim 22 22 1 {vocm VSS}}
    {XPI1 pfet 8 0.5 1 {enable_b EN VDD VDD}}
    {XPI2 pfet 16 0.5 2 {enable enable_b VDD VDD}}
    {XPU pfet 1 0.15 1 {pg enable VDD VDD}}
    {XPDL pfet 1 0.15 1 {dly enable VDD VDD}}
    {XPK1 pfet 1 0.15 1 {kick_b enable VDD VDD}}
    {XPK2 pfet 1 0.15 1 {kick_b dly VDD VDD}}
    {XPV pfet 8 0.5 1 {vt enable_b VDD VDD}}
}

# VOCM DIVIDER
# Each 90 um resistor lies on its side in a low row of its own.
set divider_top {
    {XRV1 r035h 0.35 90 1 {vt vocm VSS}}
}

set divider_bottom {
    {XRV2 r035h 0.35 90 1 {vocm vb VSS}}
}

# TOP CELL
# Nets that leave their row, and every port, get a metal3 trunk in a spine west of the rows.
set bias_ports {VDD VSS EN IBIAS enable enable_b vocm ib_drv ib_cnv ib_tia}
set bias_rows [list $pg_mirror $nr_mirror $capacitors $divider_top $divider_bottom]

load soarelle_bias
box 0 0 0 0

foreach row $bias_rows {
    foreach net [row_nets $row] { incr uses($net) }
}
set index 0
foreach net [lsort [array names uses]] {
    if {$uses($net) > 1 || $net in $bias_ports} {
        set trunk_x($net) [expr {$index * 1.0}]
        incr index
    }
}
set block_x [expr {$index * 1.0 + 2.0}]

set y 0
foreach row $bias_rows {
    set y [draw_row $row $block_x $y down]
}
draw_trunks

foreach net $bias_ports {
    set x $trunk_x($net)
    set y [expr {($trunk_low($net) + $trunk_high($net)) / 2.0}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
}

file mkdir build/layout
select top cell
gds write build/layout/soarelle_bias.gds
quit -noprompt
