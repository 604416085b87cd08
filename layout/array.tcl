# array.tcl: the drawn array of sram16x16 (subcircuit `array` of spice/array.spice), batch Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl
# writes build/layout/array.gds (and the .mag cells). `make layout` runs it.
#
# Floor plan (x to the right, y up; um):
#   left:   word-line poly contacts WL0..15 (Metal1, labelled), the V_M bus (Metal2), a tap column
#   middle: 16 data columns x 16 rows of bitcells, pitch 1.65 x 2.46, rows mirrored about each edge
#   right:  the replica column (4 rcells on RWL at rows 0-3, 12 bitcells with their word line at VSS),
#           its word-line contacts (RWL and the VSS tie on Metal2), a tap column
#   bottom: BL/RBL/RWL on Metal2, BLB on Metal3, labelled; the RBL dummy column load and the RWL gate loads
#   top:    Metal3 buses VS, VDD, VSS; the M-SVL and the L-SVL above them
set here [file dirname [file normalize [info script]]]
source $here/bitcell.tcl
source $here/svl.tcl
file mkdir build/layout
cd build/layout
# start from nothing: Magic would load and add to cells left by an earlier run
foreach f [glob -nocomplain *.mag *.ext array.gds] { file delete $f }

set X $::cellw
set Y $::cellh
set T $::tapw
set ox 0
set oy 0

# ---------------------------------------------------------------- leaf cells
foreach {name proc} {bitcell paint_bitcell rcell paint_rcell tap paint_tap tapr paint_tapr} {
    load $name -silent
    set ox 0; set oy 0
    $proc
    save $name
}

load array -silent
set ox 0; set oy 0
# x of column c's origin (data columns 0..15), the replica column, the right tap column
proc xcol {c} { return [expr {$::tapw + 0.175 + $c * $::cellw}] }
set xr [expr {[xcol 15] + $X + 0.40}]
set xt [expr {$xr + 1.95}]
set ytop [expr {16 * $Y}]

# place cell NAME with its origin at (x, y of row r): even rows upright, odd rows mirrored
proc place {name x r} {
    box 0 0 0 0
    if {$r % 2 == 0} {
        getcell $name child 0 0 parent ${x}um [expr {$r * $::cellh}]um
    } else {
        getcell $name v child 0 0 parent ${x}um [expr {($r + 1) * $::cellh}]um
    }
}
# word line centre of row r
proc ywl {r} {
    if {$r % 2 == 0} { return [expr {$r * $::cellh + 0.285}] }
    return [expr {($r + 1) * $::cellh - 0.285}]
}

for {set r 0} {$r < 16} {incr r} {
    place tap 0 $r
    for {set c 0} {$c < 16} {incr c} { place bitcell [xcol $c] $r }
    place [expr {$r < 4 ? "rcell" : "bitcell"}] $xr $r
    place tapr $xt $r
}

# n-well strips, V_M lines and word-line ends in the gaps around the replica column
set xg0 [expr {[xcol 15] + 1.475}]
set xg1 [expr {$xr - 0.175}]
for {set k 0} {$k < 8} {incr k} {
    set ym [expr {(2 * $k + 1) * $Y}]
    R nwell $xg0 [expr {$ym - 0.86}] $xg1 [expr {$ym + 0.86}]
    R nwell [expr {$xr + 1.475}] [expr {$ym - 0.86}] $xt [expr {$ym + 0.86}]
    R m1 $xg0 [expr {$ym - 0.10}] $xg1 [expr {$ym + 0.10}]
    R m1 [expr {$xr + 1.475}] [expr {$ym - 0.10}] [expr {$xr + 1.60}] [expr {$ym + 0.10}]
}
for {set r 0} {$r < 16} {incr r} {
    set y [ywl $r]
    # data word line: 0.18 um of poly past the last access device; replica word line likewise
    R poly $xg0 [expr {$y - 0.065}] [expr {[xcol 15] + 1.50}] [expr {$y + 0.065}]
    R poly [expr {$xr - 0.20}] [expr {$y - 0.065}] $xg1 [expr {$y + 0.065}]
    # replica word line to its contact at the right: RWL (rows 0-3) or VSS (rows 4-15) on Metal2
    R poly [expr {$xr + 1.475}] [expr {$y - 0.065}] [expr {$xr + 1.81}] [expr {$y + 0.065}]
    R poly [expr {$xr + 1.51}] [expr {$y - 0.15}] [expr {$xr + 1.81}] [expr {$y + 0.15}]
    R pc [expr {$xr + 1.58}] [expr {$y - 0.08}] [expr {$xr + 1.74}] [expr {$y + 0.08}]
    R m1 [expr {$xr + 1.55}] [expr {$y - 0.15}] [expr {$xr + 1.88}] [expr {$y + 0.15}]
    R v1 [expr {$xr + 1.62}] [expr {$y - 0.10}] [expr {$xr + 1.82}] [expr {$y + 0.10}]
    # data word line at the left: poly contact and a Metal1 pad, labelled WL<r>
    R poly -1.32 [expr {$y - 0.065}] 0 [expr {$y + 0.065}]
    R poly -1.32 [expr {$y - 0.15}] -1.02 [expr {$y + 0.15}]
    R pc -1.25 [expr {$y - 0.08}] -1.09 [expr {$y + 0.08}]
    R m1 -1.40 [expr {$y - 0.13}] -0.94 [expr {$y + 0.13}]
}
# RWL (rows 0-3) down to the bottom edge; the VSS tie (rows 4-15) up to the VSS bus
R m2 [expr {$xr + 1.62}] -1.20 [expr {$xr + 1.82}] [expr {[ywl 3] + 0.15}]

# ---------------------------------------------------------------- bitlines, buses, labels
proc lab {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    global ox oy
    box [expr {$ox + $x1}]um [expr {$oy + $y1}]um [expr {$ox + $x2}]um [expr {$oy + $y2}]um
    label $name c $layer
}
set yb -1.20
for {set c 0} {$c < 16} {incr c} {
    set x [xcol $c]
    R m2 [expr {$x - 0.02}] $yb [expr {$x + 0.18}] 0
    R m3 [expr {$x + 1.12}] $yb [expr {$x + 1.32}] 0
    R m2 [expr {$x - 0.02}] $ytop [expr {$x + 0.18}] [expr {$ytop + 0.15}]
    R m3 [expr {$x + 1.12}] $ytop [expr {$x + 1.32}] [expr {$ytop + 0.15}]
    lab BL$c m2 [expr {$x - 0.02}] $yb [expr {$x + 0.18}] [expr {$yb + 0.20}]
    lab BLB$c m3 [expr {$x + 1.12}] $yb [expr {$x + 1.32}] [expr {$yb + 0.20}]
}
# replica column: RBL down, its BLB (VDD) up to the VDD bus
R m2 [expr {$xr - 0.02}] $yb [expr {$xr + 0.18}] 0
R m2 [expr {$xr - 0.02}] $ytop [expr {$xr + 0.18}] [expr {$ytop + 0.15}]
R m3 [expr {$xr + 1.12}] -0.15 [expr {$xr + 1.32}] 0
# its BLB (Metal3) down to Metal2 above the array, then up to the VDD bus
R m3 [expr {$xr + 1.12}] $ytop [expr {$xr + 1.32}] [expr {$ytop + 0.56}]
R v2 [expr {$xr + 1.12}] [expr {$ytop + 0.31}] [expr {$xr + 1.32}] [expr {$ytop + 0.51}]
lab RBL m2 [expr {$xr - 0.02}] $yb [expr {$xr + 0.18}] [expr {$yb + 0.20}]
lab RWL m2 [expr {$xr + 1.62}] $yb [expr {$xr + 1.82}] [expr {$yb + 0.20}]
# Metal3 buses above the array: VS, VDD, VSS (1 um wide, 0.4 um apart)
set bx0 -0.80
set bx1 [expr {$xt + $T}]
set yvs [expr {$ytop + 0.80}]
set yvd [expr {$ytop + 2.20}]
set yvss [expr {$ytop + 3.60}]
foreach yy [list $yvs $yvd $yvss] { R m3 $bx0 $yy $bx1 [expr {$yy + 1.0}] }
# Metal2 lines up to a Metal3 bus (via2)
proc upto {x0 x1 y0 ybus} {
    R m2 $x0 $y0 $x1 [expr {$ybus + 1.0}]
    R v2 $x0 [expr {$ybus + 0.40}] $x1 [expr {$ybus + 0.60}]
}
# column VS lines (Metal4) up to the VS bus (via3)
proc upto4 {x0 x1 y0 ybus} {
    R m4 $x0 $y0 $x1 [expr {$ybus + 1.0}]
    R v3 $x0 [expr {$ybus + 0.40}] $x1 [expr {$ybus + 0.60}]
}
for {set c 0} {$c < 16} {incr c} {
    set x [xcol $c]
    upto4 [expr {$x + 0.55}] [expr {$x + 0.75}] $ytop $yvs
}
upto4 [expr {$xr + 0.55}] [expr {$xr + 0.75}] $ytop $yvs
upto [expr {$xr + 1.12}] [expr {$xr + 1.32}] [expr {$ytop + 0.15}] $yvd
upto [expr {$xr + 1.62}] [expr {$xr + 1.82}] [expr {[ywl 4] - 0.15}] $yvss
foreach xx [list 0 $xt] {
    upto [expr {$xx + 0.75}] [expr {$xx + 0.95}] $ytop $yvd
    upto [expr {$xx + 0.25}] [expr {$xx + 0.45}] $ytop $yvss
    R m2 [expr {$xx + 0.25}] -0.15 [expr {$xx + 0.45}] 0
}
lab VS m3 $bx0 $yvs 0 [expr {$yvs + 1.0}]
lab VDD m3 $bx0 $yvd 0 [expr {$yvd + 1.0}]
lab VSS m3 $bx0 $yvss 0 [expr {$yvss + 1.0}]
# V_M: each row pair's Metal1 line to a Metal2 bus at the left, which goes up to the M-SVL
set vmx0 -0.70
set vmx1 -0.30
for {set k 0} {$k < 8} {incr k} {
    set ym [expr {(2 * $k + 1) * $Y}]
    R m1 -0.75 [expr {$ym - 0.105}] 0 [expr {$ym + 0.105}]
    R v1 -0.60 [expr {$ym - 0.10}] -0.40 [expr {$ym + 0.10}]
}
R m2 $vmx0 [expr {$Y - 0.20}] $vmx1 [expr {$yvss + 1.60}]
lab VM m2 $vmx0 [expr {$yvss + 1.40}] $vmx1 [expr {$yvss + 1.60}]
for {set r 0} {$r < 16} {incr r} {
    set y [ywl $r]
    lab WL$r m1 -1.40 [expr {$y - 0.13}] -0.94 [expr {$y + 0.13}]
}

# names of the replica cells' storage nodes (xr<r>_q, xr<r>_qb, as the schematic's xr<r>/q): its 16 cells share
# every port, so LVS alone cannot tell them apart, and the hold bench sets each one's state by name
for {set r 0} {$r < 16} {incr r} {
    set ym [expr {$r % 2 ? ($r + 1) * $Y - 1.43 : $r * $Y + 1.43}]
    foreach {n dx} {q 0.08 qb 1.22} {
        box [expr {$xr + $dx - 0.05}]um [expr {$ym - 0.05}]um [expr {$xr + $dx + 0.05}]um [expr {$ym + 0.05}]um
        label xr${r}_$n c m1
    }
}

# ---------------------------------------------------------------- M-SVL, L-SVL, replica loads
draw_svl

# ---------------------------------------------------------------- write
select top cell
save array
gds write array.gds
quit -noprompt
