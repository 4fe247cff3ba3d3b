# GEOMETRY
# Coordinates are in um with the origin at the block centre. The I side is
# drawn at positive y and the Q side is its mirror image, so every drawing procedure
# takes the side (1 or -1) and a distance from the x axis.

set finger_pitch 0.79
set column_pitch 44.75
set strap_offsets {-14 0 14}
set tee_offsets {-7 7}

# ROWS
# Distances from the x axis. The follower p-wells run from 2.0 to 14.1, the
# deep n-well ring closes at 16.1 and the sink p-wells start at 26.2.
set follower_y 8.05
set sink_y 32.25
set resistor_y 42.9
set deep_nwell {90.5 16.1}

# COLUMNS
# Each pair is A B B A along its row, and the sinks and their resistor
# groups follow the columns of their followers.
set columns {P N N P}
set tracks {
    gate_n {17.0 18.0}
    gate_p {18.6 19.6}
    out_n  {20.2 21.7}
    out_p  {22.3 23.8}
    nbias  {24.4 25.4}
}
set resistor_groups {{P 0 7} {N 8 24} {P 25 33}}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Cuts are painted last, because a metal painted over a contact replaces it.
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc column_x {column} {
    global column_pitch
    return [expr {($column - 1.5) * $column_pitch}]
}

proc track {name side} {
    global tracks
    set span [dict get $tracks $name]
    return [list [expr {$side * [lindex $span 0]}] [expr {$side * [lindex $span 1]}]]
}

proc place {name device parameters x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    set bounds [box values]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    move right ${dx}um
    move up ${dy}um
    select clear
}

# TRANSISTOR HALF
# The generator leaves every finger unwired. The source strips are joined
# by an m2 bus on the side toward the sinks (+side) and the drain strips by
# one on the other side. Gate pads on gate_side are joined by an m1 bar.
proc wire_half {x y side nf source drain gate_first gate_last gate_side} {
    global finger_pitch
    set half [expr {$nf / 2.0}]
    set left [expr {$x - $half * $finger_pitch - 0.2}]
    set right [expr {$x + $half * $finger_pitch + 0.2}]

    rect metal2 $left [expr {$y + $side * 0.6}] $right [expr {$y + $side * 4.6}]
    rect metal2 $left [expr {$y - $side * 0.6}] $right [expr {$y - $side * 4.6}]
    # The strip's m1 is 0.23 wide, so it is widened to the via's 0.26 and a
    # little beyond its ends.
    foreach strip $source {
        set sx [expr {$x + ($strip - $half) * $finger_pitch}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y + $side * 0.64}] [expr {$sx + 0.13}] [expr {$y + $side * 4.56}]
        cut via1 [expr {$sx - 0.13}] [expr {$y + $side * 0.7}] [expr {$sx + 0.13}] [expr {$y + $side * 4.5}]
    }
    foreach strip $drain {
        set sx [expr {$x + ($strip - $half) * $finger_pitch}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y - $side * 0.64}] [expr {$sx + 0.13}] [expr {$y - $side * 4.56}]
        cut via1 [expr {$sx - 0.13}] [expr {$y - $side * 0.7}] [expr {$sx + 0.13}] [expr {$y - $side * 4.5}]
    }

    set bar_left [expr {$x + ($gate_first + 0.5 - $half) * $finger_pitch - 0.23}]
    set bar_right [expr {$x + ($gate_last + 0.5 - $half) * $finger_pitch + 0.23}]
    rect metal1 $bar_left [expr {$y + $gate_side * 5.16}] $bar_right [expr {$y + $gate_side * 5.55}]
}

# Ties the end finger's gate to its two strips on the given side.
proc tie_dummy {x y side nf finger outer inner} {
    global finger_pitch
    set half [expr {$nf / 2.0}]
    set gx [expr {$x + ($finger + 0.5 - $half) * $finger_pitch}]
    set ox [expr {$x + ($outer - $half) * $finger_pitch}]
    set ix [expr {$x + ($inner - $half) * $finger_pitch}]
    rect metal1 [expr {min($ox, $ix) - 0.115}] [expr {$y + $side * 4.75}] [expr {max($ox, $ix) + 0.115}] [expr {$y + $side * 5.0}]
    rect metal1 [expr {$gx - 0.23}] [expr {$y + $side * 4.75}] [expr {$gx + 0.23}] [expr {$y + $side * 5.39}]
}

proc riser {x start span} {
    set low [expr {min([lindex $span 0], [lindex $span 1])}]
    set high [expr {max([lindex $span 0], [lindex $span 1])}]
    set far [expr {abs($low - $start) > abs($high - $start) ? $low : $high}]
    rect metal1 [expr {$x - 0.5}] $start [expr {$x + 0.5}] $far
    cut via1 [expr {$x - 0.4}] [expr {$low + 0.13}] [expr {$x + 0.4}] [expr {$high - 0.13}]
}

proc label_port {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc label_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

drc off
snap internal
units microns
cellname rename (UNNAMED) follower_quad
load follower_quad

set pair_names {1 {I IIP IIN OIP OIN TIP TIN} -1 {Q IQP IQN OQP OQN TQP TQN}}

foreach side {1 -1} {
    lassign [dict get $pair_names $side] pair in_p in_n out_p out_n tee_p tee_n
    set fy [expr {$side * $follower_y}]
    set sy [expr {$side * $sink_y}]
    set ry [expr {$side * $resistor_y}]

    # FOLLOWERS
    # 52 fingers: the end ones are dummies on the source, so that every half
    # and its p-well come out the same. The generator ring is the well tap.
    set follower_source {0 1}
    for {set strip 3} {$strip <= 51} {incr strip 2} { lappend follower_source $strip }
    lappend follower_source 52
    set follower_drain {}
    for {set strip 2} {$strip <= 50} {incr strip 2} { lappend follower_drain $strip }

    foreach column {0 1 2 3} {
        set x [column_x $column]
        set leg [lindex $columns $column]
        place F${pair}${leg}${column} sky130_fd_pr__nfet_01v8 \
            {w 10 l 0.5 nf 52 guard 1 viagt 0 viagb 0} $x $fy
        wire_half $x $fy $side 52 $follower_source $follower_drain 1 50 $side
        tie_dummy $x $fy [expr {-$side}] 52 0 0 1
        tie_dummy $x $fy [expr {-$side}] 52 51 52 51

        # Body on source: li from the ring to both outer source strips.
        rect locali [expr {$x - 21.1}] [expr {$fy - 4.0}] [expr {$x - 20.5}] [expr {$fy + 4.0}]
        rect locali [expr {$x + 20.5}] [expr {$fy - 4.0}] [expr {$x + 21.1}] [expr {$fy + 4.0}]

        set span [track gate_[string tolower $leg] $side]
        riser $x [expr {$fy + $side * 5.4}] $span
    }

    # SINKS
    # In the substrate on VSS. The generator ring is the substrate tap, with
    # m1 on the side toward the resistors.
    set sink_source {}
    for {set strip 0} {$strip <= 50} {incr strip 2} { lappend sink_source $strip }
    set sink_drain {}
    for {set strip 1} {$strip <= 49} {incr strip 2} { lappend sink_drain $strip }
    if {$side > 0} { set ring {viagt 100 viagb 0} } else { set ring {viagt 0 viagb 100} }

    foreach column {0 1 2 3} {
        set x [column_x $column]
        set leg [lindex $columns $column]
        place S${pair}${leg}${column} sky130_fd_pr__nfet_01v8 \
            [concat {w 10 l 0.5 nf 50 guard 1} $ring] $x $sy
        wire_half $x $sy $side 50 $sink_source $sink_drain 0 49 [expr {-$side}]
        set span [track nbias $side]
        riser $x [expr {$sy - $side * 5.4}] $span
    }

    # OUTPUT STRAPS
    # m3 from each follower source bus to its sink drain bus, with a via3
    # onto the output rail of its leg.
    foreach column {0 1 2 3} {
        set x [column_x $column]
        set leg [lindex $columns $column]
        set rail [track out_[string tolower $leg] $side]
        foreach offset $strap_offsets {
            set px [expr {$x + $offset}]
            rect metal3 [expr {$px - 1.4}] [expr {$fy + $side * 0.6}] [expr {$px + 1.4}] [expr {$sy - $side * 0.6}]
            cut via2 [expr {$px - 1.25}] [expr {$fy + $side * 0.8}] [expr {$px + 1.25}] [expr {$fy + $side * 4.4}]
            cut via2 [expr {$px - 1.25}] [expr {$sy - $side * 0.8}] [expr {$px + 1.25}] [expr {$sy - $side * 4.4}]
            cut via3 [expr {$px - 1.2}] [expr {[lindex $rail 0] + $side * 0.15}] [expr {$px + 1.2}] [expr {[lindex $rail 1] - $side * 0.15}]
        }
    }

    # CHANNEL TRACKS
    # Both output rails run the same length to the right edge, and the gate
    # and bias tracks leave on the left.
    foreach name {out_p out_n} {
        set span [track $name $side]
        rect metal4 -89.0 [lindex $span 0] 106.0 [lindex $span 1]
    }
    set rightmost_gate [expr {[column_x 3] + 0.7}]
    set span [track gate_p $side]
    rect metal2 -106.0 [lindex $span 0] $rightmost_gate [lindex $span 1]
    set span [track gate_n $side]
    rect metal2 -106.0 [lindex $span 0] [expr {[column_x 2] + 0.7}] [lindex $span 1]
    set span [track nbias $side]
    rect metal2 -106.0 [lindex $span 0] $rightmost_gate [lindex $span 1]

    # DEGENERATION
    # 34 strips in one generator ring: strips 0-7 and 25-33 for the P sink,
    # 8-24 for the N sink. The ends toward the sink carry the T nets on m2,
    # the far ends go to VSS through m2 and the m3 plate.
    place R${pair} sky130_fd_pr__res_high_po_5p73 \
        {w 5.73 l 2.91 nx 34 guard 1 viagt 100 viagb 100} 0 $ry
    for {set strip 0} {$strip < 34} {incr strip} {
        set px [expr {($strip - 16.5) * 6.21}]
        cut via1 [expr {$px - 2.7}] [expr {$ry - $side * 1.65}] [expr {$px + 2.7}] [expr {$ry - $side * 3.25}]
        cut via1 [expr {$px - 2.7}] [expr {$ry + $side * 1.65}] [expr {$px + 2.7}] [expr {$ry + $side * 3.25}]
        cut via2 [expr {$px - 2.5}] [expr {$ry + $side * 1.8}] [expr {$px + 2.5}] [expr {$ry + $side * 3.1}]
        rect metal1 [expr {$px - 2.845}] [expr {$ry + $side * 3.3}] [expr {$px + 2.845}] [expr {$ry + $side * 4.0}]
    }
    rect metal2 -105.3 [expr {$ry + $side * 1.6}] 105.3 [expr {$ry + $side * 3.3}]
    foreach group $resistor_groups {
        lassign $group leg first last
        set gx1 [expr {($first - 16.5) * 6.21 - 2.845}]
        set gx2 [expr {($last - 16.5) * 6.21 + 2.845}]
        rect metal2 $gx1 [expr {$ry - $side * 1.6}] $gx2 [expr {$ry - $side * 3.3}]
    }
    rect metal3 -105.9 [expr {$sy + $side * 5.67}] 105.9 [expr {$ry + $side * 4.1}]
    foreach column {0 1 2 3} {
        set x [column_x $column]
        foreach offset $tee_offsets {
            set px [expr {$x + $offset}]
            rect metal2 [expr {$px - 1.4}] [expr {$sy + $side * 4.0}] [expr {$px + 1.4}] [expr {$ry - $side * 2.0}]
        }
    }

    # The P sink halves sit at both ends of the row, so their sources are
    # joined on m3 over the sink row as well as through their strips.
    rect metal3 [expr {[column_x 0] - 8}] [expr {$sy + $side * 1.2}] [expr {[column_x 3] + 8}] [expr {$sy + $side * 4.0}]
    foreach column {0 3} {
        set x [column_x $column]
        cut via2 [expr {$x - 6}] [expr {$sy + $side * 1.35}] [expr {$x + 6}] [expr {$sy + $side * 3.85}]
    }

    # Sink rings to the resistor ring, and up to the VSS plate between the
    # T verticals.
    rect metal1 -105.8 [expr {$sy + $side * 5.67}] 105.8 [expr {$ry - $side * 3.985}]
    foreach px {-95 -45 0 45 95} {
        rect metal2 [expr {$px - 1.5}] [expr {$sy + $side * 5.75}] [expr {$px + 1.5}] [expr {$sy + $side * 6.58}]
        cut via1 [expr {$px - 1.3}] [expr {$sy + $side * 5.85}] [expr {$px + 1.3}] [expr {$sy + $side * 6.48}]
        cut via2 [expr {$px - 1.3}] [expr {$sy + $side * 5.87}] [expr {$px + 1.3}] [expr {$sy + $side * 6.46}]
    }

    label_net $tee_p metal2 [expr {[column_x 0] - 7.5}] [expr {$ry - $side * 2.2}] [expr {[column_x 0] - 6.5}] [expr {$ry - $side * 2.7}]
    label_net $tee_n metal2 [expr {[column_x 1] - 7.5}] [expr {$ry - $side * 2.2}] [expr {[column_x 1] - 6.5}] [expr {$ry - $side * 2.7}]
}

# DEEP N-WELL
# One deep n-well under both follower rows. The n-well covers it all but the
# eight p-wells, so that strips split the p-wells and meet the ring.
lassign $deep_nwell dx dy
rect dnwell -$dx -$dy $dx $dy
rect nwell [expr {-$dx - 0.4}] [expr {-$dy - 0.4}] [expr {$dx + 0.4}] [expr {$dy + 0.4}]
foreach side {1 -1} {
    foreach column {0 1 2 3} {
        set x [column_x $column]
        set fy [expr {$side * $follower_y}]
        box values [expr {$x - 21.375}]um [expr {$fy - 6.05}]um [expr {$x + 21.375}]um [expr {$fy + 6.05}]um
        erase nwell
    }
}

# WELL TAPS
# An n-tap loop in the ring and a strip along the middle, joined in li and
# tied to the VDD plate through the middle strip.
set tap_x [expr {$dx - 0.4}]
set tap_y [expr {$dy - 0.4}]
foreach layer {nsubdiff locali} {
    rect $layer -$tap_x $tap_y $tap_x [expr {$tap_y - 0.8}]
    rect $layer -$tap_x -$tap_y $tap_x [expr {-$tap_y + 0.8}]
    rect $layer -$tap_x -$tap_y [expr {-$tap_x + 0.8}] $tap_y
    rect $layer $tap_x -$tap_y [expr {$tap_x - 0.8}] $tap_y
    rect $layer -$tap_x -0.4 $tap_x 0.4
}
set inner_x [expr {$tap_x - 0.3}]
set inner_y [expr {$tap_y - 0.3}]
cut nsubdiffcont -$inner_x [expr {$inner_y - 0.2}] $inner_x $inner_y
cut nsubdiffcont -$inner_x [expr {-$inner_y + 0.2}] $inner_x -$inner_y
cut nsubdiffcont -$inner_x -$inner_y [expr {-$inner_x + 0.2}] $inner_y
cut nsubdiffcont $inner_x -$inner_y [expr {$inner_x - 0.2}] $inner_y
cut nsubdiffcont -$inner_x -0.1 $inner_x 0.1
rect metal1 -$inner_x -0.6 $inner_x 0.6
cut viali -89.5 -0.35 89.5 -0.18
cut via1 -89.5 0.05 89.5 0.31

# SUPPLIES
rect metal2 -106.0 -7.45 106.0 7.45
rect metal3 99.0 [expr {-$resistor_y}] 103.0 $resistor_y
set span [track nbias 1]
rect metal3 -103.0 [expr {-[lindex $span 1]}] -100.0 [lindex $span 1]
cut via2 -102.8 [expr {[lindex $span 0] + 0.15}] -100.2 [expr {[lindex $span 1] - 0.15}]
cut via2 -102.8 [expr {-[lindex $span 0] - 0.15}] -100.2 [expr {-[lindex $span 1] + 0.15}]

foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# PORTS
set index 1
foreach {name side track_name} {IIP 1 gate_p IIN 1 gate_n IQP -1 gate_p IQN -1 gate_n} {
    set span [track $track_name $side]
    label_port $name metal2 -106.0 [lindex $span 0] -105.0 [lindex $span 1] $index
    incr index
}
foreach {name side track_name} {OIP 1 out_p OIN 1 out_n OQP -1 out_p OQN -1 out_n} {
    set span [track $track_name $side]
    label_port $name metal4 105.0 [lindex $span 0] 106.0 [lindex $span 1] $index
    incr index
}
set span [track nbias 1]
label_port NBIAS metal2 -106.0 [lindex $span 0] -105.0 [lindex $span 1] $index
incr index
label_port VDD metal2 -106.0 -1.0 -105.0 1.0 $index
incr index
label_port VSS metal3 99.0 -1.0 103.0 1.0 $index

select top cell
file mkdir build/layout
gds write build/layout/follower_quad.gds
quit -noprompt
