source [file join [file dirname [file normalize [info script]]] draw.tcl]

dict set device_types r069 sky130_fd_pr__res_high_po_0p69
dict set device_types r285 sky130_fd_pr__res_high_po_2p85

# MATCHED TRACKS
# The P and N nets of each pair take neighbouring tracks of one row. Both tracks, and the tracks
# just outside them, run from the spine to the row's far end, so DRIVE and drive_n, and each pair
# of follower nodes, see the same wire length and the same coupling.
set pairs {{DRIVE drive_n} {gp gn} {sp_i sn_i} {sp_o sn_o} {ap_o an_o} {pbp pbn} {gap gan}
    {fp_o fn_o} {fp_i fn_i} {EXC_P EXC_N}}

# The P nets of the pairs come first, from the outside in, and the N nets after them in mirror
# order, so each P net has the same neighbours as its N twin. The outermost pair of every row is
# one that a few fF do not move (the low-impedance outputs and excitation inputs, or nets already
# held by large capacitors), because its outer neighbours differ. In the first layout the sources'
# drain sn_o ran between pbp and pbn and put 18 fF on pbp alone, a 0.16 % P/N gain error.
set track_order {
    EXC_P DRIVE ap_o pbp sp_o fp_i gp gap sp_i fp_o zp pgp pap
    pan pgn zn fn_o sn_i gan gn fn_i sn_o pbn an_o drive_n EXC_N
}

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
# Name, kind, total width, length, fingers and nets, as in draw.tcl. The rows that hold a follower
# loop's nodes (sources, inputs, level shifters, shunts, their clamps and lead networks, and the
# class-AB coupling) lie next to each other, so those nodes keep short trunks and the loops their
# phase margin. Dummies (XNDUM, XPDUM, XRDUM) have every terminal on one rail. The P and N units
# of each matched group alternate in their row, ABBA where there are four or more, between end
# dummies. The MIM generator stops at 30 um a side, so every larger unit is drawn as two halves of
# the same area (suffixes a and b), which LVS merges back into one.
set clamp_row {
    {XPOFF0 pfet 1 0.15 1 {pbd en VDD VDD}}
    {XPOFF1 pfet 1 0.15 1 {pbp en VDD VDD}}
    {XPOFF2 pfet 1 0.15 1 {pbn en VDD VDD}}
    {XPOFF3 pfet 1 0.15 1 {pbq en VDD VDD}}
    {XPOFF7 pfet 1 0.15 1 {pba en VDD VDD}}
    {XPOFF4 pfet 1 0.15 1 {pr en VDD VDD}}
    {XNOFF0 nfet 1 0.15 1 {ib_drv en_b VSS VSS}}
    {XNOFF7 nfet 1 0.15 1 {xq en_b VSS VSS}}
    {XNOFF8 nfet 1 0.15 1 {fq_o en_b VSS VSS}}
    {XNOFF9 nfet 1 0.15 1 {fq_i en_b VSS VSS}}
    {XNOFF10 nfet 1 0.15 1 {gp en_b VSS VSS}}
    {XNOFF11 nfet 1 0.15 1 {gn en_b VSS VSS}}
    {XNOFF12 nfet 1 0.15 1 {line en_b VSS VSS}}
    {XNOFF13 nfet 1 0.15 1 {so en_b VSS VSS}}
    {XNOFF14 nfet 1 0.15 1 {sd en_b VSS VSS}}
    {XNOFF15 nfet 1 0.15 1 {vrr en_b VSS VSS}}
    {XNOFF16 nfet 1 0.15 1 {vq en_b VSS VSS}}
    {XNOFF17 nfet 1 0.15 1 {sv_o en_b VSS VSS}}
}

set switch_row {
    {XNBV nfet 2 0.15 1 {vrr pre vq VSS}}
    {XNFS nfet 1 0.15 1 {pbd pre pbf VSS}}
    {XPFU pfet 1 0.5 1 {pbf pre VDD VDD}}
    {XNTM nfet 1 0.5 1 {tmr en_b VSS VSS}}
    {XNTI nfet 1 0.5 1 {tl tmr VSS VSS}}
    {XPTI pfet 2 0.5 1 {tl tmr VDD VDD}}
    {XPNA pfet 2 0.5 1 {pre_b en VDD VDD}}
    {XPNB pfet 2 0.5 1 {pre_b tl VDD VDD}}
    {XNNA nfet 2 0.5 1 {pre_b en nna VSS}}
    {XNNB nfet 2 0.5 1 {nna tl VSS VSS}}
    {XNPI nfet 1 0.5 1 {pre pre_b VSS VSS}}
    {XPPI pfet 2 0.5 1 {pre pre_b VDD VDD}}
    {XNSR nfet 1.54 0.15 1 {rrs en VSS VSS}}
}

set nmos_mirror_row {
    {XNDUM1 nfet 4 1 1 {VSS VSS VSS VSS}}
    {XNA0 nfet 4 1 1 {nac ib_drv VSS VSS}}
    {XNM0 nfet 4 1 1 {nmc ib_drv VSS VSS}}
    {XNA1 nfet 4 1 1 {nac ib_drv VSS VSS}}
    {XNR0 nfet 3.64 1 1 {pr ib_drv VSS VSS}}
    {XNM1 nfet 4 1 1 {nmc ib_drv VSS VSS}}
    {XNA2 nfet 4 1 1 {nac ib_drv VSS VSS}}
    {XNB nfet 4 1 1 {nbc ib_drv VSS VSS}}
    {XNM2 nfet 4 1 1 {nmc ib_drv VSS VSS}}
    {XNTQ0 nfet 4 1 1 {fq_o ib_drv VSS VSS}}
    {XNM3 nfet 4 1 1 {nmc ib_drv VSS VSS}}
    {XNA3 nfet 4 1 1 {nac ib_drv VSS VSS}}
    {XNR1 nfet 3.64 1 1 {pr ib_drv VSS VSS}}
    {XNM4 nfet 4 1 1 {nmc ib_drv VSS VSS}}
    {XNA4 nfet 4 1 1 {nac ib_drv VSS VSS}}
    {XNDUM2 nfet 4 1 1 {VSS VSS VSS VSS}}
}

set cascode_row {
    {XNBCa nlvt 8 0.5 1 {ib_drv ib_drv nbc VSS}}
    {XNBCb nlvt 8 0.5 1 {ib_drv ib_drv nbc VSS}}
    {XNMC nlvt 80 0.5 10 {pbd ib_drv nmc VSS}}
    {XNAC nlvt 80 0.5 10 {pba ib_drv nac VSS}}
    {XNLD nlvt 4 4 1 {sd sd VSS VSS}}
    {XNLO nlvt 4 4 1 {so sd VSS VSS}}
}

set pmos_mirror_row {
    {XPDUM1 pfet 66.1 1 8 {VDD VDD VDD VDD}}
    {XPB pfet 66.1 1 8 {pbt pbd VDD VDD}}
    {XPFB pfet 76.8 1 8 {line pbd VDD VDD}}
    {XPDUM2 pfet 76.8 1 8 {VDD VDD VDD VDD}}
    {XPSQ pfet 58.67 1 8 {xq pbq VDD VDD}}
    {XPST0 pfet 5.12 1 1 {st pbd VDD VDD}}
    {XPST1 pfet 15.36 1 1 {st pbf VDD VDD}}
    {XPRD pfet 8 2 1 {pr pr VDD VDD}}
    {XPRO pfet 8 2 1 {vrr pr VDD VDD}}
}

set source_row {
    {XPDUM3 pfet 88 1 11 {VDD VDD VDD VDD}}
    {XPSPA pfet 88 1 11 {sp_o pbp VDD VDD}}
    {XPSNA pfet 88 1 11 {sn_o pbn VDD VDD}}
    {XPSNB pfet 88 1 11 {sn_o pbn VDD VDD}}
    {XPSPB pfet 88 1 11 {sp_o pbp VDD VDD}}
    {XPSPC pfet 88 1 11 {sp_o pbp VDD VDD}}
    {XPSNC pfet 88 1 11 {sn_o pbn VDD VDD}}
    {XPSND pfet 88 1 11 {sn_o pbn VDD VDD}}
    {XPSPD pfet 88 1 11 {sp_o pbp VDD VDD}}
    {XPDUM4 pfet 88 1 11 {VDD VDD VDD VDD}}
}

# The class-AB gates' own network (clamps, precharge switches and bias resistors) closes this row,
# so gap and gan need no trunk. Each gate takes fp_i or fn_i through a capacitive divider, and
# with their wires across the spine the N loop lost 4 deg at ff_hot (44.8 deg).
set classab_row {
    {XPDUM5 pfet 96 0.5 12 {VDD VDD VDD VDD}}
    {XPAP0 pfet 96 0.5 12 {ap_o gap VDD VDD}}
    {XPAN0 pfet 96 0.5 12 {an_o gan VDD VDD}}
    {XPBA0 pfet 96 0.5 12 {pba pba VDD VDD}}
    {XPBA1 pfet 96 0.5 12 {pba pba VDD VDD}}
    {XPAN1 pfet 96 0.5 12 {an_o gan VDD VDD}}
    {XPAP1 pfet 96 0.5 12 {ap_o gap VDD VDD}}
    {XPDUM6 pfet 96 0.5 12 {VDD VDD VDD VDD}}
    {XPAQ pfet 32 0.5 4 {sv_o pba VDD VDD}}
    {XPOFF5 pfet 1 0.15 1 {gap en VDD VDD}}
    {XPOFF6 pfet 1 0.15 1 {gan en VDD VDD}}
    {XNPA nfet 1 0.15 1 {pba pre pap VSS}}
    {XRAPP r035 0.35 20 1 {pap gap VSS}}
    {XRAPN r035 0.35 20 1 {pan gan VSS}}
    {XNPN nfet 1 0.15 1 {pba pre pan VSS}}
    {XRAP r035h 0.35 80 1 {pba gap VSS}}
    {XRAN r035h 0.35 80 1 {pba gan VSS}}
}

set input_row {
    {XNDUM3 nlvt 96 0.15 12 {VSS VSS VSS VSS}}
    {XNIPA nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNINA nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNINB nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNIPB nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNIPC nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNINC nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNIND nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNIPD nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNIPE nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNINE nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNINF nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNIPF nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNIPG nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNING nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNINH nlvt 96 0.15 12 {sn_i gn drive_n VSS}}
    {XNIPH nlvt 96 0.15 12 {sp_i gp DRIVE VSS}}
    {XNDUM4 nlvt 96 0.15 12 {VSS VSS VSS VSS}}
}

set shift_row {
    {XNDUM5 nlvt 8 0.5 1 {VSS VSS VSS VSS}}
    {XNTP0 nfet 4 1 1 {fp_o ib_drv VSS VSS}}
    {XNTN0 nfet 4 1 1 {fn_o ib_drv VSS VSS}}
    {XNLP0 nlvt 8 0.5 1 {VDD sp_i fp_o VSS}}
    {XNLN0 nlvt 8 0.5 1 {VDD sn_i fn_o VSS}}
    {XNLN1 nlvt 8 0.5 1 {VDD sn_i fn_o VSS}}
    {XNLP1 nlvt 8 0.5 1 {VDD sp_i fp_o VSS}}
    {XNTN1 nfet 4 1 1 {fn_o ib_drv VSS VSS}}
    {XNTP1 nfet 4 1 1 {fp_o ib_drv VSS VSS}}
    {XNTP2 nfet 4 1 1 {fp_o ib_drv VSS VSS}}
    {XNTN2 nfet 4 1 1 {fn_o ib_drv VSS VSS}}
    {XNLP2 nlvt 8 0.5 1 {VDD sp_i fp_o VSS}}
    {XNLN2 nlvt 8 0.5 1 {VDD sn_i fn_o VSS}}
    {XNLN3 nlvt 8 0.5 1 {VDD sn_i fn_o VSS}}
    {XNLP3 nlvt 8 0.5 1 {VDD sp_i fp_o VSS}}
    {XNTN3 nfet 4 1 1 {fn_o ib_drv VSS VSS}}
    {XNTP3 nfet 4 1 1 {fp_o ib_drv VSS VSS}}
    {XNDUM6 nlvt 8 0.5 1 {VSS VSS VSS VSS}}
    {XNSP nlvt 64 0.5 8 {DRIVE fp_i VSS VSS}}
    {XNSN nlvt 64 0.5 8 {drive_n fn_i VSS VSS}}
    {XNOFF1 nfet 1 0.15 1 {sp_i en_b VSS VSS}}
    {XNOFF4 nfet 1 0.15 1 {sn_i en_b VSS VSS}}
    {XNOFF2 nfet 1 0.15 1 {fp_o en_b VSS VSS}}
    {XNOFF5 nfet 1 0.15 1 {fn_o en_b VSS VSS}}
    {XNOFF3 nfet 1 0.15 1 {fp_i en_b VSS VSS}}
    {XNOFF6 nfet 1 0.15 1 {fn_i en_b VSS VSS}}
    {XRZP r285 2.85 3 1 {sp_i zp VSS}}
    {XRZN r285 2.85 3 1 {sn_i zn VSS}}
}

set replica_row {
    {XNLQ0 nlvt 8 0.5 1 {VDD xq fq_o VSS}}
    {XNSQ nlvt 10.67 0.5 1 {sv_o fq_i VSS VSS}}
    {XNIQA nlvt 64 0.15 8 {xq line sv_o VSS}}
    {XNIQB nlvt 64 0.15 8 {xq line sv_o VSS}}
    {XPFL plvt 64 0.5 8 {VSS so line line}}
    {XPIA plvt 32 2 4 {sd vq st st}}
    {XPIB plvt 32 2 4 {so sv_i st st}}
}

# The long resistors lie on their side, two to four a row, so the rows stay about as wide as the
# capacitor rows.
set long_resistor_row_a {
    {XRFP r035h 0.35 25 1 {pbd pbp VSS}}
    {XRFN r035h 0.35 25 1 {pbd pbn VSS}}
    {XRFQ r035h 0.35 100 1 {pbd pbq VSS}}
    {XRFV r035h 0.35 110 1 {vrr vq VSS}}
}

set timer_resistor_row_a {
    {XRTM0 r035h 0.35 180 1 {en tm1 VSS}}
    {XRSN r035h 0.35 200 1 {pre swn VSS}}
}

set timer_resistor_row_b {
    {XRTM1 r035h 0.35 180 1 {tm1 tmr VSS}}
    {XRSP r035h 0.35 200 1 {pre_b swp VSS}}
}

# The precharge switches sit beside their resistors, mirrored about the row's centre, so pgp and
# pgn stay inside this row with tracks of the same length. Through XRPP and XRPN each of them
# loads its gate, and 10 fF more on pgn, from a trunk across the spine, was a 0.1 % gain error.
set gate_resistor_row {
    {XNGP nlvt 4 0.5 1 {line swn pgp VSS}}
    {XPGP plvt 4 0.5 1 {line swp pgp line}}
    {XRDUM1 r069 0.69 43 1 {VSS VSS VSS}}
    {XRGP r069 0.69 43 1 {line gp VSS}}
    {XRPP r069 0.69 21 1 {pgp gp VSS}}
    {XRPN r069 0.69 21 1 {pgn gn VSS}}
    {XRGN r069 0.69 43 1 {line gn VSS}}
    {XRDUM2 r069 0.69 43 1 {VSS VSS VSS}}
    {XPGN plvt 4 0.5 1 {line swp pgn line}}
    {XNGN nlvt 4 0.5 1 {line swn pgn VSS}}
    {XRPB r069 0.69 30 1 {pbt pbd VSS}}
    {XRZQ r285 2.85 12 1 {xq zq VSS}}
}

set reference_resistor_row {
    {XRR0 r141 1.41 5.5 1 {vrr rr1 VSS}}
    {XRR1 r141 1.41 5.5 1 {rr1 rr2 VSS}}
    {XRR2 r141 1.41 5.5 1 {rr2 rr3 VSS}}
    {XRR3 r141 1.41 5.5 1 {rr3 rr4 VSS}}
    {XRR4 r141 1.41 5.5 1 {rr4 rr5 VSS}}
    {XRR5 r141 1.41 5.5 1 {rr5 rr6 VSS}}
    {XRR6 r141 1.41 5.5 1 {rr6 rr7 VSS}}
    {XRR7 r141 1.41 5.5 1 {rr7 rr8 VSS}}
    {XRR8 r141 1.41 5.5 1 {rr8 rr9 VSS}}
    {XRR9 r141 1.41 5.5 1 {rr9 rr10 VSS}}
    {XRR10 r141 1.41 5.5 1 {rr10 rr11 VSS}}
    {XRR11 r141 1.41 5.5 1 {rr11 rr12 VSS}}
    {XRR12 r141 1.41 5.5 1 {rr12 rrs VSS}}
}

# The coupling halves form a checkerboard over two rows, P on the even places of the first row and
# the odd places of the second, so P and N share one centroid.
set coupling_row_a {
    {XCCP0a mim 16.015 30 1 {gp EXC_P}}
    {XCCN0a mim 16.015 30 1 {gn EXC_N}}
    {XCCP0b mim 16.015 30 1 {gp EXC_P}}
    {XCCN0b mim 16.015 30 1 {gn EXC_N}}
    {XCCP1a mim 16.015 30 1 {gp EXC_P}}
    {XCCN1a mim 16.015 30 1 {gn EXC_N}}
    {XCCP1b mim 16.015 30 1 {gp EXC_P}}
    {XCCN1b mim 16.015 30 1 {gn EXC_N}}
    {XCCP2a mim 16.015 30 1 {gp EXC_P}}
    {XCCN2a mim 16.015 30 1 {gn EXC_N}}
}

set coupling_row_b {
    {XCCN2b mim 16.015 30 1 {gn EXC_N}}
    {XCCP2b mim 16.015 30 1 {gp EXC_P}}
    {XCCN3a mim 16.015 30 1 {gn EXC_N}}
    {XCCP3a mim 16.015 30 1 {gp EXC_P}}
    {XCCN3b mim 16.015 30 1 {gn EXC_N}}
    {XCCP3b mim 16.015 30 1 {gp EXC_P}}
    {XCCN4a mim 16.015 30 1 {gn EXC_N}}
    {XCCP4a mim 16.015 30 1 {gp EXC_P}}
    {XCCN4b mim 16.015 30 1 {gn EXC_N}}
    {XCCP4b mim 16.015 30 1 {gp EXC_P}}
}

set filter_capacitor_row {
    {XCFPa mim 16.015 30 1 {pbp VDD}}
    {XCFPb mim 16.015 30 1 {pbp VDD}}
    {XCFNa mim 16.015 30 1 {pbn VDD}}
    {XCFNb mim 16.015 30 1 {pbn VDD}}
    {XCFQ mim 15.5 15.5 1 {pbq VDD}}
}

set reference_capacitor_row {
    {XCV0a mim 16.015 30 1 {vq VSS}}
    {XCV0b mim 16.015 30 1 {vq VSS}}
    {XCV1a mim 16.015 30 1 {vq VSS}}
    {XCV1b mim 16.015 30 1 {vq VSS}}
    {XCTM0a mim 16.015 30 1 {tmr VSS}}
    {XCTM0b mim 16.015 30 1 {tmr VSS}}
    {XCTM1a mim 16.015 30 1 {tmr VSS}}
    {XCTM1b mim 16.015 30 1 {tmr VSS}}
    {XCSOa mim 16.015 30 1 {so VSS}}
    {XCSOb mim 16.015 30 1 {so VSS}}
    {XCS1a mim 16.015 30 1 {so VSS}}
    {XCS1b mim 16.015 30 1 {so VSS}}
    {XCSN mim 10 10 1 {swn VSS}}
    {XCSP mim 10 10 1 {swp VSS}}
    {XCQ mim 16 16 1 {zq VSS}}
}

set follower_capacitor_row {
    {XCAP0a mim 16.015 30 1 {fp_i gap}}
    {XCAP0b mim 16.015 30 1 {fp_i gap}}
    {XCAN0a mim 16.015 30 1 {fn_i gan}}
    {XCAN0b mim 16.015 30 1 {fn_i gan}}
    {XCAN1a mim 16.015 30 1 {fn_i gan}}
    {XCAN1b mim 16.015 30 1 {fn_i gan}}
    {XCAP1a mim 16.015 30 1 {fp_i gap}}
    {XCAP1b mim 16.015 30 1 {fp_i gap}}
    {XCPa mim 17.065 30 1 {zp VSS}}
    {XCPb mim 17.065 30 1 {zp VSS}}
    {XCNa mim 17.065 30 1 {zn VSS}}
    {XCNb mim 17.065 30 1 {zn VSS}}
}


# TOP CELL
# One spine of metal3 trunks on the west, rows of devices east of it. Every net that leaves its
# row or is a port owns a trunk, and every port is labelled on its trunk.
set driver_ports {
    VDD VSS en en_b ib_drv EXC_P EXC_N DRIVE drive_n vq fp_o fp_i fn_o fn_i fq_o fq_i sv_o sv_i
    sp_o sp_i sn_o sn_i ap_o an_o
}
set driver_rows [list $clamp_row $switch_row $nmos_mirror_row $cascode_row $pmos_mirror_row \
    $source_row $classab_row $input_row $shift_row $follower_capacitor_row $replica_row \
    $long_resistor_row_a $timer_resistor_row_a $timer_resistor_row_b \
    $gate_resistor_row $reference_resistor_row $coupling_row_a $coupling_row_b \
    $filter_capacitor_row $reference_capacitor_row]

# Each P and N pair of trunks lies between two quiet nets (rails and bias lines), so both see the
# same neighbours in the spine.
set spine_order {
    VDD DRIVE drive_n VSS gp gn pbd sp_i sn_i ib_drv sp_o sn_o en ap_o an_o en_b gap gan pba
    fp_o fn_o pbq fp_i fn_i vq EXC_P EXC_N pre pbp pbn pre_b zp zn pr
}

load soarelle_driver
box 0 0 0 0

foreach row $driver_rows {
    foreach net [row_nets $row] { incr uses($net) }
}
set index 0
foreach net [concat $spine_order [lsort [array names uses]]] {
    if {[info exists trunk_x($net)] || ![info exists uses($net)]} { continue }
    if {$uses($net) > 1 || $net in $driver_ports} {
        set trunk_x($net) [expr {$index * 1.0}]
        incr index
    }
}
set block_x [expr {$index * 1.0 + 2.0}]

set y 0.0
foreach row $driver_rows {
    even_pairs $row $block_x $y down
    set y [draw_row $row $block_x $y down]
}
draw_trunks

foreach net $driver_ports {
    set x $trunk_x($net)
    set y [expr {($trunk_low($net) + $trunk_high($net)) / 2.0}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
}

file mkdir build/layout
select top cell
gds write build/layout/soarelle_driver.gds
quit -noprompt
