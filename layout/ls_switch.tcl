# ls_switch layout

# One row of 18 fingers on shared diffusion (M main, D dummy). Each main finger has an att strip on
# one side and a hold strip on the other, and each hold strip is shared by a main and a dummy
# finger: att | M | hold | D | hold | M | att | M | hold | D ... The row is symmetric about its
# centre, so the main's and the dummy's centroids coincide.
set pattern {M D M M D M M D M M D M M D M M D M}
set w 10
set l 0.15

# Offsets inside the device are those of the kit's generator for nf > 1 at these sizes, with the
# device's lower left at the origin: gate k at gate0 + k pitch, strip j (a source or drain) at
# strip0 + j pitch, diffusion from diff_y0 to diff_y1. The generator contacts even fingers' gates
# below the row and odd fingers' gates above it, each pad 0.29 um of metal 1 wide.
set pitch 0.48
set gate0 0.385
set strip0 0.145
set diff_y0 0.44
set diff_y1 10.44
set diff_x1 8.93
set pad_bottom {0.05 0.28}
set pad_top {10.6 10.83}

# Gate lines (metal 2), their straps at the west edge, hold trunk, att bar
# phi_m's line lies over the upper pad row, so that no phi_m stub runs beside the att exits: phi_m
# couples to att while the switch is still closing, and that charge reaches hold. Magic's fringe
# capacitance reaches 8 um, where every hold strip sees twice as many main as dummy fingers;
# phi_d's line over the lower pad row, next to hold's metal, makes up for that, and the trunk's
# height trims the balance (about 1 % for 0.2 um). The other phase's pads reach their line by
# stubs, and phi_m's strap is on metal 3 across phi_d's lines.
set phid_bottom {-0.08 0.32}
set phim_bottom {-0.7 -0.3}
set phim_top {10.7 11.1}
set phid_top {11.4 11.8}
set phim_strap {-0.9 -0.5}
set phid_strap {-2.0 -1.6}
set hold_trunk {1.8 2.2}
set att_bar {12.1 12.5}
set ring {-2.4 -2.4 11.6 13.3}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc gate_x {k} {
    global gate0 pitch
    return [expr {$gate0 + $k * $pitch}]
}

proc strip_x {j} {
    global strip0 pitch
    return [expr {$strip0 + $j * $pitch}]
}

# Give each strip its net: a dummy has hold on both sides, a main att on one side and hold on the
# other
proc strip_nets {pattern} {
    foreach first {att hold} {
        set nets [list $first]
        set ok 1
        foreach kind $pattern {
            set last [lindex $nets end]
            if {$kind eq "D"} {
                if {$last ne "hold"} {
                    set ok 0
                    break
                }
                lappend nets hold
            } else {
                lappend nets [expr {$last eq "att" ? "hold" : "att"}]
            }
        }
        if {$ok} {return $nets}
    }
    error "ls_switch: no strip nets fit the pattern $pattern"
}

# Start from the empty cell, never from a ls_switch.mag left in this folder by an earlier run
cellname rename (UNNAMED) ls_switch
snap internal
set nets [strip_nets $pattern]
set last [expr {[llength $pattern] - 1}]

# Place the row. The strips get no metal from the generator: att and hold each take one half.
puts "ls_switch: placing [llength $pattern] fingers on shared diffusion"
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 MSW w $w l $l nf [llength $pattern] guard 0 \
    viasrc 0 viadrn 0

# Strap each strip on its own half. Metal 1 covers the upper half of every att strip and the lower
# half of every hold strip, so that att and hold metal never face each other across a gate; a
# main finger's own att-hold coupling is then only the local interconnect's.
set mid [expr {($diff_y0 + $diff_y1) / 2.0}]
for {set j 0} {$j <= [llength $pattern]} {incr j} {
    set x [strip_x $j]
    if {[lindex $nets $j] eq "hold"} {
        set y1 $diff_y0
        set y2 [expr {$mid - 0.2}]
    } else {
        set y1 [expr {$mid + 0.2}]
        set y2 $diff_y1
    }
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
}

# Drop every hold strip onto the trunk
lassign $hold_trunk t1 t2
for {set j 0} {$j <= [llength $pattern]} {incr j} {
    if {[lindex $nets $j] ne "hold"} continue
    set x [strip_x $j]
    rect m1 [expr {$x - 0.13}] [expr {$t1 + 0.04}] [expr {$x + 0.13}] [expr {$t2 - 0.04}]
    rect via1 [expr {$x - 0.13}] [expr {$t1 + 0.07}] [expr {$x + 0.13}] [expr {$t2 - 0.07}]
}
rect m2 [expr {[strip_x [lsearch $nets hold]] - 0.2}] $t1 10.6 $t2

# Take every att strip up past the gate pads to the att bar. Beside a pad the exit steps to the
# side of the strip away from it.
lassign $att_bar a1 a2
for {set j 0} {$j <= [llength $pattern]} {incr j} {
    if {[lindex $nets $j] ne "att"} continue
    set x [strip_x $j]
    if {$j > 0 && ($j - 1) % 2 == 1} {
        set x1 [expr {$x + 0.045}]
    } elseif {$j <= $last && $j % 2 == 1} {
        set x1 [expr {$x - 0.185}]
    } else {
        set x1 [expr {$x - 0.07}]
    }
    rect m1 $x1 [expr {$diff_y1 - 0.14}] [expr {$x1 + 0.14}] $a2
}
rect m1 [strip_x 0] $a1 [expr {[strip_x [llength $pattern]] + 0.185}] $a2

# Tie each gate pad to its own line
foreach {side pad phim phid} [list bottom $pad_bottom $phim_bottom $phid_bottom \
                                   top $pad_top $phim_top $phid_top] {
    for {set k 0} {$k <= $last} {incr k} {
        if {($k % 2 == 0) != ($side eq "bottom")} continue
        set x [gate_x $k]
        if {[lindex $pattern $k] eq "M"} {
            lassign $phim y1 y2
        } else {
            lassign $phid y1 y2
        }
        set v1 [expr {$y1 + 0.07}]
        set v2 [expr {$y2 - 0.07}]
        if {$side eq "bottom"} {
            rect m1 [expr {$x - 0.145}] [expr {min($v1 - 0.03, [lindex $pad 0])}] \
                [expr {$x + 0.145}] [lindex $pad 1]
        } else {
            rect m1 [expr {$x - 0.145}] [lindex $pad 0] \
                [expr {$x + 0.145}] [expr {max($v2 + 0.03, [lindex $pad 1])}]
        }
        rect via1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2
    }
}

# Run the gate lines from their straps
set east [expr {[gate_x $last] + 0.2}]
foreach line [list $phim_bottom $phim_top] {
    lassign $line y1 y2
    rect m2 [lindex $phim_strap 0] $y1 $east $y2
    rect via2 [expr {[lindex $phim_strap 0] + 0.05}] [expr {$y1 + 0.05}] \
        [expr {[lindex $phim_strap 1] - 0.05}] [expr {$y2 - 0.05}]
}
foreach line [list $phid_bottom $phid_top] {
    rect m2 [lindex $phid_strap 0] [lindex $line 0] $east [lindex $line 1]
}
rect m3 [lindex $phim_strap 0] [lindex $phim_bottom 0] [lindex $phim_strap 1] [lindex $phim_top 1]
rect m2 [lindex $phid_strap 0] [lindex $phid_bottom 0] [lindex $phid_strap 1] [lindex $phid_top 1]

# Put dummy poly beyond each end of the row at the poly-to-diffusion spacing, so that the end
# fingers see poly on both sides as the inner ones do, and tie it to the ring below
foreach x [list -0.15 [expr {$diff_x1 + 0.15}]] {
    rect poly [expr {$x - 0.075}] -1.2 [expr {$x + 0.075}] [expr {$diff_y1 + 0.13}]
    rect poly [expr {$x - 0.165}] -1.365 [expr {$x + 0.165}] -1.035
    rect pc [expr {$x - 0.085}] -1.285 [expr {$x + 0.085}] -1.115
    rect li [expr {$x - 0.085}] [lindex $ring 1] [expr {$x + 0.085}] -1.035
}

# Ring the cell with a substrate tie
puts "ls_switch: drawing the substrate tie ring"
lassign $ring rx1 ry1 rx2 ry2
foreach layer {psd li m1} {
    rect $layer $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]
    rect $layer $rx1 [expr {$ry2 - 0.6}] $rx2 $ry2
    rect $layer $rx1 $ry1 [expr {$rx1 + 0.6}] $ry2
    rect $layer [expr {$rx2 - 0.6}] $ry1 $rx2 $ry2
}
foreach layer {psc mcon} {
    rect $layer [expr {$rx1 + 0.215}] [expr {$ry1 + 0.8}] [expr {$rx1 + 0.385}] [expr {$ry2 - 0.8}]
    rect $layer [expr {$rx2 - 0.385}] [expr {$ry1 + 0.8}] [expr {$rx2 - 0.215}] [expr {$ry2 - 0.8}]
    rect $layer [expr {$rx1 + 0.8}] [expr {$ry1 + 0.215}] [expr {$rx2 - 0.8}] [expr {$ry1 + 0.385}]
    rect $layer [expr {$rx1 + 0.8}] [expr {$ry2 - 0.385}] [expr {$rx2 - 0.8}] [expr {$ry2 - 0.215}]
}

# Label the ports
foreach {name layer x1 y1 x2 y2} [list \
    att   m1 [strip_x 0] $a1 [expr {[strip_x 0] + 0.6}] $a2 \
    hold  m2 10.0 $t1 10.6 $t2 \
    phi_m m3 [lindex $phim_strap 0] 6.0 [lindex $phim_strap 1] 6.6 \
    phi_d m2 [lindex $phid_strap 0] 4.0 [lindex $phid_strap 1] 4.6 \
    vss   m1 $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]] {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Save by name and write the GDS
foreach cell [cellname list children ls_switch] {
    load $cell
    save $cell
}
load ls_switch
save ls_switch
gds write ls_switch
puts "ls_switch: wrote ls_switch.gds"

# Report Magic's full rules on a flat copy
flatten ls_switch_flat
load ls_switch_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "ls_switch: Magic DRC errors (flat): [drc listall count total]"
quit -noprompt
