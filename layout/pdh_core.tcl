# SETUP
set out_dir build/gds
file mkdir $out_dir
drc off
load pdh_core -silent
box 0um 0um 0um 0um

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# TRACKS
# Bottom to top: loop nodes on short straps, supplies around hold, then the rest with the switch controls on top.
# Nets in braces share a level because their spans do not overlap. s6 sits low so that its strap leaves the hold
# strap of MS6 early.
set track_order {
    {ota s6} vg inn out in vss hold vdd gb x gbp gn gp nr na pbias nb on op vbl nsa nsb psa psb pa pb swa swb
    vsw vm ibias pq vbn vbp vy pr vcn vcp pd pd_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b s5 s5_b s6_b
}
set wide_tracks {vss vdd}
set track_y [dict create]
set track_w [dict create]
set track_nets [concat {*}$track_order]
set y 1.3
foreach level $track_order {
    set width [expr {[lsearch -exact $wide_tracks [lindex $level 0]] >= 0 ? 1.0 : 0.3}]
    set y [expr {$y + $width / 2.0}]
    foreach net $level {
        dict set track_y $net $y
        dict set track_w $net $width
    }
    set y [expr {$y + $width / 2.0 + 0.8}]
}
set channel_top $y
set track_x [dict create]

proc track_use {net x} {
    global track_x
    dict lappend track_x $net $x
}

# Metal3 strap from y up to the net's track
proc strap {net x y} {
    global track_y
    set ty [dict get $track_y $net]
    rect metal3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    track_use $net $x
}

# DEVICES
# Device tops sit on y = 0 and hang down. Each terminal goes up on a Metal3 strap to its net's Metal4 track,
# and capacitor plates come down on Metal5.
set cursor 0.0
set gap 0.6
set row_bottom 0.0

# draw a MOSFET with its left diffusion edge on the cursor and strap drain, gate and source
proc fet {type name w l drain gate source} {
    global cursor gap row_bottom
    set cx [expr {$cursor + $l / 2.0 + 0.34}]
    set cy [expr {-($w / 2.0 + 0.37)}]
    if {$type eq "n"} {
        set width [expr {$l + 0.68}]
        set height [expr {$w + 0.74}]
        set device sg13g2::sg13_hv_nmos
    } else {
        set width [expr {$l + 1.92}]
        set height [expr {$w + 1.24}]
        set device sg13g2::sg13_hv_pmos
    }
    box [snap [expr {$cx - $width / 2.0}]]um [snap [expr {$cy - $height / 2.0}]]um \
        [snap [expr {$cx - $width / 2.0}]]um [snap [expr {$cy - $height / 2.0}]]um
    magic::gencell $device $name w $w l $l nf 1 m 1 guard 0
    select cell $name
    set bbox [box values]
    select clear
    if {abs(([lindex $bbox 0] + [lindex $bbox 2]) / 2.0 - $cx) > 0.003
        || abs(([lindex $bbox 1] + [lindex $bbox 3]) / 2.0 - $cy) > 0.003} {
        error "$name placed at $bbox, not centred on $cx $cy"
    }

    set offset [expr {$l / 2.0 + 0.19}]
    set stripe_top [expr {$cy + $w / 2.0 - 0.03}]
    foreach {net x} [list $drain [expr {$cx - $offset}] $source [expr {$cx + $offset}]] {
        rect via2 [expr {$x - 0.1}] [expr {$stripe_top - 0.25}] [expr {$x + 0.1}] [expr {$stripe_top - 0.05}]
        strap $net $x [expr {$stripe_top - 0.3}]
    }
    set pad_y [expr {$cy + $w / 2.0 + 0.22}]
    rect via2 [expr {$cx - 0.1}] [expr {$pad_y - 0.1}] [expr {$cx + 0.1}] [expr {$pad_y + 0.1}]
    strap $gate $cx [expr {$pad_y - 0.15}]

    # short gates and narrow channels leave the kit's pads under the minimum metal area
    set low_pad_y [expr {$cy - $w / 2.0 - 0.22}]
    rect metal2 [expr {$cx - 0.2}] [expr {$pad_y - 0.05}] [expr {$cx + 0.2}] [expr {$pad_y + 0.4}]
    rect metal2 [expr {$cx - 0.2}] [expr {$low_pad_y - 0.4}] [expr {$cx + 0.2}] [expr {$low_pad_y + 0.05}]
    foreach x [list [expr {$cx - $offset}] [expr {$cx + $offset}]] side {-1 1} {
        set outer [expr {$x + $side * ($w < 0.45 ? 0.35 : 0.3)}]
        if {$w < 0.8} {
            rect metal2 [expr {$x - $side * 0.1}] [expr {$cy - $w / 2.0 + 0.03}] $outer [expr {$cy + $w / 2.0 - 0.03}]
        }
        if {$w < 0.5} {
            rect metal1 [expr {$x - $side * 0.15}] [expr {$cy - 0.13}] [expr {$x + $side * 0.35}] [expr {$cy + 0.13}]
        }
    }

    set bottom [expr {-($w + 0.74)}]
    if {$bottom < $row_bottom} {set row_bottom $bottom}
    set cursor [expr {$cursor + $l + 0.68 + $gap}]
}

# a dummy with every terminal on the rail
proc dummy {type w l rail} {
    global dummy_count
    incr dummy_count
    fet $type DUMMY$dummy_count $w $l $rail $rail $rail
}
set dummy_count 0

# tap diffusion ring with a stacked via1/via2 tie at each top corner
proc ring {type net x1 y1 x2 y2} {
    if {$type eq "n"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
        rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diffusion $a1 $b1 $a2 $b2
        rect $contact [expr {$a1 + 0.15}] [expr {$b1 + 0.15}] [expr {$a2 - 0.15}] [expr {$b2 - 0.15}]
        rect metal1 [expr {$a1 + 0.1}] [expr {$b1 + 0.1}] [expr {$a2 - 0.1}] [expr {$b2 - 0.1}]
    }
    set ty [expr {$y2 - 0.3}]
    foreach tx [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        rect via1 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
        rect metal2 [expr {$tx - 0.25}] [expr {$ty - 0.2}] [expr {$tx + 0.25}] [expr {$ty + 0.2}]
        rect via2 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
        strap $net $tx [expr {$ty - 0.15}]
    }
}

# a group of devices inside one tap ring; body is the ring's net
proc group {type net body} {
    global cursor row_bottom
    set x1 $cursor
    set cursor [expr {$cursor + 1.1}]
    set row_bottom 0.0
    uplevel 1 $body
    set x2 [expr {$cursor - 0.6 + 1.1}]
    ring $type $net $x1 [expr {$row_bottom - 1.1}] $x2 1.1
    set cursor [expr {$x2 + 3.0}]
}

# RESISTORS
proc rppd {name w l plus minus} {
    global cursor row_bottom
    set cx [expr {$cursor + 1.27}]
    set cy -3.0
    box [snap [expr {$cx - 0.81}]]um [snap [expr {$cy - 2.49}]]um [snap [expr {$cx - 0.81}]]um [snap [expr {$cy - 2.49}]]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set end [expr {$l / 2.0 + 0.28}]
    rect via2 [expr {$cx - 0.1}] [expr {$cy + $end - 0.1}] [expr {$cx + 0.1}] [expr {$cy + $end + 0.1}]
    strap $plus $cx [expr {$cy + $end - 0.15}]
    rect metal2 [expr {$cx - 0.18}] [expr {$cy + $end - 0.185}] [expr {$cx + 0.18}] [expr {$cy + $end + 0.3}]
    rect metal2 [expr {$cx - 0.18}] [expr {$cy - $end - 0.15}] [expr {$cx + 2.0}] [expr {$cy - $end + 0.15}]
    rect via2 [expr {$cx + 1.8}] [expr {$cy - $end - 0.1}] [expr {$cx + 2.0}] [expr {$cy - $end + 0.1}]
    strap $minus [expr {$cx + 1.9}] [expr {$cy - $end - 0.15}]
    if {$cy - 2.5 < $row_bottom} {set row_bottom [expr {$cy - 2.5}]}
    set cursor [expr {$cursor + 3.5}]
}

# ROW
group n vss {
    fet n MB0 2 2 ibias ibias vss
    fet n MB1 2 2 pbias ibias vss
    fet n MPD0 0.5 0.45 ibias pd vss
    fet n MBQ1 0.4 2 pq ibias vss
    fet n MCN 0.5 2.5 vcn vcn vss
    fet n MCQN 0.4 2 vcp ibias vss
    fet n MPD5 0.5 0.45 vcn pd vss
    fet n MBN 2 1 vbn vbn vy
    fet n MPD2 0.5 0.45 vbn pd vss
    fet n MBD 4 1 vbp vbp vss
    fet n MPD10 0.5 0.45 vsw pd vss
}
group p vdd {
    fet p MB2 8 2 pbias pbias vdd
    fet p MPD1 0.5 0.45 pbias pd_b vdd
    fet p MBQ2 8 2 pq pq vdd
    fet p MPD9 0.5 0.45 pq pd_b vdd
    fet p MQ 8 2 vbn pq vdd
    fet p MVR1 8 2 vsw pq vdd
    fet p MCQ 1.6 2 vcn pbias vdd
    fet p MCP 6 2 vcp vcp vdd
    fet p MPD6 0.5 0.45 vcp pd_b vdd
}
group p vy {
    fet p MBP 4 1 vbp vbp vy
}
group n vss {
    fet n MKA 0.5 5 nsa ibias vss
    fet n MKB 0.5 5 nsb ibias vss
    fet n MTNA 3 2 nsa swa vss
    fet n MCA 3 2 swa swa vss
    fet n MCB 3 2 swb swb vss
    fet n MTNB 3 2 nsb swb vss
    fet n MVR3 8 1 vm vm vss
    fet n MVR2 8 1 vsw vsw vm
    rppd RDN 0.5 3 nsa nsb
    rppd RDP 0.5 3 psa psb
}
group n vss {
    fet n MS6 0.5 1 vbl s6 hold
}

# input pairs, then the mirror beside the switches, with the class-AB output on their other side
group n vss {
    dummy n 10 1 vss
    fet n MNA1 10 1 na hold nsa
    fet n MNB1 10 1 nb inn nsb
    fet n MNB2 10 1 nb inn nsb
    fet n MNA2 10 1 na hold nsa
    dummy n 10 1 vss
}
group p vdd {
    dummy p 20 1 vdd
    fet p MPA1 20 1 pa hold psa
    fet p MPB1 20 1 pb inn psb
    fet p MPB2 20 1 pb inn psb
    fet p MPA2 20 1 pa hold psa
    dummy p 20 1 vdd
}
group p vdd {
    dummy p 1 1 vdd
    fet p M2A 1 1 vg vg vdd
    fet p M1 1 1 hold vg vdd
    fet p M2B 1 1 vg vg vdd
    dummy p 1 1 vdd
}

# SWITCHES AND OUTPUT STAGE
group p vdd {
    fet p MS5 1 0.45 vdd s5_b vg
    fet p MS2P 1 0.45 ota s2_b vg
    fet p MS3P 1 0.45 ota s3_b inn
    fet p MS1P 1 0.45 in s1_b inn
    fet p MS4P 2 0.45 ota s4_b out
}
group n vss {
    fet n MS2N 1 0.45 ota s2 vg
    fet n MS3N 1 0.45 ota s3 inn
    fet n MS1N 1 0.45 in s1 inn
    fet n MS4N 1 0.45 ota s4 out
}
group p vdd {
    fet p MPOC_0 6 1 ota vcp op
    fet p MPOC_1 6 1 ota vcp op
    fet p MPB 5 0.5 ota gbp vdd
    fet p MDBP 0.5 0.5 gbp gbp vdd
    fet p MTHP 3.2 2 gbp pbias vdd
    fet p MPD8 0.5 0.45 gbp pd_b vdd
    fet p MPO1 12 1 op gp vdd
    fet p MDP 12 1 gp gp vdd
    fet p MPD4 0.5 0.45 gp pd_b vdd
}
group n vss {
    fet n MNOC 6 1 ota vcn on
    fet n MNB 7 0.5 ota gb vss
    fet n MDBN 0.5 0.5 gb gb vss
    fet n MTHN 0.8 2 gb ibias vss
    fet n MPD7 0.5 0.45 gb pd vss
    fet n MNO1 3 1.5 on gn vss
    fet n MDN 3 1.5 gn gn vss
    fet n MPD3 0.5 0.45 gn pd vss
    fet n MSN2 1 1 gbp vbn x
    fet n MSN 2 1 gp vbn x
}
group p x {
    fet p MSP2 2 1 gb vbp x
    fet p MSP 4 1 gn vbp x
}

# FOLDED CASCODE
group n vss {
    fet n MXPB 2 1 x pb vss
    fet n MXR 2 1 x nr vss
    fet n MDR 2 1 nr nr vss
    fet n MDPB 2 1 pb pb vss
    fet n MDPA 2 1 pa pa vss
    fet n MRPA 2 1 pr pa vss
}
group p vdd {
    fet p MRA 16 1 nr na vdd
    fet p MDA 16 1 na na vdd
    fet p MDB 16 1 nb nb vdd
    fet p MXB 16 1 x nb vdd
    fet p MXPR 4 1 x pr vdd
    fet p MDPR 4 1 pr pr vdd
    fet p MTPA 12 2 psa pbias vdd
    fet p MSWA 10 1 swa vsw psa
    fet p MSWB 10 1 swb vsw psb
    fet p MTPB 12 2 psb pbias vdd
}
set row_right $cursor

# CAPACITORS
# The generator caps a side at 30 um by default, so its limits are raised to the netlist's sizes.
proc cmim {name size top_net x} {
    global channel_top track_y
    set half [expr {$size / 2.0}]
    set cy [expr {$channel_top + 3.0 + $half + 0.6}]
    box [snap [expr {$x - $half - 0.6}]]um [snap [expr {$cy - $half - 0.6}]]um \
        [snap [expr {$x - $half - 0.6}]]um [snap [expr {$cy - $half - 0.6}]]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 40 lmax 40

    # top plate down on TopMetal1, then Metal5 to its track
    set tab_y [expr {$cy - $half - 2.5}]
    rect metal6 [expr {$x - 1.0}] [expr {$tab_y - 1.0}] [expr {$x + 1.0}] [expr {$cy - $half + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$tab_y - 0.31}] [expr {$x + 0.31}] [expr {$tab_y + 0.31}]
    set ty [dict get $track_y $top_net]
    rect metal5 [expr {$x - 0.4}] [expr {$ty - 0.15}] [expr {$x + 0.4}] [expr {$tab_y + 0.4}]
    rect via4 [expr {$x - 0.3}] [expr {$ty - 0.1}] [expr {$x + 0.3}] [expr {$ty + 0.1}]
    track_use $top_net $x

    # bottom plate to vss, from its lower left
    set bx [expr {$x - $half + 1.5}]
    set ty [dict get $track_y vss]
    rect metal5 [expr {$bx - 0.5}] [expr {$ty - 0.4}] [expr {$bx + 0.5}] [expr {$cy - $half}]
    rect via4 [expr {$bx - 0.4}] [expr {$ty - 0.4}] [expr {$bx + 0.4}] [expr {$ty + 0.4}]
    track_use vss $bx
}

proc span {net} {
    global track_x
    set xs [lsort -real [dict get $track_x $net]]
    return [list [lindex $xs 0] [lindex $xs end]]
}

lassign [span hold] hold_left hold_right
set ch_x [expr {max(($hold_left + $hold_right) / 2.0, $hold_left + 19.0)}]
cmim CH 36.5 hold $ch_x
lassign [span out] out_left out_right
cmim CC 23 out [expr {max(($out_left + $out_right) / 2.0, $ch_x + 18.25 + 11.5 + 3.0)}]

# TRACKS AND PORTS
set ports {vdd vss in out vg vbl s1 s1_b s2 s2_b s3 s3_b s4 s4_b s5 s5_b s6 s6_b pd pd_b ibias}
foreach net $track_nets {
    set y [dict get $track_y $net]
    set half [expr {[dict get $track_w $net] / 2.0}]
    if {[dict exists $track_x $net]} {
        lassign [span $net] left right
        set left [expr {$left - 0.4}]
        set right [expr {$right + 0.4}]
    } else {
        set left 0.0
        set right 2.0
    }
    if {$right - $left < 2.0} {set right [expr {$left + 2.0}]}
    rect metal4 $left [expr {$y - $half}] $right [expr {$y + $half}]
}
set index 0
foreach net $ports {
    incr index
    set y [dict get $track_y $net]
    set half [expr {[dict get $track_w $net] / 2.0}]
    set left [expr {[dict exists $track_x $net] ? [lindex [span $net] 0] - 0.4 : 0.0}]
    box [snap $left]um [snap [expr {$y - $half}]]um [snap [expr {$left + 0.4}]]um [snap [expr {$y + $half}]]um
    label $net c metal4
    port make $index
}

# CHECK AND WRITE
if {[info exists env(PDH_DRC)]} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    drc listall why
}
gds write $out_dir/pdh_core.gds
quit -noprompt
