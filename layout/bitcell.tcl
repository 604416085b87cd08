# bitcell.tcl: the 6T bitcell, its replica variant (rcell) and the array's tap cell, painted by hand.
# Sourced by layout/array.tcl. Coordinates in um; each proc paints into the cell being edited.
#
# Cell: 1.65 um wide (word-line direction) by 2.46 um tall (bitline direction). Origin at the left
# bitline contact's lower-left corner shifted so that the cell box is x -0.175..1.475, y 0..2.46.
# The bottom edge (y = 0) runs through the bitline contacts, the top edge (y = 2.46) through the V_M
# line: rows are mirrored about both edges, so two rows share each bitline contact and each n-well.
#
#   y 2.46  ==== VM (Metal1, shared with the mirrored row) ==================== n-well above 1.60
#   y 2.10  p strip: Q | PU_L (gate P_L) | VM | PU_R (gate P_R) | QB        (pMOS 0.15/0.13 on VM)
#   y 1.71  QB link (Metal1): QB strap to P_L's poly contact
#   y 1.23  Q link (Metal1): Q strap to P_R's poly contact
#   y 0.81  n strip: Q | PD_L (gate P_L) | VS | PD_R (gate P_R) | QB        (nMOS 0.20/0.13 on VS)
#   y 0.285 WL poly, crossing both access tails (nMOS 0.20/0.13)
#   y 0     BL and BLB contacts (Metal1, via1 to the Metal2 bitlines)
#
# Vertical lines: BL on Metal2 over the left tail, BLB on Metal3 over the right tail, VS on Metal4 over the
# cell's centre (a via stack on the pull-downs' shared source): no two of them side by side on one layer.
# Diffusion is 0.30 um around a contact (Cnt.c) and narrows to the device width at the gate; the
# contacts sit 0.14 um from a gate (0.11 is the rule) so that the wider part stays 0.07 um from the
# gate's poly (Gat.d).

set ::cellw 1.65
set ::cellh 2.46

proc R {layer x1 y1 x2 y2} {
    global ox oy
    box [expr {$ox + $x1}]um [expr {$oy + $y1}]um [expr {$ox + $x2}]um [expr {$oy + $y2}]um
    paint $layer
}

# one side of the cell's devices common to bitcell and rcell; split = 1 cuts P_L between the
# pull-down and the pull-up (rcell: PD_L's gate on V_M)
proc paint_core {split} {
    # --- n diffusion: strip, contact regions, access tails and bitline landings
    R ndiff -0.07 0.71 1.37 0.91
    foreach x {-0.07 0.50 1.07} { R ndiff $x 0.66 [expr {$x + 0.30}] 0.96 }
    R ndiff -0.02 0.15 0.18 0.66
    R ndiff 1.12 0.15 1.32 0.66
    R ndiff -0.07 -0.15 0.23 0.15
    R ndiff 1.07 -0.15 1.37 0.15
    # --- p diffusion (in the n-well): strip and contact regions
    R pdiff -0.07 2.025 1.37 2.175
    foreach x {-0.07 0.50 1.07} { R pdiff $x 1.95 [expr {$x + 0.30}] 2.25 }
    R nwell -0.175 1.60 1.475 2.46
    # --- poly: word line, the two inverter gates, their poly-contact pads
    R poly -0.175 0.22 1.475 0.35
    R poly 0.87 0.53 1.00 2.355
    R poly 0.72 1.08 1.02 1.38
    if {$split} {
        R poly 0.30 0.53 0.43 1.16
        R poly -0.51 1.03 0.43 1.16
        R poly -0.51 0.95 -0.21 1.25
        R poly 0.30 1.34 0.43 2.355
    } else {
        R poly 0.30 0.53 0.43 2.355
    }
    R poly 0.28 1.56 0.58 1.86
    # --- contacts
    foreach x {0.0 0.57 1.14} {
        R ndc $x 0.73 [expr {$x + 0.16}] 0.89
        R pdc $x 2.02 [expr {$x + 0.16}] 2.18
    }
    R ndc 0.0 -0.08 0.16 0.08
    R ndc 1.14 -0.08 1.30 0.08
    R pc 0.79 1.15 0.95 1.31
    R pc 0.35 1.63 0.51 1.79
    # --- Metal1
    R m1 -0.07 -0.15 0.23 0.15
    R m1 1.07 -0.15 1.37 0.15
    R m1 0.0 0.68 0.16 2.18
    R m1 -0.05 2.02 0.21 2.18
    R m1 1.14 0.68 1.30 2.18
    R m1 1.09 2.02 1.35 2.18
    R m1 0.0 1.15 0.95 1.31
    R m1 0.79 1.10 0.95 1.36
    R m1 0.35 1.63 1.30 1.79
    R m1 0.35 1.58 0.51 1.84
    R m1 0.50 0.60 0.80 0.915
    R m1 0.52 2.02 0.78 2.46
    R m1 -0.175 2.36 1.475 2.46
    if {$split} {
        R pc -0.44 1.02 -0.28 1.18
        R m1 -0.44 0.97 -0.28 2.46
    }
    # --- via1 and Metal2: BL, VS, BLB
    R v1 -0.02 -0.10 0.18 0.10
    R v1 1.12 -0.10 1.32 0.10
    R v1 0.55 0.71 0.75 0.91
    R m2 -0.02 -0.10 0.18 2.46
    # VS on Metal4 (via1, via2, via3 stacked on the shared source contact), BLB on Metal3 (via1 and via2 on its
    # contact): each bitline alone on its layer. With BL, VS and BLB all on Metal2 a bitline ran 0.31 um from the
    # next column's other bitline and 0.37 um from VS: 12.7 fF of wire against 6 fF now.
    R m2 0.46 0.62 0.84 1.00
    R v2 0.55 0.71 0.75 0.91
    R m3 0.46 0.62 0.84 1.00
    R v3 0.55 0.71 0.75 0.91
    R m4 0.55 0.00 0.75 2.46
    R m2 1.03 -0.19 1.41 0.19
    R v2 1.12 -0.10 1.32 0.10
    R m3 1.12 -0.10 1.32 2.46
}

proc paint_bitcell {} { paint_core 0 }
proc paint_rcell {} { paint_core 1 }

# Tap cell, 1.40 um wide, the bitcell's height, tiled with the same mirroring at the array's left and
# right: a substrate tie (VSS) on the bitline-contact edge between the two word lines, an n-well tie
# (VDD) in the n-well; VSS and VDD on vertical Metal2. The word line and the V_M line pass through.
set ::tapw 1.40
proc paint_tap {{wl 1}} {
    R nwell 0 1.60 1.40 2.46
    if {$wl} { R poly 0 0.22 1.40 0.35 }
    R m1 0 2.36 1.40 2.46
    # substrate tie, VSS
    R psd 0.0 -0.15 0.70 0.15
    R psc 0.27 -0.08 0.43 0.08
    R m1 0.20 -0.15 0.50 0.15
    R v1 0.25 -0.10 0.45 0.10
    R m2 0.25 -0.10 0.45 2.46
    # n-well tie, VDD
    R nsd 0.62 1.84 1.08 2.14
    R nsc 0.77 1.91 0.93 2.07
    R m1 0.70 1.84 1.00 2.14
    R v1 0.75 1.89 0.95 2.09
    R m2 0.75 0.0 0.95 2.46
}
# the right tap column: no word line passes through it
proc paint_tapr {} { paint_tap 0 }
