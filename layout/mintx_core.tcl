# device sizes: total width (um), fingers, length (um)
# The tap chains draw some single-gate devices of the schematic in two or more fingers, to keep the rows low.
set size(MpolP1) {24 4 0.13}
set size(MpolN1) {12 2 0.13}
set size(MpolP2) {24 4 0.13}
set size(MpolN2) {12 2 0.13}

set size(nand_pa) {2 1 0.13}
set size(nand_pb) {0.5 1 0.13}
set size(nand_na) {1.5 1 0.13}
set size(nand_nb) {4 2 0.13}

set size(A_o2P) {2.7 1 0.13}
set size(A_o2N) {1.35 1 0.13}
set size(A_csPa) {1.35 1 0.13}
set size(A_csPb) {4 2 0.13}
set size(A_csNa) {1.35 1 0.13}
set size(A_csNb) {0.3 1 0.13}
set size(A_crPa) {1.5 1 0.13}
set size(A_crPb) {0.5 1 0.13}
set size(A_crNa) {2 1 0.13}
set size(A_crNb) {5 2 0.13}

set size(C_o2P) {6 2 0.13}
set size(C_o2N) {3 1 0.13}
set size(C_csPa) {2 1 0.13}
set size(C_csPb) {8 4 0.13}
set size(C_csNa) {3 1 0.13}
set size(C_csNb) {0.3 1 0.13}
set size(C_crPa) {3 1 0.13}
set size(C_crPb) {0.5 1 0.13}
set size(C_crNa) {3.5 2 0.13}
set size(C_crNb) {10 4 0.13}

set size(B_o2Pa) {3 1 0.13}
set size(B_o2Pb) {1 1 0.13}
set size(B_o2Na) {4.5 2 0.13}
set size(B_o2Nb) {9 3 0.13}
set size(B_csPa) {6 2 0.13}
set size(B_csPb) {1 1 0.13}
set size(B_csNa) {2 1 0.13}
set size(B_csNb) {6 2 0.13}
set size(B_crPa) {4 2 0.13}
set size(B_crPb) {12 4 0.13}
set size(B_crNa) {1.5 1 0.13}
set size(B_crNb) {0.3 1 0.13}

set size(D_o2Pa) {2 1 0.13}
set size(D_o2Pb) {1 1 0.13}
set size(D_o2Na) {3 1 0.13}
set size(D_o2Nb) {6 2 0.13}
set size(D_csPa) {3.9 2 0.13}
set size(D_csPb) {1 1 0.13}
set size(D_csNa) {1.3 1 0.13}
set size(D_csNb) {4 2 0.13}
set size(D_crPa) {2.6 1 0.13}
set size(D_crPb) {8 4 0.13}
set size(D_crNa) {1 1 0.13}
set size(D_crNb) {0.3 1 0.13}

set size(MAS1) {2.7 1 0.13}
set size(MAS2) {2.7 1 0.13}
set size(MAH) {0.9 1 0.13}
set size(MAR) {7.2 2 0.13}
set size(MBS1) {16 4 0.13}
set size(MBS2) {16 4 0.13}
set size(MBH) {1 1 0.13}
set size(MBR) {6 2 0.13}
set size(MCS1) {6 2 0.13}
set size(MCS2) {6 2 0.13}
set size(MCH) {2 1 0.13}
set size(MCR) {16 4 0.13}
set size(MDS1) {10.5 3 0.13}
set size(MDS2) {10.5 3 0.13}
set size(MDH) {0.66 1 0.13}
set size(MDR) {3.9 1 0.13}

set size(MA) {9.9 9 0.13}
set size(MB) {8.4 14 0.13}
set size(MC) {21 20 0.13}
set size(MD) {6 10 0.13}
set size(MArep) {1.1 1 0.13}
set size(MBrep) {0.6 1 0.13}
set size(MCrep) {1.05 1 0.13}
set size(MDrep) {0.6 1 0.13}
set size(MAiso) {0.3 1 0.5}
set size(MBiso) {0.3 1 1}
set size(MCiso) {0.3 1 0.5}
set size(MDiso) {0.3 1 1}

set size(MQP) {4 1 2}
set size(MSA) {2 1 2}
set size(MSC) {2 1 2}
set size(MQN) {6.86 1 2}
set size(MSB) {4.14 1 2}
set size(MSD) {4.14 1 2}

# cap_cmim sides (um)
set cap(CA) 7.75
set cap(CB) 8.49
set cap(CC) 11.55
set cap(CD) 6.83
set cap(hold) 6

# floorplan (um); u runs out from the axis, d away from out
set grid 0.51
set gap_rep 0.76
set u_gate 2.0
set u_dev 3.0
set d_top 3.0
set d_rail 4.0
set d_track 1.2
set d_jog 4.7
set d_cap 5.0
set d_stack 7.0
set u_row 3.0
set u_inner 0.9
set pitch_port 0.6
set gap_column 0.4
set pitch_track 0.55
set d_cluster_rail 0.9

proc snap {v} { expr {round($v * 200.0) / 200.0} }

# frame: side sx (-1 push, +1 pull) and band sy (+1 lobes A B, -1 lobes C D)
set sx -1
set sy 1
proc frame {x y} { global sx sy; set ::sx $x; set ::sy $y }

proc rect {layer u1 d1 u2 d2} {
    global sx sy mode
    if {$mode ne "draw"} return
    set x1 [snap [expr {$sx * $u1}]]
    set x2 [snap [expr {$sx * $u2}]]
    set y1 [snap [expr {$sy * $d1}]]
    set y2 [snap [expr {$sy * $d2}]]
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hline {layer u1 u2 d {h 0.2}} { rect $layer [expr {min($u1, $u2)}] [expr {$d - $h / 2}] [expr {max($u1, $u2)}] [expr {$d + $h / 2}] }
proc vline {layer u d1 d2 {h 0.2}} { rect $layer [expr {$u - $h / 2}] [expr {min($d1, $d2)}] [expr {$u + $h / 2}] [expr {max($d1, $d2)}] }

# a cut with metal patches around it (half sizes)
proc via {cut lower upper u d {lower_u 0.15} {lower_d 0.15} {upper_u 0.15} {upper_d 0.15}} {
    rect $lower [expr {$u - $lower_u}] [expr {$d - $lower_d}] [expr {$u + $lower_u}] [expr {$d + $lower_d}]
    rect $upper [expr {$u - $upper_u}] [expr {$d - $upper_d}] [expr {$u + $upper_u}] [expr {$d + $upper_d}]
    rect $cut [expr {$u - 0.1}] [expr {$d - 0.1}] [expr {$u + 0.1}] [expr {$d + 0.1}]
}
proc via1 {u d args} { via via1 m1 m2 $u $d {*}$args }
proc via2 {u d args} { via via2 m2 m3 $u $d {*}$args }
proc via3 {u d args} { via via3 m3 m4 $u $d {*}$args }

proc pin {text layer u d} {
    global sx sy mode
    if {$mode ne "draw"} return
    set x [snap [expr {$sx * $u}]]
    set y [snap [expr {$sy * $d}]]
    box values $x $y $x $y
    label $text c $layer
    port make
}

# generated cells, made once for each parameter set before the top cell is loaded
proc cell {key args} {
    global cells mode
    if {![info exists cells($key)]} {
        if {$mode eq "draw"} { error "cell $key was not planned" }
        box 0 0 0 0
        set cells($key) [magic::gencell_makecell {*}$args]
    }
    return $cells($key)
}

proc place {name cellname x y} {
    global mode
    if {$mode ne "draw"} return
    getcell $cellname child 0 0 parent [snap $x] [snap $y]
    identify $name
}

# a MOS with its diffusion centred at (u, d) and its gate pads toward (in) or away from (out) out
proc mos {name type u d pads {sd 1}} {
    global size dev sx sy
    lassign $size($name) wtot nf l
    set w [snap [expr {double($wtot) / $nf}]]
    set bottom [expr {($pads eq "in") == ($sy > 0)}]
    set topc [expr {$bottom ? 0 : 1}]
    set botc [expr {$bottom ? 1 : 0}]
    set extra {}
    if {!$sd} { set extra {viasrc 0 viadrn 0} }
    set key "$type $w $l $nf $topc $botc $sd"
    set c [cell $key sg13g2::sg13_lv_$type w $w l $l nf $nf viagate 0 topc $topc botc $botc {*}$extra]
    set y0 [snap [expr {$sy * $d + ($bottom ? -0.095 : 0.095)}]]
    set d [expr {$sy * ($y0 + ($bottom ? 0.095 : -0.095))}]
    place $name $c [expr {$sx * $u}] $y0
    set dev($name) [list $u $d $w $l $nf $pads [expr {$l + 0.38}]]
    return $dev($name)
}

proc col {name k} {
    lassign $::dev($name) u d w l nf pads p
    expr {$u + ($k - $nf / 2.0) * $p}
}
proc finger {name k} {
    lassign $::dev($name) u d w l nf pads p
    expr {$u + ($k - $nf / 2.0 + 0.5) * $p}
}
proc centre {name} { lindex $::dev($name) 1 }
proc width {name} { lindex $::dev($name) 2 }
proc fingers {name} { lindex $::dev($name) 4 }
proc paddepth {name} {
    lassign $::dev($name) u d w l nf pads p
    expr {$pads eq "in" ? $d - $w / 2 - 0.22 : $d + $w / 2 + 0.22}
}

# M1 bar over every gate pad of a device
proc padbar {name {u1 ""} {u2 ""} {h 0.2}} {
    set a [expr {[finger $name 0] - 0.13}]
    set b [expr {[finger $name [expr {[fingers $name] - 1}]] + 0.13}]
    if {$u1 ne ""} { set a [expr {min($a, $u1)}] }
    if {$u2 ne ""} { set b [expr {max($b, $u2)}] }
    hline m1 $a $b [paddepth $name] $h
}

# S/D column k: M2 from the diffusion centre to depth d
proc stub {name k d} { vline m2 [col $name $k] [centre $name] $d }

# S/D column k up to M3 at its centre, then M3 to depth d with a cut onto M2 there
proc drop {name k d} {
    set u [col $name $k]
    set c [centre $name]
    via2 $u $c
    vline m3 $u $c $d
    via2 $u $d
}

# narrow devices: more M1 and M2 on each column, on the side without pads
proc widen {name} {
    lassign $::dev($name) u d w l nf pads p
    if {$w >= 0.8} return
    set s [expr {$pads eq "in" ? 1 : -1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [col $name $k]
        if {$w < 0.6} { rect m1 [expr {$x - 0.15}] $d [expr {$x + 0.15}] [expr {$d + $s * ($w / 2 + 0.25)}] }
        vline m2 $x $d [expr {$d + $s * ($w / 2 + 0.35)}]
    }
}

proc tie {kind u1 u2 d} {
    rect ${kind}sd [expr {$u1 - 0.07}] [expr {$d - 0.22}] [expr {$u2 + 0.07}] [expr {$d + 0.22}]
    rect ${kind}sc $u1 [expr {$d - 0.15}] $u2 [expr {$d + 0.15}]
    rect m1 [expr {$u1 - 0.05}] [expr {$d - 0.2}] [expr {$u2 + 0.05}] [expr {$d + 0.2}]
    rect via1 [expr {$u1 + 0.1}] [expr {$d - 0.1}] [expr {$u2 - 0.1}] [expr {$d + 0.1}]
}

proc stack {name bottom top u d {cuts 2}} {
    global sx sy
    set c [cell "via $bottom $top $cuts" sg13g2::via metalbot $bottom metaltop $top nxcuts $cuts nycuts $cuts]
    place $name $c [expr {$sx * $u}] [expr {$sy * $d}]
}

proc capacitor {name side u d} {
    global sx sy
    set c [cell "cap $side" sg13g2::cap_cmim w $side l $side]
    place $name $c [expr {$sx * $u}] [expr {$sy * $d}]
}

# output stage of one lobe: device halves with the replica between, isolation device, caps
proc outstage {lobe type coupling u_iso} {
    global size grid u_gate u_dev d_top d_rail d_track d_jog d_cap d_stack gap_rep cap u_strap hold_stack lobe_u
    set out $lobe
    set rep ${lobe}rep
    set iso ${lobe}iso
    lassign $size($out) wtot nf
    set w [expr {double($wtot) / $nf}]
    set p $grid
    set nfa [expr {$nf / 2}]
    set nfb [expr {$nf - $nfa}]
    set dc [expr {$d_top - $w / 2}]

    # the two halves share the gate bar; the replica sits between them
    set size(${out}_a) [list [expr {$w * $nfa}] $nfa 0.13]
    set size(${out}_b) [list [expr {$w * $nfb}] $nfb 0.13]
    set ua [expr {$u_dev + $nfa * $p / 2}]
    mos ${out}_a $type $ua $dc out
    set ur [expr {$u_dev + $nfa * $p + $gap_rep + $p / 2}]
    mos $rep $type $ur $dc in
    set ub [expr {$ur + $p / 2 + $gap_rep + $nfb * $p / 2}]
    mos ${out}_b $type $ub $dc out

    # sources to the rail, drains to out
    foreach half [list ${out}_a ${out}_b] {
        for {set k 0} {$k <= [fingers $half]} {incr k} {
            if {$k % 2 == 0} {
                stub $half $k $d_rail
            } else {
                stub $half $k 0
            }
        }
    }
    stub $rep 0 $d_rail

    # replica: diode tie, drain down to its track
    set pd [paddepth $rep]
    set ud [col $rep 1]
    rect m1 [expr {[finger $rep 0] - 0.13}] [expr {$pd - 0.1}] [expr {$ud + 0.15}] [expr {$pd + 0.1}]
    rect m1 [expr {$ud - 0.15}] [expr {$pd - 0.1}] [expr {$ud + 0.15}] [centre $rep]
    stub $rep 1 [expr {$d_track - 0.15}]
    via2 $ud $d_track

    # isolation device, gate bar side to the gate, far side to the replica
    lassign $size($iso) wi nfi li
    set pi [expr {$li + 0.38}]
    mos $iso $type [expr {$u_iso + $pi / 2}] [expr {$d_top - $wi / 2}] in 0
    set ui0 [col $iso 0]
    set ui1 [col $iso 1]
    set gbar [expr {$d_top + 0.22}]
    rect m1 [expr {$ui0 - 0.15}] [centre $iso] [expr {$ui0 + 0.15}] [expr {$gbar + 0.1}]
    rect m1 [expr {$ui1 - 0.15}] [expr {[centre $iso] - 0.105}] [expr {$ui1 + 0.15}] [expr {$d_top + 0.15}]
    via1 $ui1 [expr {[centre $iso] + 0.02}] 0.15 0.1
    vline m2 $ui1 [centre $iso] [expr {$d_track - 0.15}]
    via2 $ui1 $d_track
    set ug [finger $iso 0]
    vline m1 $ug [paddepth $iso] 0 [expr {max(0.2, $li - 0.04)}]
    via1 $ug 0

    # gate bar from the gate wire to the isolation device
    hline m1 [expr {$u_gate - 0.15}] [expr {$ui0 + 0.15}] $gbar
    via1 $u_gate $gbar 0.15 0.15 0.15 0.3
    via2 $u_gate $gbar 0.15 0.3

    # replica track out to the bias mirror
    hline m3 [expr {$ud - 0.15}] [expr {$lobe_u(${lobe}_mirror) + 0.1}] $d_track

    # source rail and tie
    set kind [expr {$type eq "pmos" ? "n" : "p"}]
    hline m2 [expr {$u_dev - 0.5}] [expr {$u_strap(inner) + 0.5}] $d_rail 0.6
    tie $kind [expr {$u_dev - 0.3}] [expr {$u_iso + 1.6}] $d_rail

    # coupling cap: top plate to the gate, bottom plate to the NAND or NOR output
    # Every top-plate stack stands 1.64 um clear of the plate contact, or the TopMetal1 gap
    # is a TM1.b notch that only the KLayout deck reports.
    set side $cap($coupling)
    set uc [expr {$u_gate + 1.05 + 1.64 + ($side - 0.4) / 2}]
    set dcap [expr {$d_cap + ($side + 1.2) / 2}]
    capacitor $coupling $side $uc $dcap
    stack ${coupling}_top metal3 metal6 $u_gate $d_stack
    rect m6 $u_gate [expr {$d_stack - 1.05}] $uc [expr {$d_stack + 1.05}]
    vline m3 $u_gate $d_stack $gbar
    set lobe_u(${lobe}_cap_top) [expr {$d_cap + $side + 1.2}]

    # hold cap: top plate to the replica, bottom plate to the rail
    set hold $cap(hold)
    set uh [expr {$uc + ($side - 0.4) / 2 + 2.0 + ($hold - 0.4) / 2}]
    capacitor ${rep}_hold $hold $uh [expr {$d_cap + ($hold + 1.2) / 2}]
    set us [expr {$u_strap(inner) - 1.2}]
    stack ${rep}_hold_bottom metal2 metal5 $us $d_rail
    rect m5 [expr {$us - 0.5}] [expr {$d_rail - 0.4}] [expr {$us + 0.5}] [expr {$d_cap + 0.5}]
    set uhs $hold_stack
    stack ${rep}_hold_top metal3 metal6 $uhs $d_stack
    rect m6 $uh [expr {$d_stack - 1.05}] $uhs [expr {$d_stack + 1.05}]
    set um [expr {$lobe_u(${lobe}_mirror)}]
    vline m3 $um $d_track [expr {$d_jog + 0.1}]
    hline m3 [expr {min($um, $uhs) - 0.1}] [expr {max($um, $uhs) + 0.1}] $d_jog
    vline m3 $uhs [expr {$d_jog - 0.1}] $d_stack
}

# one device's S/D nets from left to right: its two terminals in turn
proc terminals {pair nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} { lappend nets [lindex $pair [expr {$k % 2}]] }
    return $nets
}

# a row of logic: NMOS along the vss rail, PMOS along the vdd rail beyond, nets on M2 tracks between
# A column is {gate pmos {s d} nmos {s d} ?at?}, either device may be "", at the least u of its left edge; exits maps a net to the u where it
# leaves the row on M4, or to pin. Columns share the 0.51 um S/D grid, so a PMOS and an NMOS column
# can meet at one u: the PMOS net there takes the higher track.
proc row {columns base u0 rail exits {mirror 0}} {
    global size gap_column pitch_track mode sx sy landing
    if {$mirror} { set columns [lreverse $columns] }

    # columns along u
    set u $u0
    set wn 0.3
    set wp 0.3
    set placed {}
    set gaps {}
    foreach column $columns {
        lassign $column gate pname ppair nname npair at
        if {$at ne ""} { set u [expr {max($u, $at)}] }
        if {$gate eq "gap"} {
            lappend gaps [expr {$u + $pname / 2.0 - $gap_column / 2}]
            set u [expr {$u + $pname}]
            continue
        }
        set left 0
        set right 0
        set nets {}
        foreach dev [list $pname $nname] pair [list $ppair $npair] {
            if {$dev eq ""} { lappend nets {}; continue }
            lassign $size($dev) wtot nf
            set off [expr {($nf % 2) * 0.255}]
            set left [expr {max($left, $nf * 0.255 + 0.405 - $off)}]
            set right [expr {max($right, $nf * 0.255 + 0.405 + $off)}]
            set w [expr {double($wtot) / $nf}]
            if {$dev eq $pname} { set wp [expr {max($wp, $w)}] } else { set wn [expr {max($wn, $w)}] }
            set order [expr {[llength $pair] > 2 ? $pair : [terminals $pair $nf]}]
            lappend nets [expr {$mirror ? [lreverse $order] : $order}]
        }
        set U [expr {$u + $left}]
        lappend placed [list $U $gate $pname [lindex $nets 0] $nname [lindex $nets 1]]
        set u [expr {$U + $right + $gap_column}]
    }
    set end [expr {$u - $gap_column}]

    # spans of the track nets, and which must lie below which
    set span [dict create]
    set below [dict create]
    foreach column $placed {
        lassign $column U gate pname pnets nname nnets
        if {![dict exists $exits $gate] || [dict get $exits $gate] ne "pin"} {
            dict lappend span $gate [expr {$U + 0.255}]
        }
        set at [dict create]
        foreach dev [list $pname $nname] nets [list $pnets $nnets] supply {vdd vss} {
            if {$dev eq ""} continue
            set nf [lindex $size($dev) 1]
            set k 0
            foreach net $nets {
                set x [format %.3f [expr {$U + ($nf % 2) * 0.255 + ($k - $nf / 2.0) * 0.51}]]
                if {$net ne $supply} {
                    dict lappend span $net $x
                    if {$supply eq "vss" && [dict exists $at $x] && [dict get $at $x] ne $net} {
                        dict lappend below [dict get $at $x] $net
                    }
                    if {$supply eq "vdd"} { dict set at $x $net }
                }
                incr k
            }
        }
    }
    dict for {net us} $span {
        if {[dict exists $exits $net]} { dict set span $net [concat $us [dict get $exits $net]] }
    }
    if {[dict exists $span vdd]} {
        set us [lsort -real [dict get $span vdd]]
        set u_tie [expr {[lindex $us 0] - $u0 < $end - [lindex $us end] ? $u0 - 0.4 : $end + 0.4}]
        dict lappend span vdd $u_tie
    }

    # tracks from the NMOS side up, each net above those it must clear
    set nets [lsort [dict keys $span]]
    set track [dict create]
    set level 0
    while {[dict size $track] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {[dict exists $track $net]} continue
            set free 1
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] { if {![dict exists $track $other]} { set free 0 } }
            }
            if {$free} { lappend ready [list [tcl::mathfunc::min {*}[dict get $span $net]] $net] }
        }
        if {$ready eq ""} { error "row at $base: no track order for [dict keys $below]" }
        set reach -1e9
        foreach item [lsort -real -index 0 $ready] {
            lassign $item lo net
            if {$lo > $reach + 0.65} {
                dict set track $net $level
                set reach [tcl::mathfunc::max {*}[dict get $span $net]]
            }
        }
        incr level
    }

    # depths
    set nedge [expr {$base + 0.9 + $wn}]
    set depth [dict create]
    dict for {net i} $track { dict set depth $net [expr {$nedge + 0.7 + $i * $pitch_track}] }
    set pedge [expr {$nedge + 1.4 + ($level - 1) * $pitch_track}]
    set rvdd [expr {$pedge + $wp + 1.0}]

    # devices, gate straps and S/D columns
    foreach column $placed {
        lassign $column U gate pname pnets nname nnets
        set ug [expr {$U + 0.255}]
        set ends {}
        foreach dev [list $pname $nname] type {pmos nmos} {
            if {$dev eq ""} continue
            lassign $size($dev) wtot nf
            set w [expr {double($wtot) / $nf}]
            set c [expr {$U + ($nf % 2) * 0.255}]
            if {$type eq "pmos"} {
                mos $dev pmos $c [expr {$pedge + $w / 2}] in
            } else {
                mos $dev nmos $c [expr {$nedge - $w / 2}] out
            }
            widen $dev
            padbar $dev $ug $ug 0.16
            lappend ends [paddepth $dev]
        }
        if {[dict exists $depth $gate]} {
            set dg [dict get $depth $gate]
            lappend ends $dg
            via1 $ug $dg
        }
        vline m1 $ug [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        if {![dict exists $depth $gate]} { pin $gate metal1 $ug [expr {($nedge + $pedge) / 2}] }
        foreach dev [list $pname $nname] nets [list $pnets $nnets] supply {vdd vss} rail_d [list $rvdd $base] {
            if {$dev eq ""} continue
            set k 0
            foreach net $nets {
                if {$net eq $supply} { stub $dev $k $rail_d } else { drop $dev $k [dict get $depth $net] }
                incr k
            }
        }
    }

    # tracks, exits on M4, the vdd tie up to its rail
    dict for {net us} $span {
        set d [dict get $depth $net]
        hline m2 [expr {[tcl::mathfunc::min {*}$us] - 0.15}] [expr {[tcl::mathfunc::max {*}$us] + 0.15}] $d
    }
    dict for {net us} $exits {
        if {$us eq "pin" || ![dict exists $depth $net]} continue
        foreach u $us {
            set d [dict get $depth $net]
            via2 $u $d 0.15 0.15 0.15 0.3
            via3 $u $d 0.15 0.3
            if {$mode eq "draw"} { lappend landing($net) [list [snap [expr {$sx * $u}]] [snap [expr {$sy * $d}]]] }
        }
    }
    if {[dict exists $depth vdd]} {
        set d [dict get $depth vdd]
        via2 $u_tie $d
        vline m3 $u_tie $d $rvdd
        via2 $u_tie $rvdd
    }

    # rails, ties and n-well
    lassign $rail r1 r2
    set r2 [expr {max($r2, $end + 0.8)}]
    hline m2 $r1 $r2 $base 0.8
    hline m2 $r1 $r2 $rvdd 0.8
    tie p [expr {$r1 + 0.5}] [expr {$r2 - 0.5}] $base
    tie n [expr {$r1 + 0.5}] [expr {$r2 - 0.5}] $rvdd
    rect nwell $r1 [expr {$pedge - 0.6}] $r2 [expr {$rvdd + 0.6}]
    return [dict create depth $depth vss $base vdd $rvdd end $end gaps $gaps]
}

# a bias mirror: three long devices in a row, gate pads on one bar, the middle one a diode
proc cluster {type names} {
    global size lobe_u d_cluster_rail
    set wmax 0
    foreach name $names { set wmax [expr {max($wmax, [lindex $size($name) 0])}] }
    set db [expr {-$wmax / 2.0}]
    set u $lobe_u(cluster)
    foreach name $names {
        set w [lindex $size($name) 0]
        mos $name $type [expr {$u + 1.34}] [expr {$db + $w / 2.0}] in
        stub $name 0 [expr {$db + $wmax + $d_cluster_rail}]
        set u [expr {$u + 3.4}]
    }
    set first [lindex $names 0]
    set diode [lindex $names 1]
    set last [lindex $names 2]
    set drail [expr {$db + $wmax + $d_cluster_rail}]
    set pd [paddepth $diode]
    hline m1 [finger $first 0] [finger $last 0] $pd
    rect m1 [expr {[col $diode 1] - 0.15}] [expr {$pd - 0.1}] [expr {[col $diode 1] + 0.15}] [centre $diode]
    set ends [list [expr {[col $first 0] - 0.3}] [expr {[col $last 1] + 0.3}]]
    tie [expr {$type eq "nmos" ? "p" : "n"}] [lindex $ends 0] [lindex $ends 1] $drail
    return [list $db $drail $ends]
}


# a first-stage NAND2 of a tap chain: y = not (a and b)
proc nand {prefix a b y m} {
    global size
    foreach part {Pa Pb Na Nb} key {nand_pa nand_pb nand_na nand_nb} { set size(M$prefix$part) $size($key) }
    return [list \
        [list $a M${prefix}Pa [list vdd $y] M${prefix}Na [list $m $y]] \
        [list $b M${prefix}Pb [list $y vdd] M${prefix}Nb [list $m vss]]]
}

# second-stage NAND2 and NOR2 of gate G, parts named after the schematic (Pa Pb Na Nb)
proc nand2 {G prefix a b y m} {
    global size
    foreach part {Pa Pb Na Nb} { set size(M$prefix$part) $size(${G}_[string range $prefix end-1 end]$part) }
    return [list \
        [list $a M${prefix}Pa [list vdd $y] M${prefix}Na [list $m $y]] \
        [list $b M${prefix}Pb [list $y vdd] M${prefix}Nb [list $m vss]]]
}
proc nor2 {G prefix a b y m} {
    global size
    foreach part {Pa Pb Na Nb} { set size(M$prefix$part) $size(${G}_[string range $prefix end-1 end]$part) }
    return [list \
        [list $a M${prefix}Pa [list $y $m] M${prefix}Na [list $y vss]] \
        [list $b M${prefix}Pb [list $m vdd] M${prefix}Nb [list vss $y]]]
}

# taps of each set (open, close) and the enable of each set
set taps {A {{bn0 bn1} {bn3 bn4}} C {{bn2 bn3} {bn1 bn2}} B {{bp1 bp2} {bp2 bp3}} D {{bp3 bp4} {bp0 bp1}}}
set dummies {C {bn0 bn4} B {bp4 bp0}}
set enable {polb pold}

# the tap chains of set s of gate G as runs of columns: the three second stages, and the first stages by tap
proc stages {G s} {
    global size taps dummies enable
    set g [string tolower $G]
    set X $g$s
    lassign [lindex [dict get $taps $G] $s] open close
    set e [lindex $enable $s]
    set f [lindex $enable [expr {1 - $s}]]
    dict set first $close [nand ${X}c $close vdd ${X}cx ${X}cm]
    if {$G in {A C}} {
        dict set run c [nor2 $G ${X}cs ${X}cx $f ${g}c$s ${X}csm]
        dict set run r [nand2 $G ${X}cr ${X}cx $e ${g}r$s ${X}crm]
        dict set first $open [nand ${X}o $open $e ${X}ox ${X}om]
        set size(M${X}o2P) $size(${G}_o2P)
        set size(M${X}o2N) $size(${G}_o2N)
        dict set run o [list [list ${X}ox M${X}o2P [list vdd ${g}o$s] M${X}o2N [list vss ${g}o$s]]]
    } else {
        dict set run c [nand2 $G ${X}cs ${X}cx $e ${g}c$s ${X}csm]
        dict set run r [nor2 $G ${X}cr ${X}cx $f ${g}r$s ${X}crm]
        dict set first $open [nand ${X}o $open vdd ${X}ox ${X}om]
        dict set run o [nand2 $G ${X}o2 ${X}ox $e ${g}o$s ${X}o2m]
    }
    if {[dict exists $dummies $G]} {
        set tap [lindex [dict get $dummies $G] $s]
        dict set first $tap [nand ${tap}dum $tap vdd ${tap}dumx ${tap}dumm]
    }
    dict set run first $first
    return $run
}

# a run of columns mirrored in u
proc reflect {columns} {
    global size
    set flipped {}
    foreach column [lreverse $columns] {
        lassign $column gate pname ppair nname npair
        set new [list $gate]
        foreach dev [list $pname $nname] pair [list $ppair $npair] {
            if {$dev ne ""} { set pair [lreverse [terminals $pair [lindex $size($dev) 1]]] }
            lappend new $dev $pair
        }
        lappend flipped $new
    }
    return $flipped
}

# a row laid out but not drawn
proc sketch {columns base u0 exits} {
    global mode
    set was $mode
    if {$mode eq "draw"} { set mode measure }
    set r [row $columns $base $u0 {0 0} $exits]
    set mode $was
    return $r
}

proc breadth {columns} { dict get [sketch $columns 0 0 {}] end }

proc align {columns u} { lset columns 0 5 $u; return $columns }

# M4 drops keep clear of the supply straps
proc blocked {u} {
    global u_strap
    foreach strap [array names u_strap] { if {abs($u - $u_strap($strap)) < 1.0} { return 1 } }
    return 0
}

# the complex-gate row of G between its two chain rows: each second stage lies in the columns of the
# device it drives and its output drops on M4 in the gap just before both; set 1 mirrors set 0 about the node
proc floorplan {G} {
    global u_row gap_column
    set g [string tolower $G]
    set devices [window $G]
    foreach s {0 1} { set run($s) [stages $G $s] }
    set cw [expr {$u_row + 0.4}]
    set cc $cw
    set window {}
    set chain0 {}
    foreach kind {c o r} column [lrange $devices 0 2] {
        set start [expr {max($cw, $cc)}]
        while {[blocked [expr {$start - $gap_column / 2}]]} { set start [expr {$start + 0.1}] }
        set columns [dict get $run(0) $kind]
        set start_of($kind) $start
        set wide($kind) [breadth [list $column]]
        set long($kind) [breadth $columns]
        lappend window {*}[align [list $column] $start]
        lappend chain0 {*}[align $columns $start]
        set cw [expr {$start + $wide($kind) + $gap_column}]
        set cc [expr {$start + $long($kind) + $gap_column}]
    }

    # node axis: clear of r0 by 0.7 um, and set 1 drops clear of the straps
    set axis [expr {$cw - $gap_column + 0.7}]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach kind {c o r} {
            if {[blocked [expr {2 * $axis - $start_of($kind) + $gap_column / 2}]]} { set clear 0 }
        }
        if {!$clear} { set axis [expr {$axis + 0.1}] }
    }

    set chain1 {}
    foreach kind {r o c} column [lrange $devices 3 5] {
        set start [expr {2 * $axis - $start_of($kind) - $wide($kind)}]
        lappend window {*}[align [list $column] $start]
        lappend chain1 {*}[align [reflect [dict get $run(1) $kind]] [expr {2 * $axis - $start_of($kind) - $long($kind)}]]
    }

    set drops [dict create]
    foreach kind {c o r} {
        set u [expr {$start_of($kind) - $gap_column / 2}]
        dict set drops ${g}${kind}0 $u
        dict set drops ${g}${kind}1 [expr {2 * $axis - $u}]
    }
    return [dict create window $window chain0 $chain0 chain1 $chain1 first0 [dict get $run(0) first] \
        first1 [dict get $run(1) first] drops $drops axis $axis]
}

# the complex gate of G: set 0 stack, hold and release toward the axis, set 1 mirrored beyond
proc window {G} {
    global size
    set g [string tolower $G]
    foreach s {0 1} { foreach part {S1 S2 R H} { set size(M$G$s$part) $size(M$G$part) } }
    set node n$g
    if {$G in {A C}} {
        return [list \
            [list ${g}c0 "" {} M${G}0S2 [list vss ${g}s0]] \
            [list ${g}o0 M${G}0H [list ${g}h $node] M${G}0S1 [list ${g}s0 $node]] \
            [list ${g}r0 M${G}0R [list $node vdd] "" {}] \
            [list ${g}r1 M${G}1R [list $node vdd] "" {}] \
            [list ${g}o1 M${G}1H [list vdd ${g}h] M${G}1S1 [list $node ${g}s1]] \
            [list ${g}c1 "" {} M${G}1S2 [list ${g}s1 vss]]]
    }
    return [list \
        [list ${g}c0 M${G}0S2 [list vdd ${g}s0] "" {}] \
        [list ${g}o0 M${G}0S1 [list ${g}s0 $node] M${G}0H [list ${g}h $node]] \
        [list ${g}r0 "" {} M${G}0R [list $node vss]] \
        [list ${g}r1 "" {} M${G}1R [list $node vss]] \
        [list ${g}o1 M${G}1S1 [list $node ${g}s1] M${G}1H [list vss ${g}h]] \
        [list ${g}c1 M${G}1S2 [list ${g}s1 vdd] "" {}]]
}

proc draw {} {
    global size cap lobe_u u_strap hold_stack d_top d_rail d_track d_jog d_cap d_stack u_gate u_dev \
        grid gap_rep gap_column sx sy mode landing u_row u_inner pitch_port

    # columns of the floorplan, from the longest output row
    set u_end 0
    foreach lobe {MA MB MC MD} {
        set nf [lindex $size($lobe) 1]
        set u_end [expr {max($u_end, $u_dev + ($nf + 1) * $grid + 2 * $gap_rep)}]
    }
    set u_iso [expr {$u_end + 1.0}]
    set iso_end $u_iso
    foreach iso {MAiso MBiso MCiso MDiso} {
        set iso_end [expr {max($iso_end, $u_iso + [lindex $size($iso) 2] + 0.38 + 0.15)}]
    }
    set u_strap(inner) [expr {$iso_end + 1.5}]
    set u_strap(outer) [expr {$u_strap(inner) + 1.6}]
    set lobe_u(cluster) [expr {$u_strap(outer) + 1.5}]
    set hold_stack [expr {$u_strap(outer) + 2.0}]
    foreach c {CA CB CC CD} {
        set edge [expr {$u_gate + 1.05 + 1.64 + $cap($c) - 0.4 + 2.0 + $cap(hold) - 0.4}]
        set hold_stack [expr {max($hold_stack, $edge + 1.64 + 1.05)}]
    }

    # bias mirrors; their drain columns end the replica tracks
    frame -1 1
    lassign [cluster nmos {MSC MQP MSA}] db drail ends
    hline m2 $u_strap(outer) [lindex $ends 1] $drail 0.6
    pin iq_p metal1 [finger MQP 0] [paddepth MQP]
    set lobe_u(MA_mirror) [col MSA 1]
    set lobe_u(MC_mirror) [col MSC 1]
    set mirror_rail(-1) $drail
    set cluster_end [lindex $ends 1]
    frame 1 1
    lassign [cluster pmos {MSD MQN MSB}] db drail ends
    hline m2 $u_strap(outer) [lindex $ends 1] $drail 0.6
    pin iq_n metal1 [finger MQN 0] [paddepth MQN]
    rect nwell [expr {[lindex $ends 0] - 0.6}] [expr {$db - 0.8}] [expr {[lindex $ends 1] + 0.6}] [expr {$drail + 0.6}]
    set lobe_u(MB_mirror) [col MSB 1]
    set lobe_u(MD_mirror) [col MSD 1]
    set mirror_rail(1) $drail
    set cluster_end [expr {max($cluster_end, [lindex $ends 1])}]

    # output stages
    foreach {lobe type coupling fx fy} {MA pmos CA -1 1 MC pmos CC -1 -1 MB nmos CB 1 1 MD nmos CD 1 -1} {
        frame $fx $fy
        outstage $lobe $type $coupling $u_iso
    }

    # mirror drains onto the replica tracks
    foreach {fx fy name} {-1 1 MSA -1 -1 MSC 1 1 MSB 1 -1 MSD} {
        frame $fx 1
        via2 [col $name 1] [centre $name]
        set dc [expr {$fy * [centre $name]}]
        frame $fx $fy
        vline m3 [col $name 1] $dc [expr {$d_jog + 0.1}]
    }

    # isolation gates on a line at the height of out
    foreach fx {-1 1} {
        frame $fx 1
        hline m2 [expr {$u_iso + 0.3}] [expr {$u_strap(outer) + 0.5}] 0 0.6
    }

    # out
    frame 1 1
    hline m2 -$u_end $u_end 0 0.8
    pin out metal2 0 0

    # n-well of the push-side output devices
    frame -1 1
    rect nwell [expr {$u_dev - 0.8}] [expr {-$d_rail - 0.6}] [expr {$iso_end + 0.6}] [expr {$d_rail + 0.6}]
    # floorplans; past the mirrors and the second stages every tap has a column of its own in all chain rows,
    # its M4 line in the gap before that column, so each tap line reads two first stages the same way
    set quadrants {A -1 1 B 1 1 C -1 -1 D 1 -1}
    set rail [list [expr {$u_inner - 0.4}] [expr {$u_strap(outer) + 0.6}]]
    set u_first [expr {$cluster_end + 1.7}]
    foreach {G fx fy} $quadrants {
        frame $fx $fy
        set plan($G) [floorplan $G]
        set u_first [expr {max($u_first, [dict get [sketch [dict get $plan($G) window] 0 $u_row {}] end] + 1.6)}]
        foreach s {0 1} {
            set u_first [expr {max($u_first, [dict get [sketch [dict get $plan($G) chain$s] 0 $u_row {}] end] + $gap_column)}]
        }
    }
    set pitch_first [expr {[breadth [lindex [dict get $plan(A) first0] 1]] + $gap_column}]
    set slot [dict create]
    foreach i {0 1 2 3 4} {
        set at($i) [expr {$u_first + $i * $pitch_first}]
        dict set slot bn$i [expr {$at($i) - $gap_column / 2}]
        dict set slot bp$i [expr {$at($i) - $gap_column / 2}]
    }
    set u_far [expr {$at(4) + $pitch_first - $gap_column}]
    dict set slot polb [expr {$u_far + 1.2}]
    dict set slot pold [expr {$u_far + 1.2 + $pitch_port}]
    set chain_rail [list [lindex $rail 0] [expr {$u_far + 0.8}]]
    foreach {G fx fy} $quadrants {
        foreach s {0 1} {
            set first [dict get $plan($G) first$s]
            foreach tap [lsort [dict keys $first]] {
                dict lappend plan($G) chain$s {*}[align [dict get $first $tap] $at([string index $tap end])]
            }
        }
    }

    # every gate node runs the same length of M5 to its coupling cap, a jog included where the node lies past the cap
    set reach 0
    foreach {G fx fy} $quadrants {
        frame $fx $fy
        set exits [dict merge $slot [dict get $plan($G) drops]]
        set axis [dict get $plan($G) axis]
        set low [expr {$u_gate + 3.2}]
        set high [expr {$u_gate + 2.69 + $cap(C$G) - 0.9}]
        set plate($G) [expr {min(max($axis, $low), $high)}]
        set under [dict get [sketch [dict get $plan($G) chain0] 0 $u_row $exits] vdd]
        set node [dict get [sketch [dict get $plan($G) window] 0 $u_row $exits] depth n[string tolower $G]]
        set length($G) [expr {$under + 2.0 + $node + abs($axis - $plate($G))}]
        set reach [expr {max($reach, $length($G))}]
    }

    # per lobe the chain row of set 0, the complex gate row, the chain row of set 1
    foreach {G fx fy} $quadrants {
        frame $fx $fy
        set g [string tolower $G]
        set exits [dict merge $slot [dict get $plan($G) drops]]
        set cap_top $lobe_u(M${G}_cap_top)
        set base [expr {$cap_top + 1.2 + $reach - $length($G)}]
        foreach part {chain0 window chain1} {
            set r [row [dict get $plan($G) $part] $base $u_row [expr {$part eq "window" ? $rail : $chain_rail}] $exits]
            lappend rails($fx) [list vss [expr {$fy * [dict get $r vss]}]] [list vdd [expr {$fy * [dict get $r vdd]}]]
            set base [expr {[dict get $r vdd] + 2.0}]
            if {$part eq "window"} { set d_node [dict get $r depth n$g] }
        }
        set top($G) [dict get $r vdd]
        set u_node [dict get $plan($G) axis]
        stack n${g}_plate metal2 metal5 $u_node $d_node 1
        rect m5 [expr {$u_node - 0.5}] $cap_top [expr {$u_node + 0.5}] [expr {$d_node + 0.3}]
        rect m5 [expr {min($u_node, $plate($G)) - 0.5}] [expr {$cap_top - 0.5}] \
            [expr {max($u_node, $plate($G)) + 0.5}] [expr {$cap_top + 0.5}]
    }

    # pol buffer on the axis above A and B; its rails join the supplies of both sides
    frame 1 1
    set buffer [list [list pol MpolP1 {vdd polb} MpolN1 {vss polb}] [list polb MpolP2 {pold vdd} MpolN2 {vss pold}]]
    set exits [dict create pol pin]
    foreach net {polb pold} { dict set exits $net [list -[dict get $slot $net] [dict get $slot $net]] }
    set was $mode
    if {$mode eq "draw"} { set mode measure }
    set width [dict get [row $buffer 0 0 {0 0} $exits] end]
    set mode $was
    set far [lindex $rail 1]
    set r [row $buffer [expr {max($top(A), $top(B)) + 2.0}] [expr {-$width / 2}] [list -$far $far] $exits]
    foreach fx {-1 1} {
        lappend rails($fx) [list vss [dict get $r vss]] [list vdd [dict get $r vdd]]
    }
    pin vdd metal2 0 [dict get $r vdd]
    pin vss metal2 0 [dict get $r vss]

    # supply straps on both sides; each rail meets its own strap through a stack
    set n 0
    foreach fx {-1 1} {
        frame $fx 1
        set ys {}
        foreach item $rails($fx) { lappend ys [lindex $item 1] }
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m4 [expr {$u_strap(inner) - 0.5}] $lo [expr {$u_strap(inner) + 0.5}] $hi
        rect m4 [expr {$u_strap(outer) - 0.5}] $lo [expr {$u_strap(outer) + 0.5}] $hi
        set push [expr {$fx < 0}]
        foreach item $rails($fx) {
            lassign $item net y
            set where [expr {($net eq "vdd") == $push ? "inner" : "outer"}]
            stack strap_[incr n] metal2 metal4 $u_strap($where) $y
        }
        foreach fy {1 -1} {
            frame $fx $fy
            stack strap_device_[expr {$fx}]_$fy metal2 metal4 $u_strap(inner) $d_rail
        }
        frame $fx 1
        stack strap_iso_$fx metal2 metal4 $u_strap(outer) 0
        stack strap_mirror_$fx metal2 metal4 $u_strap(outer) $mirror_rail($fx)
    }

    # port lines; the tap lines all span the same height, their pins at the upper ends
    if {$mode ne "draw"} return
    frame 1 1
    set tap_nets {bn0 bn1 bn2 bn3 bn4 bp0 bp1 bp2 bp3 bp4}
    set ys {}
    foreach net $tap_nets { foreach point $landing($net) { lappend ys [lindex $point 1] } }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach net $tap_nets {
        set x [lindex $landing($net) 0 0]
        rect m4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
        pin $net metal4 $x [expr {$hi - 0.15}]
    }
    foreach net [array names landing] {
        if {$net in $tap_nets} continue
        set by [dict create]
        foreach point $landing($net) { dict lappend by [lindex $point 0] [lindex $point 1] }
        dict for {x ys} $by {
            rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
                [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        }
    }
}

# plan once to make the cells, then draw
set mode plan
draw
set mode draw
load mintx_core
draw

select top cell
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why :: [llength $boxes] :: [lrange $boxes 0 1]" }
file mkdir build/layout
gds write build/layout/mintx_core.gds
quit -noprompt
