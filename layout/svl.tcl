# svl.tcl: the devices beside the array (M-SVL, L-SVL, the replica's dummy column load and RWL gate load),
# painted as rows of unit fingers. Sourced by layout/array.tcl; draw_svl paints them into the array cell.
#
# A row is one diffusion strip: regions (source/drain, one contact column each) alternate with gates.
# Region nets leave downwards on Metal1 to horizontal Metal2 buses below the strip, gate nets upwards
# through a poly contact to Metal2 buses above it. A net with buses on both sides, or in two rows, is
# joined by a Metal3 strap. Supplies reach the array's Metal3 buses through Metal4 straps.
# Narrow strips (w < 0.30 um) widen to 0.30 um around a contact, as in the bitcell.

set ::bus [dict create]

# note a via of NET on the Metal2 bus at height Y, at x
proc busvia {net y x} {
    set key "$net $y"
    if {[dict exists $::bus $key]} {
        lassign [dict get $::bus $key] a b
        dict set ::bus $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set ::bus $key [list $x $x]
    }
}
# paint every Metal2 bus noted (0.30 um tall, 0.15 um past its last via)
proc flushbus {} {
    dict for {key ext} $::bus {
        lassign $key net y
        lassign $ext a b
        R m2 [expr {$a - 0.25}] [expr {$y - 0.15}] [expr {$b + 0.25}] [expr {$y + 0.15}]
    }
    set ::bus [dict create]
}
# via1 with its Metal1 pad centred at (x, y), on NET's bus
proc via1at {net x y} {
    R m1 [expr {$x - 0.155}] [expr {$y - 0.105}] [expr {$x + 0.155}] [expr {$y + 0.105}]
    R v1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    busvia $net $y $x
}

# mos_row TYPE X0 Y0 W L REGIONS GATES SDY GY ?TAP?
#   TYPE n or p; strip from (X0, Y0), finger width W, length L; REGIONS: N+1 region nets, GATES: N gate
#   nets; SDY, GY: dicts net -> y of the Metal2 bus below (regions) and above (gates) the strip.
#   TAP 1 adds a well tie (p: n-tap on VDD, n: substrate tie on VSS) after the strip, to the same buses.
#   Returns the x where the row ends.
proc mos_row {type x0 y0 w l regions gates sdy gy {tap 1}} {
    set dog [expr {$w < 0.30}]
    set s [expr {$dog ? 0.14 : 0.11}]
    set p [expr {0.16 + 2 * $s + $l}]
    set n [llength $gates]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$type eq "n" ? "ndc" : "pdc"}]
    set ymid [expr {$y0 + $w / 2.0}]
    set xend [expr {$x0 + 0.30 + $n * $p}]
    R $diff $x0 $y0 $xend [expr {$y0 + $w}]
    # contact rows of a region
    if {$dog} {
        set cuts [list [expr {$ymid - 0.08}]]
        set dtop [expr {$ymid + 0.15}]
        set dbot [expr {$ymid - 0.15}]
    } else {
        set nc [expr {int(($w - 0.14 + 0.18) / 0.34 + 1e-6)}]
        set span [expr {$nc * 0.34 - 0.18}]
        set c0 [expr {$ymid - $span / 2.0}]
        set cuts {}
        for {set i 0} {$i < $nc} {incr i} { lappend cuts [expr {$c0 + $i * 0.34}] }
        set dtop [expr {$y0 + $w}]
        set dbot $y0
    }
    for {set i 0} {$i <= $n} {incr i} {
        set xc [expr {$x0 + 0.07 + $i * $p}]
        if {$dog} { R $diff [expr {$xc - 0.07}] $dbot [expr {$xc + 0.23}] $dtop }
        foreach yc $cuts { R $dc $xc $yc [expr {$xc + 0.16}] [expr {$yc + 0.16}] }
        set net [lindex $regions $i]
        set yb [dict get $sdy $net]
        R m1 $xc [expr {$yb - 0.10}] [expr {$xc + 0.16}] [expr {[lindex $cuts end] + 0.21}]
        via1at $net [expr {$xc + 0.08}] $yb
    }
    set yp [expr {$dtop + 0.25}]
    for {set i 0} {$i < $n} {incr i} {
        set xg [expr {$x0 + 0.07 + 0.16 + $s + $i * $p}]
        set xgc [expr {$xg + $l / 2.0}]
        R poly $xg [expr {$y0 - 0.18}] [expr {$xg + $l}] $yp
        R poly [expr {min($xg, $xgc - 0.15)}] [expr {$yp - 0.07}] [expr {max($xg + $l, $xgc + 0.15)}] [expr {$yp + 0.23}]
        R pc [expr {$xgc - 0.08}] $yp [expr {$xgc + 0.08}] [expr {$yp + 0.16}]
        set net [lindex $gates $i]
        set yb [dict get $gy $net]
        R m1 [expr {$xgc - 0.08}] [expr {$yp - 0.05}] [expr {$xgc + 0.08}] [expr {$yb + 0.10}]
        via1at $net $xgc $yb
    }
    if {$type eq "p"} {
        R nwell [expr {$x0 - 0.31}] [expr {$dbot - 0.31}] [expr {$xend + 0.31 + ($tap ? 1.16 : 0)}] [expr {$dtop + 0.31}]
    }
    if {$tap} {
        # well tie 0.5 um past the strip: n-tap (VDD) in the n-well, substrate tie (VSS) outside it
        set xt [expr {$xend + 0.50}]
        set yt [expr {$ymid - 0.15}]
        if {$type eq "p"} {
            R nsd $xt $yt [expr {$xt + 0.50}] [expr {$yt + 0.30}]
            R nsc [expr {$xt + 0.17}] [expr {$yt + 0.07}] [expr {$xt + 0.33}] [expr {$yt + 0.23}]
            set net VDD
        } else {
            R psd $xt $yt [expr {$xt + 0.70}] [expr {$yt + 0.30}]
            R psc [expr {$xt + 0.17}] [expr {$yt + 0.07}] [expr {$xt + 0.33}] [expr {$yt + 0.23}]
            set net VSS
        }
        set yb [dict get $sdy $net]
        R m1 [expr {$xt + 0.17}] [expr {$yb - 0.10}] [expr {$xt + 0.33}] [expr {$yt + 0.28}]
        via1at $net [expr {$xt + 0.25}] $yb
        set xend [expr {$xt + 0.70}]
    }
    return $xend
}

# Metal3 strap at x joining NET's Metal2 buses at the heights YS (each extended to x, with a via2);
# heights in LINES are on a vertical Metal2 line already there (no bus)
proc m3join {net x ys {lines {}}} {
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    R m3 [expr {$x - 0.10}] [expr {$lo - 0.15}] [expr {$x + 0.10}] [expr {$hi + 0.15}]
    foreach y $ys {
        R v2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
        if {$y ni $lines} { busvia $net $y $x }
    }
}
# Metal4 strap at x from NET's Metal2 bus at YB (via2 + via3) to a Metal3 bus at YM (via3)
proc m4drop {net x yb ym} {
    R m4 [expr {$x - 0.10}] [expr {min($yb, $ym) - 0.15}] [expr {$x + 0.10}] [expr {max($yb, $ym) + 0.15}]
    R v2 [expr {$x - 0.10}] [expr {$yb - 0.10}] [expr {$x + 0.10}] [expr {$yb + 0.10}]
    R m3 [expr {$x - 0.20}] [expr {$yb - 0.20}] [expr {$x + 0.20}] [expr {$yb + 0.20}]
    R v3 [expr {$x - 0.10}] [expr {$yb - 0.10}] [expr {$x + 0.10}] [expr {$yb + 0.10}]
    R v3 [expr {$x - 0.10}] [expr {$ym - 0.10}] [expr {$x + 0.10}] [expr {$ym + 0.10}]
    busvia $net $yb $x
}


# label NET on its Metal2 bus at height Y, around x
proc buslabel {net x y} {
    global ox oy
    box [expr {$ox + $x - 0.10}]um [expr {$oy + $y - 0.10}]um [expr {$ox + $x + 0.10}]um [expr {$oy + $y + 0.10}]um
    label $net c m2
}

proc draw_svl {} {
    global xr xt ytop
    # ------------------------------------------------------------ M-SVL, above the Metal3 buses, left
    # band A: nSm trim legs, 15 unit fingers 1.5/0.3 interleaved (leg i of 2^i fingers; finger k
    # belongs to leg 3 - (trailing zeros of k), so each leg is spread symmetrically about the centre),
    # the hold path MB1-MB2 (3 x 1.0/0.13 each, diode-connected), the write base leg and the write sink; band B: the gating NAND2 + inverter
    # nMOS of each leg (0.15/0.13); band C: their pMOS; band D: pSmd (12 x 1/0.13) and pSm (8 x 1/0.13)
    set Y0 [expr {$ytop + 6.0}]
    set Yu [expr {$Y0 + 2.70}]
    set MX 0.5
    set regs {}
    for {set i 0} {$i <= 15} {incr i} { lappend regs [expr {$i % 2 ? "VM" : "VDD"}] }
    set gts {}
    for {set k 1} {$k <= 15} {incr k} {
        set z 0
        while {($k >> $z) % 2 == 0} { incr z }
        lappend gts G[expr {3 - $z}]
    }
    set yA [dict create VSS $Y0 VDD [expr {$Y0 + 0.55}] SKA [expr {$Y0 + 0.55}] VM [expr {$Y0 + 1.10}] \
                NB [expr {$Y0 + 1.65}] SK [expr {$Y0 + 1.65}]]
    # gate buses above the 3.0 um strip; the diode row's gates reuse the levels of G2 and G3 (their buses end left
    # of it), the write base leg's and sink's gate WSK that of G0 (one finger at the centre)
    set gA [dict create G0 [expr {$Yu + 3.30}] G1 [expr {$Yu + 3.85}] G2 [expr {$Yu + 4.40}] G3 [expr {$Yu + 4.95}] \
                VDD [expr {$Yu + 4.40}] NB [expr {$Yu + 4.95}] WSK [expr {$Yu + 3.30}]]
    set e [mos_row n $MX [expr {$Y0 + 2.20}] 1.5 0.30 $regs $gts $yA $gA 0]
    set xb [expr {$e + 0.70}]
    set e [mos_row n $xb [expr {$Y0 + 2.20}] 1.0 0.13 {VDD NB VDD NB VM NB VM} {VDD VDD VDD NB NB NB} $yA $gA 1]
    m3join NB [expr {$xb + 3.40}] [list [dict get $yA NB] [dict get $gA NB]]
    # write base leg MWB (0.8/0.3, VDD to VM, gate WSK); the sink's switches MSKA, MSKB (0.3/0.13) and the long
    # sink MSK (0.9/3), gates WSK
    set xw [expr {$e + 0.40}]
    set e [mos_row n $xw [expr {$Y0 + 2.20}] 0.8 0.30 {VDD VM} {WSK} $yA $gA 0]
    set xs [expr {$e + 0.90}]
    set e [mos_row n $xs [expr {$Y0 + 2.20}] 0.30 0.13 {VM SKA SK} {WSK WSK} $yA $gA 0]
    set e [mos_row n [expr {$e + 0.60}] [expr {$Y0 + 2.20}] 0.9 3.0 {SK VSS} {WSK} $yA $gA 1]
    buslabel WSK [expr {$xw + 0.50}] [dict get $gA WSK]
    set ::msvl_xend $e
    # bands B and C, one 3.0 um slot a leg
    set yB [expr {$Yu + 7.90}]
    set yC [expr {$Yu + 12.30}]
    for {set i 0} {$i < 4} {incr i} {
        set x0 [expr {$MX + 3.0 * $i}]
        set sdB [dict create VSS [expr {$Yu + 5.65}] G$i [expr {$Yu + 6.20}] X$i [expr {$Yu + 6.75}] NB$i [expr {$Yu + 7.30}]]
        set gB [dict create NB$i [expr {$Yu + 8.90}] ENR [expr {$Yu + 9.45}] T$i [expr {$Yu + 10.00}]]
        mos_row n $x0 $yB 0.15 0.13 [list G$i VSS X$i NB$i] [list NB$i ENR T$i] $sdB $gB [expr {$i == 3}]
        set sdC [dict create VDD [expr {$Yu + 10.55}] G$i [expr {$Yu + 11.10}] NB$i [expr {$Yu + 11.65}]]
        set gC [dict create NB$i [expr {$Yu + 13.30}] ENR [expr {$Yu + 13.85}] T$i [expr {$Yu + 14.40}]]
        mos_row p $x0 $yC 0.15 0.13 [list G$i VDD NB$i VDD] [list NB$i ENR T$i] $sdC $gC [expr {$i == 3}]
        m3join G$i [expr {$x0 + 0.40}] [list [dict get $gA G$i] [dict get $sdB G$i] [dict get $sdC G$i]]
        m3join NB$i [expr {$x0 + 0.90}] [list [dict get $sdB NB$i] [dict get $gB NB$i] [dict get $sdC NB$i] [dict get $gC NB$i]]
        m3join T$i [expr {$x0 + 1.40}] [list [dict get $gB T$i] [dict get $gC T$i]]
        buslabel T$i [expr {$x0 + 1.40}] [dict get $gB T$i]
    }
    m3join ENR [expr {$MX + 1.90}] [list [expr {$Yu + 9.45}] [expr {$Yu + 13.85}]]
    buslabel ENR [expr {$MX + 1.90}] [expr {$Yu + 9.45}]
    R nwell [expr {$MX - 0.31}] [expr {$yC - 0.385}] [expr {$MX + 9.0 + 2.01 + 1.47}] [expr {$yC + 0.535}]
    # band D
    set yD [expr {$Yu + 16.60}]
    set sdD [dict create VM [expr {$Yu + 14.95}] VSS [expr {$Yu + 15.50}] VDD [expr {$Yu + 16.05}]]
    set gD [dict create PDM [expr {$Yu + 18.35}] CM [expr {$Yu + 18.90}]]
    set rD {VM}; set gDl {}
    for {set i 0} {$i < 6} {incr i} { lappend rD VSS VM; lappend gDl PDM PDM }
    for {set i 0} {$i < 4} {incr i} { lappend rD VDD VM; lappend gDl CM CM }
    # pSmd (12 fingers 1.0/0.13) and pSm (8 fingers) on one strip
    mos_row p $MX $yD 1.0 0.13 $rD $gDl $sdD $gD 1
    buslabel PDM [expr {$MX + 0.50}] [dict get $gD PDM]
    buslabel CM [expr {$MX + 9.50}] [dict get $gD CM]
    # supplies of the M-SVL: Metal3 straps at its right; V_M from the array's Metal2 bus at the left
    m3join VDD 13.3 [list [dict get $yA VDD] [dict get $gA VDD] [expr {$Yu + 10.55}] [dict get $sdD VDD]]
    m3join VSS 13.8 [list [dict get $yA VSS] [expr {$Yu + 5.65}] [dict get $sdD VSS]]
    m3join VM 14.3 [list [dict get $yA VM] [dict get $sdD VM]]
    busvia VM [dict get $yA VM] -0.50
    R m2 -0.70 [expr {$ytop + 5.0}] -0.30 [expr {[dict get $yA VM] + 0.15}]
    R m3 13.7 [expr {$ytop + 3.6}] 13.9 $Y0
    m4drop VDD 12.7 [dict get $yA VDD] [expr {$ytop + 2.7}]

    # ------------------------------------------------------------ L-SVL, above the buses, right of the M-SVL
    # footer nSs: 10 fingers 2.0/0.13 (VS and VSS alternate), gate ENR on the M-SVL's ENR bus;
    # hold clamp: the diode MD 0.2/0.13 (a cell pull-down's size)
    set LX 15.5
    set yL [expr {$Yu + 6.60}]
    set sdL [dict create VSS [expr {$Yu + 5.45}] VS [expr {$Yu + 6.00}]]
    set gL [dict create ENR [expr {$Yu + 9.45}] VS [expr {$Yu + 10.00}]]
    set e [mos_row n $LX $yL 2.0 0.13 {VS VSS VS VSS VS VSS VS VSS VS VSS VS} {ENR ENR ENR ENR ENR ENR ENR ENR ENR ENR} $sdL $gL 1]
    set xd [expr {$e + 0.6}]
    mos_row n $xd $yL 0.20 0.13 {VS VSS} {VS} $sdL $gL 0
    m3join VS [expr {$xd + 1.2}] [list [dict get $sdL VS] [dict get $gL VS]]
    m4drop VS [expr {$xd + 1.8}] [dict get $sdL VS] [expr {$ytop + 1.3}]
    R m3 [expr {$xd + 2.3}] [expr {$ytop + 3.6}] [expr {$xd + 2.5}] [expr {[dict get $sdL VSS] + 0.15}]
    R v2 [expr {$xd + 2.3}] [expr {[dict get $sdL VSS] - 0.10}] [expr {$xd + 2.5}] [expr {[dict get $sdL VSS] + 0.10}]
    busvia VSS [dict get $sdL VSS] [expr {$xd + 2.4}]

    # ------------------------------------------------------------ replica loads, below the replica column
    # band L1 (nMOS): RWL gate loads 12 x 0.20/0.13 with drain and source on VSS, 12 on VDD; the dummy
    # column's write driver (0.7/0.13 pair) and SA nMOS (2.0/0.5); band L2 (pMOS): precharge/equaliser
    # (0.4/0.13), SA isolation (0.4/0.13), SA latch pMOS (1.0/0.4)
    set g1 [dict create RWL -4.0 VDD -3.45 VSS -2.90 RS -2.35]
    set s1 [dict create VSS -7.6 VDD -8.15 RBL -8.7 RS -9.25 RWN -9.8]
    set L0 [expr {$xr - 0.2}]
    set v13 {}; set d13 {}; set rw {}
    for {set i 0} {$i < 13} {incr i} { lappend v13 VSS; lappend d13 VDD }
    for {set i 0} {$i < 12} {incr i} { lappend rw RWL }
    # the devices on RBL first, right under its line, so that RBL carries no more wire than a data bitline
    mos_row n $L0 -7.0 0.70 0.13 {RBL RWN VSS} {VDD VSS} $s1 $g1 0
    mos_row n [expr {$L0 + 2.0}] -7.0 2.0 0.50 {RS VSS} {VSS} $s1 $g1 0
    mos_row n [expr {$L0 + 3.8}] -7.0 2.0 0.50 {VDD VDD} {RS} $s1 $g1 1
    mos_row n [expr {$L0 + 6.8}] -7.0 0.20 0.13 $v13 $rw $s1 $g1 1
    mos_row n [expr {$L0 + 15.8}] -7.0 0.20 0.13 $d13 $rw $s1 $g1 0
    set g2 [dict create VDD -10.4 VSS -10.95 RS -11.5]
    set s2 [dict create RBL -13.6 RS -14.15 VDD -14.7]
    mos_row p $L0 -13.0 0.40 0.13 {RBL RBL RS} {VDD VSS} $s2 $g2 0
    mos_row p [expr {$L0 + 2.0}] -13.0 1.0 0.40 {RS RS} {VDD} $s2 $g2 0
    mos_row p [expr {$L0 + 3.7}] -13.0 1.0 0.40 {VDD VDD} {RS} $s2 $g2 1
    R nwell [expr {$L0 - 0.31}] -13.31 [expr {$L0 + 3.7 + 1.08 + 1.47}] -11.69
    # joins: RBL and RWL from the array's Metal2 lines, VSS and VDD from the right tap column's lines
    foreach {net x} [list RBL [expr {$xr + 0.08}] RWL [expr {$xr + 1.72}] VSS [expr {$xt + 0.35}] VDD [expr {$xt + 0.85}]] {
        R m2 [expr {$x - 0.10}] -1.30 [expr {$x + 0.10}] 0
    }
    m3join RBL [expr {$xr + 0.08}] {-1.10 -8.7 -13.6} -1.10
    m3join RWL [expr {$xr + 1.72}] {-1.10 -4.0} -1.10
    m3join VSS [expr {$xt + 0.35}] {-1.10 -2.90 -7.6 -10.95} -1.10
    m3join VDD [expr {$xt + 0.85}] {-1.10 -3.45 -8.15 -10.4 -14.7} -1.10
    m3join RS [expr {$xt + 1.60}] {-2.35 -9.25 -11.5 -14.15}
    flushbus
}

