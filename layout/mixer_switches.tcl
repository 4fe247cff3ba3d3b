# Coordinates in um, origin at the row centre

set pitch 11.2
set finger_pitch 0.48
set strip_first -4.8

# ROW ORDER
# Each LO phase drives a pair of neighbours, and the pairs alternate P N and
# N P so that both RF nodes tap the row at the same centroid.
set pairs {
    LO0   {{XP0 RFP OIP}   {XN0 RFN OIN}}
    LO90  {{XN90 RFN OQP}  {XP90 RFP OQN}}
    LO180 {{XP180 RFP OIN} {XN180 RFN OIP}}
    LO270 {{XN270 RFN OQN} {XP270 RFP OQP}}
}
set switches [concat {*}[dict values $pairs]]

# TRACKS
set rf_track {RFP {5.3 6.1} RFN {6.4 7.2}}
set shield {{4.6 5.0} {7.5 7.9}}
set lo_bar {8.2 9.0}
set out_track {OIP {-5.4 -4.6} OIN {-6.5 -5.7} OQP {-7.6 -6.8} OQN {-8.7 -7.9}}
set stub_x {-3.36 0 3.36}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc switch_x {index} {
    global pitch
    return [expr {($index - 3.5) * $pitch}]
}

proc via1 {x half y1 y2} {
    rect via1 [expr {$x - $half}] [expr {$y1 + 0.15}] [expr {$x + $half}] [expr {$y2 - 0.15}]
}

drc off
units internal
snap internal
cellname rename (UNNAMED) mixer_switches
load mixer_switches

# DEVICES
# The generator contacts every other gate at the top and the rest at the
# bottom (l below its 0.26 um limit), so the gate is finished in li below.
set index 0
foreach switch $switches {
    set name [lindex $switch 0]
    set x [switch_x $index]
    box values [expr {$x - 4.945}]um -2.94um [expr {$x - 4.945}]um -2.94um   ;# device is 9.89 x 5.88 um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
        w 5 l 0.15 nf 20 m 1 guard 0 viagate 0 viasrc 100 viadrn 100
    incr index
}

set left [expr {[switch_x 0] - 6.4}]
set right [expr {[switch_x 7] + 6.4}]

# SUBSTRATE TAPS
foreach {low high} {3.24 3.65 -3.65 -3.24} {
    rect psd $left $low $right $high
    rect psc $left [expr {$low + 0.12}] $right [expr {$high - 0.12}]
    rect li $left [expr {$low + 0.04}] $right [expr {$high - 0.04}]
}

# The ends also tie the tap rows to the RF shields.
foreach edge [list $left [expr {$right - 0.5}]] {
    rect li $edge -3.61 [expr {$edge + 0.5}] 3.61
    rect mcon [expr {$edge + 0.165}] -3.5 [expr {$edge + 0.335}] 3.5
    rect m1 $edge -3.61 [expr {$edge + 0.5}] [lindex $shield end end]
    foreach span $shield {
        rect via1 $edge [lindex $span 0] [expr {$edge + 0.5}] [lindex $span 1]
    }
}

# SWITCH WIRING
set index 0
foreach switch $switches {
    lassign $switch name rf out
    set x [switch_x $index]

    # gate ring in li, strapped in m1 at both ends
    rect li [expr {$x - 5.4}] 2.69 [expr {$x + 5.4}] 3.1
    rect li [expr {$x - 5.4}] -3.1 [expr {$x + 5.4}] -2.69
    foreach side {-1 1} {
        set inner [expr {$x + $side * 5.1}]
        set outer [expr {$x + $side * 5.4}]
        set low [expr {min($inner, $outer)}]
        set high [expr {max($inner, $outer)}]
        rect li $low -3.1 $high 3.1
        rect mcon [expr {$low + 0.065}] -2.9 [expr {$high - 0.065}] 2.9
        rect m1 $low -3.0 $high [lindex $lo_bar 1]
        via1 [expr {($low + $high) / 2}] 0.13 {*}$lo_bar
    }

    # inner strips up to the RF bar, outer strips down to the output bar
    for {set strip 0} {$strip <= 20} {incr strip} {
        set sx [expr {$x + $strip_first + $strip * $finger_pitch}]
        if {$strip % 2} {
            rect m1 [expr {$sx - 0.115}] 2.4 [expr {$sx + 0.115}] 3.8
        } else {
            rect m1 [expr {$sx - 0.115}] -3.8 [expr {$sx + 0.115}] -2.4
        }
    }
    rect m1 [expr {$x - 4.435}] 3.8 [expr {$x + 4.435}] 4.3
    rect m1 [expr {$x - 4.915}] -4.3 [expr {$x + 4.915}] -3.8

    # Every stub runs across its whole track group, so each track sees the
    # same crossings whichever switch it serves.
    foreach offset $stub_x {
        set sx [expr {$x + $offset}]
        rect m1 [expr {$sx - 0.25}] 4.3 [expr {$sx + 0.25}] 7.2
        via1 $sx 0.15 {*}[dict get $rf_track $rf]
        rect m1 [expr {$sx - 0.25}] -8.7 [expr {$sx + 0.25}] -4.3
        via1 $sx 0.15 {*}[dict get $out_track $out]
    }
    incr index
}

# PORT ORDER
# Ports are numbered as in the schematic, so the extracted subcircuit keeps
# its port order.
set port_order {OIP OIN OQP OQN RFP RFN LO0 LO90 LO180 LO270 VSS}

proc port_label {net layer} {
    global port_order
    label $net c $layer
    port make [expr {[lsearch -exact $port_order $net] + 1}]
}

# RF SPINE AND OUTPUT TRACKS
# The RF pair runs between two grounded tracks, so that RFP and RFN have
# the same neighbours and take the same coupling from the LO lines.
foreach span $shield {
    rect m2 $left [lindex $span 0] $right [lindex $span 1]
}
foreach {net span} [concat $rf_track $out_track] {
    rect m2 $left [lindex $span 0] $right [lindex $span 1]
    box values -0.2um [lindex $span 0]um 0.2um [lindex $span 1]um
    port_label $net metal2
}

# LO BARS
# Each port sits at the midpoint of its own bar, so both switches of a
# phase hang on equal lengths.
set pair 0
foreach lo [dict keys $pairs] {
    set low [expr {[switch_x [expr {2 * $pair}]] - 5.4}]
    set high [expr {[switch_x [expr {2 * $pair + 1}]] + 5.4}]
    rect m2 $low [lindex $lo_bar 0] $high [lindex $lo_bar 1]
    set mid [expr {($low + $high) / 2}]
    box values [expr {$mid - 0.2}]um [lindex $lo_bar 0]um [expr {$mid + 0.2}]um [lindex $lo_bar 1]um
    port_label $lo metal2
    incr pair
}

box values ${left}um -1um [expr {$left + 0.5}]um 1um
port_label VSS metal1

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/mixer_switches.gds
quit -noprompt
