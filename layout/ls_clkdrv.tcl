# ls_clkdrv layout

# Chain coordinates are um above the shared vss rail (y = 0). The dummy chain is the main chain
# mirrored below it, so both outputs leave the east edge beside the rail with equal routes.
set flip 1

# Paint one rectangle, mirrored about y = 0 for the dummy chain
proc rect {layer x0 y0 x1 y1} {
    global flip
    if {$flip < 0} {set t $y0; set y0 [expr {-$y1}]; set y1 [expr {-$t}]}
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Place a kit device with its bounding box's lower left at (x, y), flipped for the dummy chain
proc device {name type w l nf x y} {
    global flip
    set h [expr {$w + ($type eq "nfet" ? 0.88 : 1.0)}]
    if {$flip < 0} {set y [expr {-$y - $h}]}
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0
    if {$flip < 0} {
        select cell $name
        upsidedown
        select clear
    }
}

# Set the rows: p diffusion tops at ptop, n diffusion bottoms at nbot, rails outside.
# Offsets inside a device (first column 0.325 um in from the stage's edge, column pitch, pad
# rows) are those of the kit's generator for these sizes with guard 0.
set ptop 11.4
set nbot 1.14
set vddrail {12.1 13.1}
set vssrail 0.5
set cellh 13.1
set gap 0.6

# Drop a via from a strap onto a source or drain column, with the column's metal widened under it
proc column {cx y0 y1} {
    rect metal1 [expr {$cx - 0.16}] $y0 [expr {$cx + 0.16}] $y1
    rect via1 [expr {$cx - 0.13}] $y0 [expr {$cx + 0.13}] $y1
}

# Split a finger's diffusion (d0 to d1, width w) into two via rows with room between their straps
proc rows {d0 d1 w} {
    set hv [expr {min(1.2, ($w - 0.26) / 2.0)}]
    return [list [expr {$d0 + 0.03}] [expr {$d0 + 0.03 + $hv}] \
                 [expr {$d1 - 0.03 - $hv}] [expr {$d1 - 0.03}]]
}

# Find the right edge of the last gate pad on one side: the generator alternates the pads,
# bottom on even fingers and top on odd ones, and puts both on a single finger
proc padend {x pitch nf side} {
    set i [expr {$nf - 1}]
    if {$nf > 1 && $i % 2 != ($side eq "top")} {incr i -1}
    return [expr {$x + 0.325 + $pitch * ($i + 0.5) + 0.145}]
}

# Draw one inverter: p device over n device, gate line on the west at x - 0.3 .. x,
# output spine on the next stage's gate line at xnext - 0.3 .. xnext
proc stage {tag pw pnf nw nnf x xnext} {
    global ptop nbot vddrail
    set pf [expr {double($pw) / $pnf}]
    set nf [expr {double($nw) / $nnf}]
    set pd0 [expr {$ptop - $pf}]
    set nd1 [expr {$nbot + $nf}]
    device MP$tag pfet $pf 0.25 $pnf $x [expr {$pd0 - 0.5}]
    device MN$tag nfet $nf 0.15 $nnf [expr {$x + 0.18}] [expr {$nbot - 0.44}]
    set npitch [expr {$nnf > 1 ? 0.48 : 0.44}]

    # Place the via rows: p drain low and source high, n source low and drain high
    lassign [rows $pd0 $ptop $pf] pdr0 pdr1 psr0 psr1
    lassign [rows $nbot $nd1 $nf] nsr0 nsr1 ndr0 ndr1

    # Join the columns to the straps: odd columns are drains
    for {set k 0} {$k <= $pnf} {incr k} {
        set cx [expr {$x + 0.325 + 0.54 * $k}]
        if {$k % 2} {column $cx $pdr0 $pdr1} else {column $cx $psr0 $psr1}
    }
    for {set k 0} {$k <= $nnf} {incr k} {
        set cx [expr {$x + 0.325 + $npitch * $k}]
        if {$k % 2} {column $cx $ndr0 $ndr1} else {column $cx $nsr0 $nsr1}
    }

    # Run the sources to the rails
    set pend [expr {$x + 0.485 + 0.54 * $pnf}]
    set nend [expr {$x + 0.485 + $npitch * $nnf}]
    lassign $vddrail v0 v1
    rect metal2 [expr {$x + 0.165}] $psr0 $pend $v1
    rect via1 [expr {$x + 0.195}] [expr {$v1 - 0.38}] [expr {$pend - 0.03}] [expr {$v1 - 0.08}]
    rect metal2 [expr {$x + 0.165}] 0 $nend $nsr1
    rect via1 [expr {$x + 0.195}] 0.15 [expr {$nend - 0.03}] 0.45

    # Run the drains east to the output spine
    rect metal2 [expr {$x + 0.165}] $pdr0 $xnext $pdr1
    rect metal2 [expr {$x + 0.165}] $ndr0 $xnext $ndr1
    rect metal2 [expr {$xnext - 0.3}] $ndr0 $xnext $pdr1

    # Tie the gate pads to the gate line
    set gx [expr {$x - 0.3}]
    rect metal1 $gx [expr {$nbot - 0.39}] $x [expr {$ptop + 0.435}]
    rect metal1 $gx [expr {$ptop + 0.205}] [padend $x 0.54 $pnf top] [expr {$ptop + 0.435}]
    rect metal1 $gx [expr {$pd0 - 0.435}] [padend $x 0.54 $pnf bottom] [expr {$pd0 - 0.205}]
    rect metal1 $gx [expr {$nd1 + 0.16}] [padend $x $npitch $nnf top] [expr {$nd1 + 0.39}]
    rect metal1 $gx [expr {$nbot - 0.39}] [padend $x $npitch $nnf bottom] [expr {$nbot - 0.16}]
    return [list $pdr1 $ndr0]
}

# Draw one chain of four stages; the dummy chain keeps the main chain's stage pitch
proc chain {sizes} {
    global gap vddrail vssrail cellh
    set widths {1.19 1.19 2.81 7.13}
    set x 0.6
    set xs {}
    foreach wd $widths {lappend xs $x; set x [expr {$x + $wd + $gap}]}
    lappend xs $x
    set xend [expr {$x + 0.5}]
    for {set s 0} {$s < 4} {incr s} {
        lassign [lindex $sizes $s] tag pw pnf nw nnf
        set x0 [lindex $xs $s]
        set x1 [lindex $xs [expr {$s + 1}]]
        lassign [stage $tag $pw $pnf $nw $nnf $x0 $x1] top bot
        if {$s < 3} {
            rect via1 [expr {$x1 - 0.28}] [expr {$bot + 0.05}] [expr {$x1 - 0.02}] [expr {$top - 0.05}]
        }
    }

    # Take the output down its spine and east beside the vss rail
    rect metal2 [expr {$x - 0.3}] 0.7 $x $bot
    rect metal2 [expr {$x - 0.3}] 0.7 $xend 1.1

    # Draw the rails with their taps: n-well ties under vdd, substrate ties under vss
    lassign $vddrail v0 v1
    rect metal1 0 $v0 $xend $v1
    set vc [expr {$v0 + 0.4}]
    rect nsd 0.3 [expr {$vc - 0.3}] [expr {$xend - 0.3}] [expr {$vc + 0.3}]
    rect li 0.4 [expr {$vc - 0.17}] [expr {$xend - 0.4}] [expr {$vc + 0.17}]
    rect nsc 0.45 [expr {$vc - 0.085}] [expr {$xend - 0.45}] [expr {$vc + 0.085}]
    rect mcon 0.45 [expr {$vc - 0.085}] [expr {$xend - 0.45}] [expr {$vc + 0.085}]
    rect nwell 0.1 6.4 [expr {$xend - 0.1}] $cellh
    rect metal1 0 0 $xend $vssrail
    rect psd 0.3 0 [expr {$xend - 0.3}] 0.3
    rect li 0.4 0 [expr {$xend - 0.4}] 0.17
    rect psc 0.45 0 [expr {$xend - 0.45}] 0.085
    rect mcon 0.45 0 [expr {$xend - 0.45}] 0.085

    # Join this chain's vdd rail to the west bar
    rect metal2 0 0 0.4 $v1
    rect via1 0.07 [expr {$v1 - 0.38}] 0.33 [expr {$v1 - 0.08}]
    return $xend
}

# Label a port on metal in the top cell
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# Start from an empty cell, whatever an earlier run left on disk
cellname create ls_clkdrv
load ls_clkdrv

# Draw the main chain (stage: tag, p width, p fingers, n width, n fingers)
set flip 1
set xend [chain {{M1 1.68 1 0.84 1} {M2 6 1 3 1} {M3 18 4 9 2} {M4 54 12 27 6}}]

# Draw the dummy chain below the vss rail
set flip -1
chain {{D1 1.68 1 0.84 1} {D2 6 1 3 1} {D3 18 4 6 2} {D4 54 12 13.5 3}}

# Label the ports
set flip 1
pin m metal1 0.3 5.0 0.6 5.3
pin d metal1 0.3 -5.3 0.6 -5.0
pin phi_m metal2 [expr {$xend - 0.3}] 0.7 $xend 1.1
pin phi_d metal2 [expr {$xend - 0.3}] -1.1 $xend -0.7
pin vdd metal1 [expr {$xend - 1.0}] 12.1 [expr {$xend - 0.5}] 13.1
pin vss metal1 [expr {$xend - 1.0}] -0.5 [expr {$xend - 0.5}] 0.5

# Save and write the GDS
writeall force ls_clkdrv {*}[cellname list children ls_clkdrv]
gds write ls_clkdrv
quit -noprompt
