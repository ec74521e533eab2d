# ls_switch layout

# Two mirrored rows of nine 10 um fingers (M main, D dummy). Each row reads M D M M D M M D M, so
# the main's and the dummy's centroids both sit at the array's centre. Every finger is its own
# diffusion island of the kit's drawn size, so its junctions equal the schematic's ad/as.
set pattern {M D M M D M M D M}
set flipped {0 0 1 0 0 1 0 0 1}
set pitch 1.0
set half_gap 1.2
set w 10
set l 0.15

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Mains are mirrored where needed so that neighbouring strips are on one net.
proc strip_nets {kind flip} {
    if {$kind eq "D"} {return {hold hold}}
    if {$flip} {return {hold att}}
    return {att hold}
}

# Start from the empty cell, never from a ls_switch.mag left in this folder by an earlier run
cellname rename (UNNAMED) ls_switch
snap internal

# Place the fingers, gate contacts facing the channel between the rows. Metal 1 covers only the
# outer half of each att strip and the inner half of each hold strip, so that att and hold metal
# never face each other across a gate. This halves a finger's own att-hold coupling (0.81 against
# 1.65 fF in Magic's extraction), which carries any move of att in hold onto the hold node, and
# costs about 5 Ohm in series through local interconnect, nearly the same at every input.
puts "ls_switch: placing 12 main and 6 dummy fingers"
set main 0
set dummy 0
for {set k 0} {$k < 9} {incr k} {
    set kind [lindex $pattern $k]
    set x [expr {$k * $pitch - 0.365}]
    foreach row {top bottom} {
        if {$kind eq "M"} {
            set name MM[incr main]
        } else {
            set name MD[incr dummy]
        }
        if {$row eq "top"} {
            set y $half_gap
            set gates {topc 0 botc 1}
            set inner +50
            set outer -50
        } else {
            set y [expr {-$half_gap - 10.57}]
            set gates {topc 1 botc 0}
            set inner -50
            set outer +50
        }
        if {$kind eq "M"} {
            set straps [list viadrn $outer viasrc $inner]
        } else {
            set straps [list viadrn $inner viasrc $inner]
        }
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0 {*}$gates {*}$straps
        if {[lindex $flipped $k]} {
            select cell $name
            sideways
            select clear
        }
    }
}
puts "ls_switch: [llength [cellname list childinst ls_switch]] fingers placed"

# Put dummy poly at the finger pitch beyond each row end, so that the outer fingers see the same
# poly neighbours as the inner ones, and tie it to the ring
foreach x {-1.0 9.0} {
    foreach sign {1 -1} {
        set ya [expr {$sign > 0 ? 1.51 : -12.6}]
        set yb [expr {$sign > 0 ? 12.6 : -1.51}]
        rect poly [expr {$x - 0.075}] $ya [expr {$x + 0.075}] $yb
        set yc [expr {$sign * 12.4}]
        rect poly [expr {$x - 0.165}] [expr {$yc - 0.165}] [expr {$x + 0.165}] [expr {$yc + 0.165}]
        rect pc [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        set yd [expr {$yc - $sign * 0.165}]
        rect li [expr {$x - 0.085}] [expr {min($yd, $sign * 13.5)}] [expr {$x + 0.085}] [expr {max($yd, $sign * 13.5)}]
    }
}

# Tie each column's two gates together down the channel
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$k * $pitch}]
    rect m1 [expr {$x - 0.145}] -1.48 [expr {$x + 0.145}] 1.48
    if {[lindex $pattern $k] eq "M"} {
        rect via1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] 0.9
    } else {
        rect via1 [expr {$x - 0.13}] -0.9 [expr {$x + 0.13}] -0.4
    }
}

# Run phi_m and phi_d side by side from the left edge, equal in width and length
rect m2 -4.8 0.25 8.3 1.05
rect m2 -4.8 -1.05 8.3 -0.25

# Collect the strips. att strips run out on metal 1 to a bar beyond each row's outer end, and hold
# strips drop onto a narrow metal 2 bus next to the channel, which is the only place where att and
# hold metal cross.
for {set k 0} {$k < 9} {incr k} {
    set nets [strip_nets [lindex $pattern $k] [lindex $flipped $k]]
    foreach net $nets dx {-0.22 0.22} {
        set x [expr {$k * $pitch + $dx}]
        foreach sign {1 -1} {
            if {$net eq "hold"} {
                set ya [expr {$sign > 0 ? 2.0 : -2.8}]
                set yb [expr {$sign > 0 ? 2.8 : -2.0}]
                rect m1 [expr {$x - 0.13}] [expr {$ya - 0.03}] [expr {$x + 0.13}] [expr {$yb + 0.03}]
                rect via1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
            } else {
                rect m1 [expr {$x - 0.115}] [expr {$sign * 11.4}] [expr {$x + 0.115}] [expr {$sign * 12.3}]
            }
        }
    }
}
foreach sign {1 -1} {
    rect m2 -2.0 [expr {$sign * 1.9}] 10.0 [expr {$sign * 2.9}]
    rect m1 -3.95 [expr {$sign * 12.0}] 11.95 [expr {$sign * 12.6}]
}

# Join the two rows at both ends on metal 3, hold inside att
foreach x1 {-2.0 9.2} {
    rect m3 $x1 -2.9 [expr {$x1 + 0.8}] 2.9
    foreach sign {1 -1} {
        rect via2 [expr {$x1 + 0.15}] [expr {$sign * 2.05}] [expr {$x1 + 0.65}] [expr {$sign * 2.75}]
    }
}
foreach x1 {-3.95 11.15} {
    rect m3 $x1 -12.6 [expr {$x1 + 0.8}] 12.6
    foreach sign {1 -1} {
        rect m2 $x1 [expr {$sign * 12.0}] [expr {$x1 + 0.8}] [expr {$sign * 12.6}]
        rect via1 [expr {$x1 + 0.15}] [expr {$sign * 12.15}] [expr {$x1 + 0.65}] [expr {$sign * 12.45}]
        rect via2 [expr {$x1 + 0.15}] [expr {$sign * 12.15}] [expr {$x1 + 0.65}] [expr {$sign * 12.45}]
    }
}

# Ring the array with a substrate tie
puts "ls_switch: drawing the substrate tie ring"
foreach layer {psd li m1} {
    rect $layer -4.8 -13.8 12.8 -13.2
    rect $layer -4.8 13.2 12.8 13.8
    rect $layer -4.8 -13.2 -4.2 13.2
    rect $layer 12.2 -13.2 12.8 13.2
}
foreach layer {psc mcon} {
    rect $layer -4.585 -13.0 -4.415 13.0
    rect $layer 12.415 -13.0 12.585 13.0
    rect $layer -4.2 13.415 12.2 13.585
    rect $layer -4.2 -13.585 12.2 -13.415
}

# Label the ports
foreach {name layer x1 y1 x2 y2} {
    att   m3 -3.95 -0.4 -3.15 0.4
    hold  m3 9.2 -0.4 10.0 0.4
    phi_m m2 -4.8 0.25 -4.2 1.05
    phi_d m2 -4.8 -1.05 -4.2 -0.25
    vss   m1 -4.8 -13.8 12.8 -13.2
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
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

# Report Magic's full rules on a flat copy, where the generator cells' lone gate pads are covered
flatten ls_switch_flat
load ls_switch_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "ls_switch: Magic DRC errors (flat): [drc listall count total]"
quit -noprompt
