# Main DAC array: 28 units and the 14-unit reference in common-centroid rows, with dummies
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/main_dac_array.tcl

# Coordinates are Magic internal units of 5 nm, measured on the generated cells. Interactive
# DRC stays off because it ran for minutes over the 500 instances; signoff runs the full rules.

drc off
snap internal

set src [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 19 guard 0 topc 1 botc 0]
set cas [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 4 l 1 guard 0 topc 1 botc 0]
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 52 guard 0]

cellname create main_dac_array
load main_dac_array

# device geometry
set src_pitch 3858       ;# shared contact: 19 um gate plus one 0.29 um contact
# The cascode gets its own diffusion 0.3 um from the last source and a metal1 bridge: sharing
# the contact put two cut arrays out of step (licon.2, ct.2).
set cas_x [expr {8 * $src_pitch + 1958 + 60 + 158}]
set cas_rise 400         ;# lifts the cascode so that its gate contact lines up with the sources'
set dummy_x [expr {$cas_x + 158 + 120 + 1958}]
set row_right [expr {$dummy_x + 1958}]
set mirror_y 1656        ;# mirrored row shares the poly contact of its partner
set pair_pitch 3548
set tap_y -996           ;# n-tap strip below each pair, 0.5 um tall
set pairs 21

# busses and outline
set bus_left -2150
set bus_right [expr {$dummy_x + 2150}]
set vbp_x [expr {8 * $src_pitch}]
set ib_x $cas_x
set top_y [expr {$pairs * $pair_pitch + 851}]
set bottom_y [expr {-$pair_pitch + $mirror_y - 851}]
set res_y [expr {$bottom_y - 700}]
set ring_left [expr {$bus_left - 500}]
set ring_right [expr {$bus_right + 500}]
set ring_bottom [expr {$res_y - 700}]
set ring_top [expr {$top_y + 500}]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y flip} {
    box values $x $y $x $y
    if {$flip} {
        getcell $cell v child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
}

proc via12 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# A row is one diffusion strip: a dummy, the 8 sources sharing their contacts, the cascode
# and a second dummy. Rows pair up mirrored about a shared gate band, and an n-tap strip
# runs between pairs. The drain goes out on metal2, to the right edge for a unit and to
# the vbp bus for the reference. A dummy row is covered with vdd metal.
proc row {y flip drain} {
    global src cas src_pitch cas_x cas_rise dummy_x vbp_x ring_right
    set s [expr {$flip ? -1 : 1}]
    for {set k 0} {$k <= 8} {incr k} {
        place $src [expr {$k * $src_pitch}] $y $flip
    }
    place $cas $cas_x [expr {$y + $s * $cas_rise}] $flip
    rect metal1 [expr {8 * $src_pitch + 1906}] [expr {min($y - $s * 36, $y + $s * 764)}] [expr {$cas_x - 106}] [expr {max($y - $s * 36, $y + $s * 764)}]
    place $src $dummy_x $y $flip
    if {$drain eq "vdd"} {
        return
    }

    # source of the stack and the inner contact of the right dummy reach the tap strip
    set tap_edge [expr {$y - $s * 1020}]
    foreach x [list [expr {$src_pitch - 1929}] [expr {$dummy_x - 1929}]] {
        rect metal1 [expr {$x - 23}] [expr {min($y - $s * 836, $tap_edge)}] [expr {$x + 23}] [expr {max($y - $s * 836, $tap_edge)}]
    }

    # vbp across the source gates, ib at the cascode
    set gate_y [expr {$y + $s * 828}]
    rect metal1 [expr {$src_pitch - 1896}] [expr {$gate_y - 23}] [expr {$vbp_x + 1896}] [expr {$gate_y + 23}]

    # drain out on metal2
    set drain_x [expr {$cas_x + 129}]
    set drain_y [expr {$y + $s * ($cas_rise - 36)}]
    via12 $drain_x $drain_y
    if {$drain eq "vbp"} {
        rect metal2 $vbp_x [expr {$drain_y - 30}] [expr {$drain_x + 32}] [expr {$drain_y + 30}]
    } else {
        rect metal2 [expr {$drain_x - 32}] [expr {$drain_y - 30}] [expr {$ring_right + 100}] [expr {$drain_y + 30}]
        box values [expr {$ring_right + 50}] $drain_y [expr {$ring_right + 50}] $drain_y
        label $drain e metal2
    }
}

# Floorplan, 42 rows from the bottom: reference in every third row from the second
# (centroid on the array's), units 0, 2, 4 ... upward from the bottom slot and 1, 3, 5 ...
# downward from the top slot, so each pair of neighbouring units is centred too.
set slots {}
for {set r 0} {$r < 2 * $pairs} {incr r} {
    if {$r % 3 == 1} {
        lappend slots vbp
    } else {
        lappend slots unit
    }
}
set unit_slots [lsearch -all $slots unit]
for {set k 0} {$k < 28} {incr k} {
    set slot [expr {$k % 2 ? 27 - $k / 2 : $k / 2}]
    lset slots [lindex $unit_slots $slot] d$k
}

# rows, dummy rows above and below, tap strips and gate bands
row [expr {-$pair_pitch + $mirror_y}] 1 vdd
for {set p 0} {$p < $pairs} {incr p} {
    set y [expr {$p * $pair_pitch}]
    row $y 0 [lindex $slots [expr {2 * $p}]]
    row [expr {$y + $mirror_y}] 1 [lindex $slots [expr {2 * $p + 1}]]
    via12 $vbp_x [expr {$y + 828}]
    via12 $ib_x [expr {$y + 828}]
    via23 $ib_x [expr {$y + 828}]
}
row [expr {$pairs * $pair_pitch}] 0 vdd

for {set p 0} {$p <= $pairs} {incr p} {
    set y [expr {$p * $pair_pitch + $tap_y}]
    rect nsd -1958 $y $row_right [expr {$y + 100}]
    rect nsc -1898 [expr {$y + 33}] [expr {$row_right - 60}] [expr {$y + 67}]
    rect li -1918 [expr {$y + 17}] [expr {$row_right - 40}] [expr {$y + 83}]
    rect mcon -1878 [expr {$y + 33}] [expr {$row_right - 80}] [expr {$y + 67}]
    rect metal1 $bus_left [expr {$y + 20}] $bus_right [expr {$y + 80}]
}

# dummy rows are covered by vdd metal; the side busses take the dummy gates
rect metal1 $bus_left $bottom_y $bus_right [expr {$tap_y + 80}]
rect metal1 $bus_left [expr {$pairs * $pair_pitch + $tap_y + 20}] $bus_right $top_y
rect metal1 $bus_left $bottom_y -1880 $top_y
rect metal1 [expr {$dummy_x + 1880}] $bottom_y $bus_right $top_y
rect nwell [expr {-1958 - 300}] [expr {$bottom_y - 100}] [expr {$row_right + 300}] [expr {$top_y + 100}]

# vbp and ib busses, and the level-shift resistor below the array
set last_gate [expr {($pairs - 1) * $pair_pitch + 828}]
rect metal2 [expr {$vbp_x - 30}] $res_y [expr {$vbp_x + 30}] $last_gate
rect metal3 [expr {$ib_x - 30}] $res_y [expr {$ib_x + 30}] $ring_top
box values [expr {$ib_x - 5400}] $res_y [expr {$ib_x - 5400}] $res_y
getcell $res 90 child 0 0 parent [expr {$ib_x - 5400}] $res_y
rect metal2 [expr {$ib_x - 10800}] [expr {$res_y - 30}] [expr {$vbp_x + 30}] [expr {$res_y + 30}]
via12 [expr {$ib_x - 10800}] $res_y
via12 $ib_x $res_y
via23 $ib_x $res_y

# substrate ring
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 100}] \
                           $ring_left [expr {$ring_top - 100}] $ring_right $ring_top \
                           $ring_left $ring_bottom [expr {$ring_left + 100}] $ring_top \
                           [expr {$ring_right - 100}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 100}] \
                           $ring_left [expr {$ring_top - 100}] $ring_right $ring_top] {
    rect psc [expr {$x1 + 58}] [expr {$y1 + 33}] [expr {$x2 - 58}] [expr {$y2 - 33}]
    rect mcon [expr {$x1 + 78}] [expr {$y1 + 33}] [expr {$x2 - 78}] [expr {$y2 - 33}]
}
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom [expr {$ring_left + 100}] $ring_top \
                           [expr {$ring_right - 100}] $ring_bottom $ring_right $ring_top] {
    rect psc [expr {$x1 + 33}] [expr {$y1 + 158}] [expr {$x2 - 33}] [expr {$y2 - 158}]
    rect mcon [expr {$x1 + 33}] [expr {$y1 + 178}] [expr {$x2 - 33}] [expr {$y2 - 178}]
}

# ports
box values $ib_x $ring_top $ib_x $ring_top
label ib n metal3
box values $bus_left 0 $bus_left 0
label vdd w metal1
box values $ring_left 0 $ring_left 0
label vss w metal1

file mkdir build/layout
gds write build/layout/main_dac_array.gds
quit -noprompt
