# Front MDAC capacitor array

# Coordinates in nm, painted on the 5 nm grid
proc um {nm} { return [format %.3fum [expr {$nm / 1000.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Square contact of the given size centred on a point
proc via {layer size x y} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
}

# Ports in the schematic's order
set order {AINP AINN OUTP OUTN SUMP SUMN VR2 VREFN VTF S2 S4 S8 S16 S32 S64
    TRK TRKB TOP TOPB AMPF AMPFB U1H U1HB U1L U1LB U2H U2HB U2L U2LB U3H U3HB U3L U3LB
    OX0 OX1 OX2 OX3 OX4 OX5 OXB0 OXB1 OXB2 OXB3 OXB4 OXB5 VDDA VSSA}

proc port_label {name layer x1 y1 x2 y2} {
    global order
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# Start from nothing: a cell left by an earlier run would be loaded and drawn over
foreach stale [glob -nocomplain front_array*.mag] { file delete $stale }

# Device cells from the kit's generators, each drawn about its own origin
proc device {name generator parameters} {
    load $name
    $generator $parameters
}

device front_array_unit sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2.4 l 2.4}]
set nfet_options {guard 0 topc 0 botc 1 l 0.15}
device front_array_nfet_tgate sky130::sky130_fd_pr__nfet_01v8_lvt_draw \
    [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] $nfet_options {w 1}]
device front_array_nfet_wide sky130::sky130_fd_pr__nfet_01v8_lvt_draw \
    [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] $nfet_options {w 2}]
device front_array_nfet_narrow sky130::sky130_fd_pr__nfet_01v8_draw \
    [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $nfet_options {w 1}]
device front_array_pfet_tgate sky130::sky130_fd_pr__pfet_01v8_lvt_draw \
    [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {guard 0 topc 1 botc 0 w 2 l 0.35}]

proc put {name x y} {
    place $x $y
    getcell $name child 0 0
}

load front_array
snap internal

# Capacitor map, rows from the bottom, 22 columns. P rows are 0, 2, 4, 6
# and N rows 1, 3, 5, 7, and each N row is the P row opposite it turned
# through 180 degrees, so the two halves are alike down to the end rows.
# Each side's outer rows are mirror images, as are its inner rows, and
# both pairs share a midpoint, so every group of a side has one centroid.
# F is the feedback unit, 1a to 3b the DAC halves, O0 to O5 the offset
# sub-units (single, so placed next to the centre) and X a spare dummy.
set outer {F 1a 2b 3a F 1b 2a 3b F 1a 2b 3a 1b F 2a 3b 1a F 2b 3a 1b 2a}
set inner {X F 3b 1a 2b F 3a 1b O0 O1 O2 2a F 3b 1a 2b F 3a 1b 2a 3b F}

proc turned {row} {
    set result {}
    foreach token [lreverse $row] {
        switch $token {
            O0 { lappend result O3 }
            O1 { lappend result O4 }
            O2 { lappend result O5 }
            default { lappend result $token }
        }
    }
    return $result
}

set map [list $outer $outer $inner [turned [lreverse $inner]] \
    [turned $inner] [lreverse $inner] [lreverse $outer] [lreverse $outer]]
set sides {P N P N P N P N}

# Bottom plate net of a map entry on a side
proc bottom_net {token side} {
    switch -glob $token {
        F { return BF$side }
        O* { return BO[string index $token 1]$side }
        X { return "" }
        default {
            return B[string index $token 0]$side[string toupper [string index $token 1]]
        }
    }
}

# Array geometry
set pitch_x 5600
set plate_half_x 2130
set plate_half_y 1400
set track_pitch 700
set track_width 340
# Tracks keep 1.25 um from the plates, as the MIM rules ask of unrelated metal3
set track_margin 1420
set stub_x 1870
set top_x -730
set columns 24

proc column_x {c} { global pitch_x; return [expr {$c * $pitch_x}] }

# Routing groups. The feedback unit is routed as two halves, A and B, like
# every DAC unit, so that each unit has two trunks and two tracks in every
# channel and the routing couples the same to each unit's summing node.
set f_count(P) 0
set f_count(N) 0
for {set r 0} {$r < 8} {incr r} {
    set side [lindex $sides $r]
    set row [lindex $map $r]
    for {set c 0} {$c < 22} {incr c} {
        set token [lindex $row $c]
        set group [bottom_net $token $side]
        if {$token eq "F"} {
            set group BF${side}_[lindex {A B} [expr {$f_count($side) % 2}]]
            incr f_count($side)
        }
        set group_of($r,$c) $group
    }
}
proc group_net {group} { return [lindex [split $group _] 0] }

# Track order of each row, nearest the row first. A grounded track runs
# nearest the plates, because the first track couples to the summing node
# several times more than the rest. Each unit then holds one pair of
# positions (m, 7 - m) in every channel and a different m in each, so over
# the four channels every unit holds each position once. Offset bits take
# the positions farthest from the row.
set unit_order {F 1 2 3}
set row_groups {}
for {set r 0} {$r < 8} {incr r} {
    set side [lindex $sides $r]
    set pair [expr {$r / 2}]
    set slots [lrepeat 8 ""]
    foreach unit $unit_order u {0 1 2 3} {
        set m [expr {($u + $pair) % 4}]
        if {$unit eq "F"} {
            set halves [list BF${side}_A BF${side}_B]
        } else {
            set halves [list B$unit${side}A B$unit${side}B]
        }
        if {$pair % 2} { set halves [lreverse $halves] }
        lset slots $m [lindex $halves 0]
        lset slots [expr {7 - $m}] [lindex $halves 1]
    }
    set offsets {}
    for {set c 0} {$c < 22} {incr c} {
        set group $group_of($r,$c)
        if {[string match BO* $group] && [lsearch $offsets $group] < 0} { lappend offsets $group }
    }
    lappend row_groups [concat VSSA_$side $slots [lsort $offsets]]
}

# Row heights: rows 2k and 2k+1 share the channel between them. A dummy
# row stands in each gap between channel pairs, as at both ends, so no top
# plate faces the other side's top plates across a gap. Every channel has
# the height of the fullest, which keeps the centroids of each side.
set track_count 0
foreach lower {0 2 4 6} {
    set count [expr {[llength [lindex $row_groups $lower]] + [llength [lindex $row_groups [expr {$lower + 1}]]]}]
    set track_count [expr {max($track_count, $count)}]
}
set channel_height [expr {2 * $track_margin + ($track_count - 1) * $track_pitch}]
set y 59000
set row_y [list $y]
set dummy_y [list $y]
set channel_base {}
for {set r 0} {$r < 8} {incr r} {
    if {$r % 2 == 0} {
        if {$r > 0} {
            set y [expr {$y + 2 * $plate_half_y + 1500}]
            lappend dummy_y $y
        }
        set y [expr {$y + 2 * $plate_half_y + 1500}]
    } else {
        lappend channel_base [expr {$y + $plate_half_y + $track_margin}]
        set y [expr {$y + 2 * $plate_half_y + $channel_height}]
    }
    lappend row_y $y
}
set y [expr {$y + 2 * $plate_half_y + 1500}]
lappend row_y $y
lappend dummy_y $y
# row_y holds the bottom dummy row, array rows 0 to 7, the top dummy row
proc array_row_y {r} { global row_y; return [lindex $row_y [expr {$r + 1}]] }

# Track of a routing group in the channel of row r. The lower row's tracks
# count up from its plates and the upper row's down from its own.
proc track_y {r group} {
    global row_groups channel_base track_pitch track_count
    set pair [expr {$r / 2}]
    set base [lindex $channel_base $pair]
    set index [lsearch [lindex $row_groups $r] $group]
    if {$r % 2 == 0} {
        return [expr {$base + $index * $track_pitch}]
    }
    return [expr {$base + ($track_count - 1 - $index) * $track_pitch}]
}

# Array columns 2, 4 and on to 22 are mirrored, so that every bottom plate
# contact faces another unit's bottom contact and every top plate another
# top plate. A contact that faced the next unit's top plate would couple to
# the summing node inside a row and to ground beside a dummy or a spare.
# Each unit and its turned twin stand in columns of either kind, so every
# centroid stays at the array's centre.
proc mirrored {c} { return [expr {$c % 2 == 1}] }
proc unit_x {c offset} {
    if {[mirrored $c]} { set offset [expr {-$offset}] }
    return [expr {[column_x [expr {$c + 1}]] + $offset}]
}

# Every unit, dummy rows first
foreach yy $dummy_y {
    for {set c 0} {$c < $columns} {incr c} {
        put front_array_unit [column_x $c] $yy
        if {$c == 23} { sideways }
    }
}
# The right dummy column is mirrored, so the array and its ring are alike
# under a half turn
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        put front_array_unit [column_x $c] [array_row_y $r]
        if {$c == 23 || ($c > 0 && $c < 23 && [mirrored [expr {$c - 1}]])} {
            sideways
        }
    }
}

# Short each dummy's plates and tie the ring together
set ring_bottom [lindex $dummy_y 0]
set ring_top [lindex $dummy_y end]
foreach yy $dummy_y {
    rect metal4 [expr {[column_x 0] - 1735}] [expr {$yy - 700}] \
        [expr {[column_x 23] + 1735}] [expr {$yy + 700}]
}
foreach c {0 23} sign {1 -1} {
    set x [column_x $c]
    rect metal4 [expr {$x + $sign * 1630}] $ring_bottom [expr {$x + $sign * 2110}] $ring_top
    for {set r 0} {$r < 8} {incr r} {
        rect metal4 [expr {$x + $sign * 275}] [expr {[array_row_y $r] - 600}] \
            [expr {$x + $sign * 1630}] [expr {[array_row_y $r] + 600}]
    }
}

# Spares join the nearest dummy column
for {set r 0} {$r < 8} {incr r} {
    set row [lindex $map $r]
    for {set c 0} {$c < 22} {incr c} {
        if {[lindex $row $c] ne "X"} continue
        set yy [array_row_y $r]
        if {$c == 0} {
            rect metal4 [expr {[column_x 0] + 2110}] [expr {$yy - 600}] \
                [expr {[column_x 1] + 1630}] [expr {$yy + 600}]
        } else {
            rect metal4 [expr {[column_x 22] - 1630}] [expr {$yy - 600}] \
                [expr {[column_x 23] - 2110}] [expr {$yy + 600}]
        }
    }
}

# Trunk positions: P groups on the left, N groups on the right
set p_nets {BFP B1PA B1PB B2PA B2PB B3PA B3PB BO0P BO1P BO2P BO3P BO4P BO5P}
set n_nets {BFN B1NA B1NB B2NA B2NB B3NA B3NB BO0N BO1N BO2N BO3N BO4N BO5N}
set p_groups [concat BFP_A BFP_B [lrange $p_nets 1 end]]
set n_groups [concat BFN_A BFN_B [lrange $n_nets 1 end]]
set left_edge [expr {[column_x 0] - $plate_half_x}]
set right_edge [expr {[column_x 23] + $plate_half_x}]
for {set i 0} {$i < 14} {incr i} {
    set trunk_x([lindex $p_groups $i]) [expr {$left_edge - 1500 - $i * 1000}]
    set trunk_x([lindex $n_groups $i]) [expr {$right_edge + 1500 + $i * 1000}]
}
# A grounded trunk closes each group, so that the summing trunk beyond it
# couples to no bottom plate trunk and the last trunk has a neighbour like the rest
set trunk_x(VSSA_P) [expr {$left_edge - 1500 - 14 * 1000}]
set trunk_x(VSSA_N) [expr {$right_edge + 1500 + 14 * 1000}]
set trunk_x(SUMP) [expr {$left_edge - 1500 - 13 * 1000 - 5000}]
set trunk_x(SUMN) [expr {$right_edge + 1500 + 13 * 1000 + 5000}]

# Stubs from each unit's bottom contact to its channel track
for {set r 0} {$r < 8} {incr r} {
    set yy [array_row_y $r]
    for {set c 0} {$c < 22} {incr c} {
        set group $group_of($r,$c)
        if {$group eq ""} continue
        set x [unit_x $c $stub_x]
        set ty [track_y $r $group]
        if {$r % 2 == 0} {
            rect metal4 [expr {$x - 240}] [expr {$yy + 1300}] [expr {$x + 240}] [expr {$ty + 170}]
        } else {
            rect metal4 [expr {$x - 240}] [expr {$ty - 170}] [expr {$x + 240}] [expr {$yy - 1300}]
        }
        via via3 320 $x $ty
        lappend reach($r,$group) $x
    }
}

# Grounded tracks, joined on the grounded trunk that closes each group
for {set r 0} {$r < 8} {incr r} {
    set reach($r,VSSA_[lindex $sides $r]) {}
}

# Channel tracks, out to the trunks. Every track spans the whole array, so
# each unit's tracks have the same length whatever its sub-units' columns.
set half_track [expr {$track_width / 2}]
set near_stub [expr {[unit_x 0 $stub_x] - 240}]
set far_stub [expr {[unit_x 21 $stub_x] + 240}]
foreach key [array names reach] {
    lassign [split $key ,] r group
    set ty [track_y $r $group]
    if {[lindex $sides $r] eq "P"} {
        set x1 [expr {$trunk_x($group) - 240}]
        set x2 $far_stub
    } else {
        set x1 $near_stub
        set x2 [expr {$trunk_x($group) + 240}]
    }
    rect metal3 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
    via via3 320 $trunk_x($group) $ty
    lappend trunk_top($group) $ty
}

# Every trunk rises past the top row, so each crosses all four strips of its side
set trunk_end [expr {[array_row_y 7] + 800}]
foreach group [concat $p_groups $n_groups VSSA_P VSSA_N SUMP SUMN] {
    lappend trunk_top($group) $trunk_end
}

# Top plates: one metal5 strip per row, joined on its side's trunk. Each
# strip runs over both dummy columns, so the end units see it as the rest do.
for {set r 0} {$r < 8} {incr r} {
    set yy [array_row_y $r]
    set row [lindex $map $r]
    for {set c 0} {$c < 22} {incr c} {
        if {[lindex $row $c] eq "X"} continue
        via via4 1180 [unit_x $c $top_x] $yy
    }
    if {[lindex $sides $r] eq "P"} {
        rect metal5 [expr {$trunk_x(SUMP) - 1000}] [expr {$yy - 800}] \
            [expr {[column_x 23] + 300}] [expr {$yy + 800}]
        via via4 1180 $trunk_x(SUMP) $yy
        lappend trunk_top(SUMP) $yy
    } else {
        rect metal5 [expr {[column_x 0] - 300}] [expr {$yy - 800}] \
            [expr {$trunk_x(SUMN) + 1000}] [expr {$yy + 800}]
        via via4 1180 $trunk_x(SUMN) $yy
        lappend trunk_top(SUMN) $yy
    }
}

# Switch rows. Each slot is a transmission gate (nfet below, pfet above)
# or a lone nfet, with its two channel terminals on lines A and B.
# Slot fields: kind, A, B, nfet gate, pfet gate
proc side_slots {s} {
    if {$s eq "P"} {
        set ain AINP; set out OUTP; set sum SUMP
    } else {
        set ain AINN; set out OUTN; set sum SUMN
    }
    set slots [list \
        [list tgate $sum VTF TOP TOPB] \
        [list tgate $ain BF$s TRK TRKB] \
        [list tgate BF$s $out AMPF AMPFB]]
    foreach u {1 2 3} {
        foreach h {A B} {
            set b B$u$s$h
            switch $s$h {
                PA { set r U${u}L; set g U${u}LB }
                PB { set r U${u}H; set g U${u}HB }
                NA { set r U${u}HB; set g U${u}H }
                NB { set r U${u}LB; set g U${u}L }
            }
            lappend slots [list tgate $ain $b TRK TRKB]
            # 2 um lvt: 0.8 V reference at ss, 1.7 V
            lappend slots [list wide VR2 $b $r ""]
            lappend slots [list narrow VSSA $b $g ""]
        }
    }
    set taps {S2 S4 S8 S16 S32 S64}
    for {set k 0} {$k < 6} {incr k} {
        set b BO$k$s
        if {$s eq "P"} {
            lappend slots [list tgate [lindex $taps $k] $b OX$k OXB$k]
            lappend slots [list tgate VREFN $b OXB$k OX$k]
        } else {
            lappend slots [list tgate [lindex $taps $k] $b OXB$k OX$k]
            lappend slots [list tgate VREFN $b OX$k OXB$k]
        }
    }
    return $slots
}

set slot_pitch 1600
set center_x [expr {([column_x 0] + [column_x 23]) / 2}]
set slot_list {}
set slot_xs {}
set slot_offsets {}
set p_slots [side_slots P]
set n_slots [lreverse [side_slots N]]
set count [llength $p_slots]
for {set j 0} {$j < $count} {incr j} {
    lappend slot_list [lindex $p_slots $j]
    lappend slot_xs [expr {$center_x - 4500 - ($count - $j) * $slot_pitch + $slot_pitch / 2}]
    lappend slot_offsets {-290 290}
}
# N slots mirror the P slots terminal for terminal, so that the summing
# line has the same neighbours on both sides
for {set j 0} {$j < $count} {incr j} {
    lappend slot_list [lindex $n_slots $j]
    lappend slot_xs [expr {$center_x + 4500 + $j * $slot_pitch + $slot_pitch / 2}]
    lappend slot_offsets {290 -290}
}

# Bus tracks in metal2, 0.3 um wide on a 0.6 um pitch
set n_gates {TRK TOP AMPF U1H U1HB U1L U1LB U2H U2HB U2L U2LB U3H U3HB U3L U3LB
    OX0 OX1 OX2 OX3 OX4 OX5 OXB0 OXB1 OXB2 OXB3 OXB4 OXB5}
set p_gates {TRKB TOPB AMPFB OX0 OX1 OX2 OX3 OX4 OX5 OXB0 OXB1 OXB2 OXB3 OXB4 OXB5}
# Summing buses sit among fixed nets, away from the bottom plate buses.
# SUMP and SUMN share one track, each on its own side of the centre, so
# both run beside the VSSA bus for the same length.
set middle {VSSA SUM VR2 VREFN S2 S4 S8 S16 S32 S64 AINP AINN OUTP OUTN VTF}
set bus_pitch 600
for {set i 0} {$i < [llength $n_gates]} {incr i} {
    set n_bus_y([lindex $n_gates $i]) [expr {$i * $bus_pitch}]
}
set n_top [expr {($i - 1) * $bus_pitch}]

set nring_y1 [expr {$n_top + 1200}]
set n_diff_top [expr {$nring_y1 + 3300}]
set nring_y2 [expr {$n_diff_top + 1000}]

set mid_base [expr {$nring_y2 + 1000}]
for {set i 0} {$i < [llength $middle]} {incr i} {
    set mid_y([lindex $middle $i]) [expr {$mid_base + $i * $bus_pitch}]
}
set mid_y(SUMP) $mid_y(SUM)
set mid_y(SUMN) $mid_y(SUM)
for {set t 0} {$t < 13} {incr t} {
    set mid_y([lindex $p_nets $t]) [expr {$mid_base + ($i + $t) * $bus_pitch}]
    set mid_y([lindex $n_nets $t]) [expr {$mid_base + ($i + $t) * $bus_pitch}]
}
set mid_top [expr {$mid_base + ($i + 12) * $bus_pitch}]

set pring_y1 [expr {$mid_top + 1000}]
set p_diff_bottom [expr {$pring_y1 + 1000}]
set pring_y2 [expr {$p_diff_bottom + 3400}]
set p_base [expr {$pring_y2 + 1200}]
for {set i 0} {$i < [llength $p_gates]} {incr i} {
    set p_bus_y([lindex $p_gates $i]) [expr {$p_base + $i * $bus_pitch}]
}
if {$p_base + $i * $bus_pitch + 2000 > $ring_bottom - 1400} {
    error "switch rows reach the dummy ring"
}

proc contact_line {x y1 y2} {
    rect metal1 [expr {$x - 150}] $y1 [expr {$x + 150}] $y2
}

foreach slot $slot_list x $slot_xs offsets $slot_offsets {
    lassign $slot kind a b ngate pgate

    # nfet, diffusion tops aligned
    switch $kind {
        wide {
            put front_array_nfet_wide $x [expr {$n_diff_top - 1155}]
            set pad_bottom [expr {$n_diff_top - 2390}]
        }
        narrow {
            put front_array_nfet_narrow $x [expr {$n_diff_top - 655}]
            set pad_bottom [expr {$n_diff_top - 1390}]
        }
        tgate {
            put front_array_nfet_tgate $x [expr {$n_diff_top - 655}]
            set pad_bottom [expr {$n_diff_top - 1390}]
        }
    }
    contact_line $x [expr {$n_bus_y($ngate) - 300}] [expr {$pad_bottom + 100}]
    via via1 260 $x $n_bus_y($ngate)
    lappend bus_x($ngate,n) $x

    # Channel terminals up through the middle buses
    if {$kind eq "tgate"} {
        put front_array_pfet_tgate $x [expr {$p_diff_bottom + 1180}]
        set line_top [expr {$p_diff_bottom + 200}]
        set pad_top [expr {$p_diff_bottom + 2435}]
        contact_line $x [expr {$pad_top - 100}] [expr {$p_bus_y($pgate) + 300}]
        via via1 260 $x $p_bus_y($pgate)
        lappend bus_x($pgate,p) $x
    } else {
        set line_top [expr {$mid_top + 300}]
    }
    foreach net [list $a $b] dx $offsets {
        set lx [expr {$x + $dx}]
        contact_line $lx [expr {$n_diff_top - 200}] $line_top
        via via1 260 $lx $mid_y($net)
        lappend bus_x($net,m) $lx
    }
}

# Guard rings: substrate taps round the nfets, n-well taps round the pfets
set ring_x1 [expr {[lindex $slot_xs 0] - 1400}]
set ring_x2 [expr {[lindex $slot_xs end] + 1400}]
set ring_width [expr {$ring_x2 - $ring_x1}]
set ptap [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub
    viagl 100 viagr 100 full_metal 1}]
place [expr {($ring_x1 + $ring_x2) / 2}] [expr {($nring_y1 + $nring_y2) / 2}]
sky130::guard_ring [expr {$ring_width / 1000.0}] [expr {($nring_y2 - $nring_y1) / 1000.0}] $ptap
set ntap [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell
    viagl 100 viagr 100 full_metal 1}]
place [expr {($ring_x1 + $ring_x2) / 2}] [expr {($pring_y1 + $pring_y2) / 2}]
sky130::guard_ring [expr {$ring_width / 1000.0}] [expr {($pring_y2 - $pring_y1) / 1000.0}] $ntap
rect nwell [expr {$ring_x1 - 600}] [expr {$pring_y1 - 600}] [expr {$ring_x2 + 600}] [expr {$pring_y2 + 600}]

# Substrate ring to the VSSA bus
contact_line $ring_x1 $nring_y1 [expr {$mid_y(VSSA) + 300}]
via via1 260 $ring_x1 $mid_y(VSSA)
lappend bus_x(VSSA,m) $ring_x1

# Offset bits reach both gate bus groups through metal3 in the gap
set link_x [expr {$center_x - 3900}]
foreach net {OX0 OX1 OX2 OX3 OX4 OX5 OXB0 OXB1 OXB2 OXB3 OXB4 OXB5} {
    rect metal3 [expr {$link_x - 170}] [expr {$n_bus_y($net) - 300}] \
        [expr {$link_x + 170}] [expr {$p_bus_y($net) + 300}]
    via via2 280 $link_x $n_bus_y($net)
    via via2 280 $link_x $p_bus_y($net)
    lappend bus_x($net,n) $link_x
    lappend bus_x($net,p) $link_x
    incr link_x 700
}

# Trunks down from the array to their middle buses
foreach group [concat $p_groups $n_groups VSSA_P VSSA_N SUMP SUMN] {
    set net [group_net $group]
    set x $trunk_x($group)
    set yb $mid_y($net)
    set yt [lindex [lsort -integer $trunk_top($group)] end]
    if {$group in {SUMP SUMN}} {
        set half 700
        set yt [expr {$yt + 700}]
    } else {
        set half 240
        set yt [expr {$yt + 240}]
    }
    rect metal4 [expr {$x - $half}] [expr {$yb - 250}] [expr {$x + $half}] $yt
    rect metal3 [expr {$x - 250}] [expr {$yb - 250}] [expr {$x + 250}] [expr {$yb + 250}]
    via via3 320 $x $yb
    via via2 280 $x $yb
    lappend bus_x($net,m) $x
}

# Dummy ring down to the VSSA bus
set x [expr {[column_x 0] + 2560}]
rect metal4 [expr {$x - 150}] $mid_y(VSSA) [expr {$x + 150}] $ring_bottom
rect metal4 [expr {$x - 250}] [expr {$mid_y(VSSA) - 250}] [expr {$x + 250}] [expr {$mid_y(VSSA) + 250}]
rect metal3 [expr {$x - 250}] [expr {$mid_y(VSSA) - 250}] [expr {$x + 250}] [expr {$mid_y(VSSA) + 250}]
via via3 320 $x $mid_y(VSSA)
via via2 280 $x $mid_y(VSSA)
lappend bus_x(VSSA,m) $x

# Buses span their contacts
foreach key [array names bus_x] {
    lassign [split $key ,] net group
    switch $group {
        n { set yy $n_bus_y($net) }
        p { set yy $p_bus_y($net) }
        m { set yy $mid_y($net) }
    }
    set xs [lsort -integer $bus_x($key)]
    set x1 [expr {[lindex $xs 0] - 400}]
    set x2 [expr {[lindex $xs end] + 400}]
    rect metal2 $x1 [expr {$yy - 150}] $x2 [expr {$yy + 150}]
    set bus_left($net,$group) $x1
}

# Port labels on metal
foreach net {AINP AINN OUTP OUTN SUMP SUMN VR2 VREFN VTF S2 S4 S8 S16 S32 S64 VSSA} {
    set x $bus_left($net,m)
    port_label $net metal2 $x [expr {$mid_y($net) - 150}] [expr {$x + 300}] [expr {$mid_y($net) + 150}]
}
foreach net {TRK TOP AMPF U1H U1HB U1L U1LB U2H U2HB U2L U2LB U3H U3HB U3L U3LB} {
    set x $bus_left($net,n)
    port_label $net metal2 $x [expr {$n_bus_y($net) - 150}] [expr {$x + 300}] [expr {$n_bus_y($net) + 150}]
}
foreach net {TRKB TOPB AMPFB OX0 OX1 OX2 OX3 OX4 OX5 OXB0 OXB1 OXB2 OXB3 OXB4 OXB5} {
    set x $bus_left($net,p)
    port_label $net metal2 $x [expr {$p_bus_y($net) - 150}] [expr {$x + 300}] [expr {$p_bus_y($net) + 150}]
}
port_label VDDA metal1 [expr {$ring_x1 - 100}] [expr {$pring_y1 + 500}] [expr {$ring_x1 + 100}] [expr {$pring_y2 - 500}]

# Write the cell
select top cell
puts "front_array: bounding box [box values]"
save front_array
gds write front_array.gds
quit -noprompt
