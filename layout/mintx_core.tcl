# device sizes: total width (um), fingers, length (um)
set size(inv1_p) {2 1 0.13}
set size(inv1_n) {1 1 0.13}
set size(A_inv2_p) {2.7 1 0.13}
set size(A_inv2_n) {1.35 1 0.13}
set size(B_inv2_p) {6 1 0.13}
set size(B_inv2_n) {3 1 0.13}
set size(C_inv2_p) {6 1 0.13}
set size(C_inv2_n) {3 1 0.13}
set size(D_inv2_p) {3.9 1 0.13}
set size(D_inv2_n) {1.95 1 0.13}

set size(MAS1) {2.7 1 0.13}
set size(MAS2) {2.7 1 0.13}
set size(MAH) {0.45 1 0.13}
set size(MAR) {7.2 2 0.13}
set size(MBS1) {16 4 0.13}
set size(MBS2) {16 4 0.13}
set size(MBH) {0.5 1 0.13}
set size(MBR) {6 2 0.13}
set size(MCS1) {6 2 0.13}
set size(MCS2) {6 2 0.13}
set size(MCH) {1 1 0.13}
set size(MCR) {16 4 0.13}
set size(MDS1) {10.5 3 0.13}
set size(MDS2) {10.5 3 0.13}
set size(MDH) {0.33 1 0.13}
set size(MDR) {3.9 1 0.13}

set size(MA) {11.25 9 0.13}
set size(MB) {10.2 17 0.13}
set size(MC) {25 20 0.13}
set size(MD) {6.6 11 0.13}
set size(MArep) {1.25 1 0.13}
set size(MBrep) {0.6 1 0.13}
set size(MCrep) {1.25 1 0.13}
set size(MDrep) {0.6 1 0.13}
set size(MAiso) {0.3 1 0.5}
set size(MBiso) {0.3 1 1}
set size(MCiso) {0.3 1 0.5}
set size(MDiso) {0.3 1 1}

set size(MQP) {4 1 2}
set size(MSA) {2 1 2}
set size(MSC) {2 1 2}
set size(MQN) {8 1 2}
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
set u_logic 1.5
set pitch_logic 3.8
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
        if {$mode ne "plan"} { error "cell $key was not planned" }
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
proc padbar {name {u1 ""} {u2 ""}} {
    set a [expr {[finger $name 0] - 0.13}]
    set b [expr {[finger $name [expr {[fingers $name] - 1}]] + 0.13}]
    if {$u1 ne ""} { set a [expr {min($a, $u1)}] }
    if {$u2 ne ""} { set b [expr {max($b, $u2)}] }
    hline m1 $a $b [paddepth $name]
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

# one lobe of the triangle generator: six columns, each a PMOS over an NMOS on one gate
# A column is {gate pmos pnets nmos nnets}; tracks lists the gap nets, nearest the PMOS first.
proc trigen {columns tracks} {
    global size u_logic pitch_logic strip
    set dn $strip(nedge)
    set dp $strip(pedge)
    set depth [dict create]
    set i 0
    foreach group $tracks {
        foreach net $group { dict set depth $net [expr {$dn + 2.85 - 0.7 * $i}] }
        incr i
    }

    set k 0
    set span [dict create]
    foreach column $columns {
        lassign $column gate pname pnets nname nnets
        set U [expr {$u_logic + $k * $pitch_logic}]
        set wp [expr {double([lindex $size($pname) 0]) / [lindex $size($pname) 1]}]
        set wn [expr {double([lindex $size($nname) 0]) / [lindex $size($nname) 1]}]
        mos $pname pmos [expr {$U + ([lindex $size($pname) 1] % 2) * 0.255}] [expr {$dp + $wp / 2}] in
        mos $nname nmos [expr {$U + ([lindex $size($nname) 1] % 2) * 0.255}] [expr {$dn - $wn / 2}] out
        widen $pname
        widen $nname

        # gate strap between the pad rows
        set ug [expr {$U + 0.255}]
        padbar $pname $ug $ug
        padbar $nname $ug $ug
        vline m1 $ug [expr {[paddepth $nname] - 0.1}] [expr {[paddepth $pname] + 0.1}]
        if {[dict exists $depth $gate]} {
            via1 $ug [dict get $depth $gate]
            dict lappend span $gate $ug
        } else {
            pin $gate metal1 $ug [expr {($dn + $dp) / 2}]
        }

        # S/D columns: supplies straight to the rails, the rest to their tracks
        foreach dev [list $pname $nname] nets [list $pnets $nnets] {
            set j 0
            foreach net $nets {
                if {$net eq "vdd" && $dev eq $pname} {
                    stub $dev $j $strip(vdd)
                } elseif {$net eq "vss" && $dev eq $nname} {
                    stub $dev $j $strip(vss)
                } else {
                    drop $dev $j [dict get $depth $net]
                    dict lappend span $net [col $dev $j]
                }
                incr j
            }
        }
        incr k
    }

    dict for {net us} $span {
        set us [lsort -real $us]
        hline m2 [expr {[lindex $us 0] - 0.15}] [expr {[lindex $us end] + 0.15}] [dict get $depth $net]
    }
    return $depth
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

# the logic columns of one lobe
proc lobe_columns {lobe} {
    global size
    set t0 [dict get {A bn0 B bp1 C bn2 D bp3} $lobe]
    set t1 [dict get {A bn1 B bp2 C bn3 D bp4} $lobe]
    foreach i {0 1} {
        set size(M${lobe}${i}P1) $size(inv1_p)
        set size(M${lobe}${i}N1) $size(inv1_n)
        set size(M${lobe}${i}P2) $size(${lobe}_inv2_p)
        set size(M${lobe}${i}N2) $size(${lobe}_inv2_n)
    }
    set columns [list \
        [list $t0 M${lobe}0P1 [list vdd ${t0}x] M${lobe}0N1 [list vss ${t0}x]] \
        [list ${t0}x M${lobe}0P2 [list vdd ${t0}y] M${lobe}0N2 [list vss ${t0}y]]]
    switch $lobe {
        A {
            lappend columns [list ${t0}y MAH {vdd na} MAS1 {as na}]
            lappend columns [list ${t1}y MAR {vdd na vdd} MAS2 {as vss}]
        }
        B {
            lappend columns [list ${t0}y MBS1 {nb bs nb bs nb} MBH {nb vss}]
            lappend columns [list ${t1}y MBS2 {vdd bs vdd bs vdd} MBR {vss nb vss}]
        }
        C {
            lappend columns [list ${t0}y MCH {nc vdd} MCS1 {cs nc cs}]
            lappend columns [list ${t1}y MCR {vdd nc vdd nc vdd} MCS2 {vss cs vss}]
        }
        D {
            lappend columns [list ${t0}y MDS1 {nd ds nd ds} MDH {vss nd}]
            lappend columns [list ${t1}y MDS2 {ds vdd ds vdd} MDR {nd vss}]
        }
    }
    lappend columns [list ${t1}x M${lobe}1P2 [list vdd ${t1}y] M${lobe}1N2 [list vss ${t1}y]]
    lappend columns [list $t1 M${lobe}1P1 [list vdd ${t1}x] M${lobe}1N1 [list vss ${t1}x]]
    # the series node of a NAND sits next to its NMOS, that of a NOR next to its PMOS
    set lower [string tolower $lobe]
    set tracks [list [list ${t0}x ${t1}y] [list ${t0}y ${t1}x] [list n$lower] [list ${lower}s]]
    if {$lobe in {B D}} {
        set tracks [list [list ${lower}s] [list ${t0}x ${t1}y] [list ${t0}y ${t1}x] [list n$lower]]
    }
    return [list $columns $tracks n$lower]
}

proc draw {} {
    global size cap strip lobe_u u_strap hold_stack d_top d_rail d_track d_jog d_cap d_stack u_gate u_dev \
        grid gap_rep u_logic pitch_logic sx sy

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
    set rails(-1) [list $drail]
    frame 1 1
    lassign [cluster pmos {MSD MQN MSB}] db drail ends
    hline m2 $u_strap(outer) [lindex $ends 1] $drail 0.6
    pin iq_n metal1 [finger MQN 0] [paddepth MQN]
    rect nwell [expr {[lindex $ends 0] - 0.6}] [expr {$db - 0.8}] [expr {[lindex $ends 1] + 0.6}] [expr {$drail + 0.6}]
    set lobe_u(MB_mirror) [col MSB 1]
    set lobe_u(MD_mirror) [col MSD 1]
    set rails(1) [list $drail]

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

    # triangle generators, A and B above out, C and D below
    foreach fy {1 -1} pair {{A B} {C D}} {
        set columns {}
        set wn 0
        set wp 0
        set top $cap(hold)
        foreach lobe $pair {
            lassign [lobe_columns $lobe] cols tracks output
            lappend columns $cols $tracks $output
            foreach column $cols {
                lassign $column gate pname pnets nname nnets
                set wp [expr {max($wp, double([lindex $size($pname) 0]) / [lindex $size($pname) 1])}]
                set wn [expr {max($wn, double([lindex $size($nname) 0]) / [lindex $size($nname) 1])}]
            }
            set top [expr {max($top, $cap(C$lobe))}]
        }
        set base [expr {$d_cap + $top + 1.2 + 1.0}]
        set strip(vss) [expr {$base + 0.3}]
        set strip(nedge) [expr {$base + 1.2 + $wn}]
        set strip(pedge) [expr {$strip(nedge) + 3.7}]
        set strip(vdd) [expr {$strip(pedge) + $wp + 1.0}]
        set half [expr {$u_strap(outer) + 0.8}]
        foreach lobe $pair fx {-1 1} {cols tracks output} $columns {
            frame $fx $fy
            set depth [trigen $cols $tracks]

            # gate output up to the bottom plate of its coupling cap
            set u2 [expr {$u_logic + 2 * $pitch_logic}]
            set u3 [expr {$u_logic + 3 * $pitch_logic}]
            set um [expr {($u2 + $u3) / 2 + 0.255}]
            set dt [dict get $depth $output]
            hline m2 [expr {$u2 + 0.3}] [expr {$um + 0.3}] $dt
            stack ${output}_plate metal2 metal5 $um $dt 1
            rect m5 [expr {$um - 0.5}] [expr {$lobe_u(M${lobe}_cap_top) - 0.5}] [expr {$um + 0.5}] [expr {$dt + 0.3}]
        }
        frame 1 $fy
        hline m2 -$half $half $strip(vss) 0.6
        hline m2 -$half $half $strip(vdd) 0.6
        tie p [expr {-$half + 0.5}] [expr {$half - 0.5}] $strip(vss)
        tie n [expr {-$half + 0.5}] [expr {$half - 0.5}] $strip(vdd)
        rect nwell -$half [expr {$strip(pedge) - 0.6}] $half [expr {$strip(vdd) + 0.6}]
        set strips($fy) [list $strip(vss) $strip(vdd)]
    }

    # supply straps on both sides; each rail meets its own strap through a stack
    foreach fx {-1 1} {
        frame $fx 1
        set far [expr {[lindex $strips(1) 1] + 0.3}]
        set near [expr {-[lindex $strips(-1) 1] - 0.3}]
        rect m4 [expr {$u_strap(inner) - 0.5}] $near [expr {$u_strap(inner) + 0.5}] $far
        rect m4 [expr {$u_strap(outer) - 0.5}] $near [expr {$u_strap(outer) + 0.5}] $far
        set push [expr {$fx < 0}]
        set device_net [expr {$push ? "vdd" : "vss"}]
        foreach fy {1 -1} {
            frame $fx $fy
            lassign $strips($fy) rvss rvdd
            stack strap_vss_[expr {$fx}]_$fy metal2 metal4 $u_strap([expr {$push ? "outer" : "inner"}]) $rvss
            stack strap_vdd_[expr {$fx}]_$fy metal2 metal4 $u_strap([expr {$push ? "inner" : "outer"}]) $rvdd
            stack strap_device_[expr {$fx}]_$fy metal2 metal4 $u_strap(inner) $d_rail
        }
        frame $fx 1
        stack strap_iso_$fx metal2 metal4 $u_strap(outer) 0
        stack strap_mirror_$fx metal2 metal4 $u_strap(outer) [lindex $rails($fx) 0]
    }

    frame 1 1
    pin vdd metal2 0 [lindex $strips(1) 1]
    pin vss metal2 0 [lindex $strips(1) 0]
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
