# ls_holdcap layout

# A 6 x 4 array of equal MIM units: the 8 units of CH fill the middle 4 x 2, and a ring of 16
# dummy units with both plates on vss gives every active unit the same neighbours at the same
# pitch. The bottom plates (met3) form one vss sheet, so their substrate parasitic never reaches
# hold. The hold trunk (met4) runs in a channel between the two active rows, over a met1 vss
# shield, and every active top plate reaches it through the same stub. Only vss metal lies beside
# or below any hold metal; the level above must route no signal over the cell.

# Each unit's top-plate contact is a 0.32 um strip (ccov 3), not the full plate. Magic counts
# met4 over met3 as wiring capacitance even where the MIM's own top plate lies between them: with
# the full contact it adds about 12 fF a unit to hold, which breaks the 2.3 pF bound at cap high.
set unit_w 11.03
set unit_ccov 3
set pitch_x 14.09
set pitch_y_outer 12.63
set pitch_y_inner 14.71

# unit features about the unit's centre (um), as the kit's generator draws them
set half_m3_x 6.445
set half_m3_y 5.715
set strip_half_y 5.32
set strap_x0 5.945
set strap_half_y 5.655

set trunk_w 0.5
set bridge_w 0.6
set ring_w 1.0
set sheet_margin 2.0

proc um {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc at {x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

# Start the top cell
cellname rename (UNNAMED) ls_holdcap
load ls_holdcap

# Draw one unit with the kit's generator
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CU1 w $unit_w l $unit_w ccov $unit_ccov
set unit [instance list celldef CU1]
select cell CU1
delete
select clear

# Find the top-plate strip of the unit
load $unit
select top cell
box values [um -6.5]um [um -0.5]um [um 4.9]um [um 0.5]um
select area metal4
set strip [select bbox]
load ls_holdcap
set strip_x0 [expr {[lindex $strip 0] / 200.0}]
set strip_x1 [expr {[lindex $strip 2] / 200.0}]
puts "ls_holdcap: top-plate strip from $strip_x0 to $strip_x1 um"

# Place the array
set row_y [list 0.0 $pitch_y_outer [expr {$pitch_y_outer + $pitch_y_inner}] \
    [expr {2 * $pitch_y_outer + $pitch_y_inner}]]
set active_n 0
set dummy_n 0
set dummies {}
set actives {}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [um [expr {$c * $pitch_x}]]
        set y [um [lindex $row_y $r]]
        if {$r >= 1 && $r <= 2 && $c >= 1 && $c <= 4} {
            incr active_n
            set name CU$active_n
            lappend actives [list $x $y $r]
        } else {
            incr dummy_n
            set name CD$dummy_n
            lappend dummies [list $x $y]
        }
        at [expr {$x - $half_m3_x}] [expr {$y - $half_m3_y}] \
            [expr {$x - $half_m3_x}] [expr {$y - $half_m3_y}]
        getcell $unit
        identify $name
        select clear
    }
}
puts "ls_holdcap: placed $active_n active and $dummy_n dummy units"

# Join the bottom plates into a met3 sheet, open along the hold channel
set array_x0 [expr {-$half_m3_x}]
set array_x1 [expr {5 * $pitch_x + $half_m3_x}]
set array_y0 [expr {-$half_m3_y}]
set array_y1 [expr {[lindex $row_y 3] + $half_m3_y}]
set sheet_x0 [um [expr {$array_x0 - $sheet_margin}]]
set sheet_x1 [um [expr {$array_x1 + $sheet_margin}]]
set sheet_y0 [um [expr {$array_y0 - $sheet_margin}]]
set sheet_y1 [um [expr {$array_y1 + $sheet_margin}]]
set channel_y0 [um [expr {[lindex $row_y 1] + $half_m3_y}]]
set channel_y1 [um [expr {[lindex $row_y 2] - $half_m3_y}]]
rect metal3 $sheet_x0 $sheet_y0 $sheet_x1 $channel_y0
rect metal3 $sheet_x0 $channel_y1 $sheet_x1 $sheet_y1

# Tie the substrate to vss with a ring under the sheet's edge
set sides [list \
    [list $sheet_x0 $sheet_y0 $sheet_x1 [expr {$sheet_y0 + $ring_w}]] \
    [list $sheet_x0 [expr {$sheet_y1 - $ring_w}] $sheet_x1 $sheet_y1] \
    [list $sheet_x0 $sheet_y0 [expr {$sheet_x0 + $ring_w}] $sheet_y1] \
    [list [expr {$sheet_x1 - $ring_w}] $sheet_y0 $sheet_x1 $sheet_y1]]
foreach side $sides {
    lassign $side x0 y0 x1 y1
    foreach layer {psd li m1 m2 m3} {
        rect $layer $x0 $y0 $x1 $y1
    }
}
foreach side $sides {
    lassign $side x0 y0 x1 y1
    foreach layer {psc mcon via1 via2} {
        rect $layer [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    }
}

# Shield the channel with met1 on vss
rect m1 $sheet_x0 [expr {$channel_y0 + 0.3}] $sheet_x1 [expr {$channel_y1 - 0.3}]

# Tie the dummy top plates to their own bottom-plate straps
foreach d $dummies {
    lassign $d x y
    rect metal4 [expr {$x + $strip_x1 - 0.05}] [expr {$y - $bridge_w / 2.0}] \
        [expr {$x + $strap_x0 + 0.05}] [expr {$y + $bridge_w / 2.0}]
}

# Run the hold trunk along the channel
set trunk_yc [expr {($channel_y0 + $channel_y1) / 2.0}]
set trunk_y0 [um [expr {$trunk_yc - $trunk_w / 2.0}]]
set trunk_y1 [um [expr {$trunk_yc + $trunk_w / 2.0}]]
set port_x0 [um [expr {$sheet_x0 - 1.0}]]
set trunk_x1 [um [expr {4.5 * $pitch_x}]]
rect metal4 $port_x0 $trunk_y0 $trunk_x1 $trunk_y1

# Join each active top plate to the trunk with the same stub
foreach a $actives {
    lassign $a x y r
    if {$r == 1} {
        rect metal4 [expr {$x + $strip_x0}] [expr {$y + $strip_half_y - 0.05}] \
            [expr {$x + $strip_x1}] $trunk_y0
    } else {
        rect metal4 [expr {$x + $strip_x0}] $trunk_y1 \
            [expr {$x + $strip_x1}] [expr {$y - $strip_half_y + 0.05}]
    }
}

# Label the ports
at $port_x0 $trunk_y0 [expr {$port_x0 + 1.0}] $trunk_y1
label hold FreeSans 0.4 0 0 0 c metal4
port make 1
port use signal
port class inout
at [expr {$sheet_x0 + 0.2}] [expr {$sheet_y0 + 0.2}] \
    [expr {$sheet_x0 + 0.8}] [expr {$sheet_y0 + 0.8}]
label vss FreeSans 0.4 0 0 0 c metal3
port make 2
port use ground
port class inout

# Write the cells and the GDS
save ls_holdcap
load $unit
save $unit
load ls_holdcap
gds write ls_holdcap.gds
puts "ls_holdcap: wrote ls_holdcap.gds"
quit -noprompt
