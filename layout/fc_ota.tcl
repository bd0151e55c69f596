# Folded-cascode OTA layout

drc off
snap internal
cellname create fc_ota
load fc_ota
box values 0 0 0 0

# Units
proc u {x} { return [expr {round($x * 200.0)}] }

proc paint_box {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# Vias with the metal around them that both decks ask for
proc via_at {layer x y} {
    switch $layer {
        via1 { set half 0.13; set pad 0.17; set metals {metal1 metal2} }
        via2 { set half 0.14; set pad 0.19; set metals {metal2 metal3} }
        via3 { set half 0.16; set pad 0.2; set metals {metal3 metal4} }
    }
    foreach metal $metals {
        paint_box $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# getcell lands a cell 53 internal units off the box, so each one is moved where it belongs
proc place_exactly {x y} {
    set placed [box values]
    move e [expr {$x - [lindex $placed 0]}]i
    move n [expr {$y - [lindex $placed 1]}]i
}

# Device geometry
# Each generated cell is saved and read back for its contact and guard ring positions, and
# Magic's own box gives its outline.
proc device_cell {type w l} {
    global geometry
    set key "$type/$w/$l"
    if {[info exists geometry($key)]} { return $key }
    set name [magic::gencell_makecell sky130::$type w $w l $l nf 1 guard 1 topc 0 botc 1 full_metal 1 viagl 100]
    load $name
    select top cell
    set bbox [box values]
    save $name
    load fc_ota
    set contacts {}
    set ring {1e9 1e9 -1e9 -1e9}
    set layer ""
    set file [open $name.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line all layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line all x0 y0 x1 y1]} { continue }
        if {$layer eq "viali"} { lappend contacts [list $x0 $y0 $x1 $y1] }
        if {$layer eq "psubdiffcont" || $layer eq "nsubdiffcont"} {
            set ring [list [expr {min([lindex $ring 0], $x0)}] [expr {min([lindex $ring 1], $y0)}] \
                          [expr {max([lindex $ring 2], $x1)}] [expr {max([lindex $ring 3], $y1)}]]
        }
    }
    close $file

    # Gate contact is the lowest, source left and drain right, leaving out the guard ring's
    set inner {}
    foreach contact $contacts {
        if {[lindex $contact 0] > [lindex $ring 0] + 40 && [lindex $contact 2] < [lindex $ring 2] - 40} {
            lappend inner $contact
        }
    }
    set contacts [lsort -real -index 1 $inner]
    set gate [lindex $contacts 0]
    set sides [lsort -real -index 0 [lrange $contacts 1 end]]
    set geometry($key) [dict create name $name gate $gate source [lindex $sides 0] \
        drain [lindex $sides end] ring $ring outer $bbox]
    return $key
}

proc g {key item} {
    global geometry
    set values {}
    foreach v [dict get $geometry($key) $item] { lappend values [expr {$v / 200.0}] }
    return $values
}

# Rows of devices
# Each entry: instance, device, w, l, source, gate, drain. Guard rings of equal height abut and
# share one tie to the row's bulk net. The switch rows keep their rings apart, and the PMOS one
# gets one n-well over the whole row, which carries the tie to every ring.
set rows {}

set units {}
foreach name {T1 T2 T3 T4 T5 R1 R2 D1 SP1 SN1 SN2 SP2 SP3 SN3 D2 R3 R4 T6 T7 T8 T9 T10} {
    switch -glob $name {
        T* { set drain ptail }
        R* { set drain prep }
        D* { set drain pdiode }
        SP* { set drain topp }
        SN* { set drain topn }
    }
    lappend units [list XMP$name sky130_fd_pr__pfet_01v8 6 3 VDDA IBIAS $drain]
}
lappend rows [list units VDDA $units]

set cascodes {}
foreach name {TC1 TC2 TC3 TC4 TC5 RC1 RC2 DC1 CP1 CN1 CN2 CP2 CP3 CN3 DC2 RC3 RC4 TC6 TC7 TC8 TC9 TC10} {
    switch -glob $name {
        TC* { set nets {ptail tail} }
        RC* { set nets {prep vbref} }
        DC* { set nets {pdiode IBIAS} }
        CP* { set nets {topp OUTP} }
        CN* { set nets {topn OUTN} }
    }
    lappend cascodes [list XMP$name sky130_fd_pr__pfet_01v8 4 1 [lindex $nets 0] vbpc [lindex $nets 1]]
}
lappend rows [list cascodes VDDA $cascodes]

lappend rows [list pmisc VDDA {
    {XMPB2 sky130_fd_pr__pfet_01v8 3 3 VDDA IBIAS vbnc2}
    {XMPB3 sky130_fd_pr__pfet_01v8 0.42 6 VDDA vbpc vbpc}
    {XMINVP sky130_fd_pr__pfet_01v8 1 0.15 VDDA AMP ampb}
    {XMSHP sky130_fd_pr__pfet_01v8_lvt 1 0.35 OUTP AMP OUTN}
    {XMRPP sky130_fd_pr__pfet_01v8_lvt 1 0.35 VCMREF AMP OUTP}
    {XMRNP sky130_fd_pr__pfet_01v8_lvt 1 0.35 VCMREF AMP OUTN}
}]

set pair {}
foreach side {P N N P N P P N} index {1 1 2 2 3 3 4 4} {
    if {$side eq "P"} { set nets {INP foldn} } else { set nets {INN foldp} }
    lappend pair [list XMI$side$index sky130_fd_pr__pfet_01v8_lvt 40 1 tail [lindex $nets 0] [lindex $nets 1]]
}
lappend rows [list pair tail $pair]

set sinks {}
foreach name {R1 P1 N1 N2 P2 P3 N3 N4 P4 R2} {
    set gate vbref
    if {$name eq "P4" || $name eq "N4"} { set gate ctrl }
    switch -glob $name {
        R* { set instance XMNR[string index $name 1]; set drain frep }
        P* { set instance XMNSP[string index $name 1]; set drain foldp }
        N* { set instance XMNSN[string index $name 1]; set drain foldn }
    }
    lappend sinks [list $instance sky130_fd_pr__nfet_01v8 5 5 VSSA $gate $drain]
}
lappend rows [list sinks VSSA $sinks]

set ncascodes {}
foreach name {RO1 RO2 CP1 CN1 CN2 CP2 CP3 CN3 RO3 RO4} {
    switch -glob $name {
        RO* { set nets {frep vbref} }
        CP* { set nets {foldp OUTP} }
        CN* { set nets {foldn OUTN} }
    }
    lappend ncascodes [list XMN$name sky130_fd_pr__nfet_01v8 4 1 [lindex $nets 0] vbnc2 [lindex $nets 1]]
}
lappend rows [list ncascodes VSSA $ncascodes]

lappend rows [list nmisc VSSA {
    {XMNB2 sky130_fd_pr__nfet_01v8 0.42 8 VSSA vbnc2 vbnc2}
    {XMNB3 sky130_fd_pr__nfet_01v8 0.42 7.5 VSSA vbnc2 vbpc}
    {XMSTART sky130_fd_pr__nfet_01v8 0.42 4 VSSA vbpc IBIAS}
    {XMINVN sky130_fd_pr__nfet_01v8 0.65 0.15 VSSA AMP ampb}
    {XMSHN sky130_fd_pr__nfet_01v8_lvt 1 0.15 OUTP ampb OUTN}
    {XMRPN sky130_fd_pr__nfet_01v8_lvt 1 0.15 VCMREF ampb OUTP}
    {XMRNN sky130_fd_pr__nfet_01v8_lvt 1 0.15 VCMREF ampb OUTN}
    {XMCTL sky130_fd_pr__nfet_01v8_lvt 0.84 0.15 vbref ampb ctrl}
    {XMCTD sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 ctrl AMP ctrl}
}]

# Track lists
# Sources and drains leave upwards to the channel above their row, gates downwards to the one
# below, each net on its own metal3 track.
proc add_net {listname net} {
    upvar $listname nets
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}

set pitch 0.9
set y 0.0
set placed {}
set channels {}
foreach row $rows {
    lassign $row rowname bulk devices
    set down {}
    set up [list $bulk]
    set height 0.0
    foreach device $devices {
        lassign $device instance type w l source gate drain
        set key [device_cell $type $w $l]
        lassign [g $key ring] rx0 ry0 rx1 ry1
        set height [expr {max($height, $ry1 - $ry0)}]
        add_net down $gate
        add_net up $source
        add_net up $drain
    }

    # Gate channel, then the row
    set downy {}
    for {set i 0} {$i < [llength $down]} {incr i} {
        lappend downy [expr {$y + 1.0 + $i * $pitch}]
    }
    set bottom [expr {$y + 2.0 + [llength $down] * $pitch}]
    set x 0.0
    set first ""
    foreach device $devices {
        lassign $device instance type w l source gate drain
        set key [device_cell $type $w $l]
        lassign [g $key ring] rx0 ry0 rx1 ry1
        lassign [g $key outer] ox0 oy0 ox1 oy1
        set dx [expr {$x - $rx0}]
        set dy [expr {$bottom - $ry0}]
        box values [u [expr {$ox0 + $dx}]] [u [expr {$oy0 + $dy}]] [u [expr {$ox0 + $dx}]] [u [expr {$oy0 + $dy}]]
        getcell [dict get $geometry($key) name]
        place_exactly [u [expr {$ox0 + $dx}]] [u [expr {$oy0 + $dy}]]
        identify $instance
        lappend placed [list $instance $key $dx $dy $source $gate $drain]
        if {$first eq ""} { set first [list [expr {$rx0 + $dx}] [expr {$ry0 + $dy}] [expr {$ry1 + $dy}]] }
        if {$rowname eq "nmisc" || $rowname eq "pmisc"} {
            set x [expr {$x + ($rx1 - $rx0) + 0.6}]
        } else {
            set x [expr {$x + ($rx1 - $rx0) - 0.17}]
        }
    }
    set top [expr {$bottom + $height}]
    if {$rowname eq "pmisc"} {
        paint_box nwell -0.5 [expr {$bottom - 0.5}] [expr {$x + 0.5}] [expr {$top + 0.5}]
    }

    # Channel above
    set upy {}
    for {set i 0} {$i < [llength $up]} {incr i} {
        lappend upy [expr {$top + 1.0 + $i * $pitch}]
    }
    lappend channels [list $rowname $down $downy $up $upy $first $placed]
    set placed {}
    set y [expr {$top + 2.0 + [llength $up] * $pitch}]
}
set rows_top $y

# Sense capacitors
proc cap_cell {} {
    global capcell capouter
    set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.4 l 2.4]
    load $capcell
    select top cell
    set capouter [box values]
    load fc_ota
}
cap_cell
set yA [expr {$rows_top + 3.0}]
set yB [expr {$yA + 4.5}]
set capx {}
for {set i 0} {$i < 8} {incr i} {
    set xc [expr {3.0 + $i * 5.5}]
    lappend capx $xc
    foreach yc [list $yA $yB] side {P N} {
        set ox [expr {[lindex $capouter 0] / 200.0 + $xc}]
        set oy [expr {[lindex $capouter 1] / 200.0 + $yc}]
        box values [u $ox] [u $oy] [u $ox] [u $oy]
        getcell $capcell
        place_exactly [u $ox] [u $oy]
        identify XCS$side$i
    }
}

# Spines
# Every net has a vertical metal4 spine right of the rows. OUTP, ctrl and OUTN come first and
# run up to the capacitors, so their straps cross no other spine. The ctrl spine stands between
# the two output spines because any coupling that favours one output turns the residue into
# common-mode error.
set netorder {OUTP ctrl OUTN}
foreach channel $channels {
    lassign $channel rowname down downy up upy
    foreach net [concat $down $up] { add_net netorder $net }
}
set width 0.0
foreach channel $channels {
    foreach device [lindex $channel 6] {
        lassign $device instance key dx
        lassign [g $key ring] rx0 ry0 rx1 ry1
        set width [expr {max($width, $rx1 + $dx)}]
    }
}
set spine0 [expr {max($width, 8 * 5.5 + 3.0) + 4.0}]
foreach net $netorder {
    set spinex($net) [expr {$spine0 + [lsearch -exact $netorder $net] * 1.2}]
    set spinelow($net) 1e9
    set spinehigh($net) -1e9
}

proc track {net y xleft} {
    global spinex spinelow spinehigh
    paint_box metal3 $xleft [expr {$y - 0.2}] [expr {$spinex($net) + 0.3}] [expr {$y + 0.2}]
    via_at via3 $spinex($net) $y
    set spinelow($net) [expr {min($spinelow($net), $y)}]
    set spinehigh($net) [expr {max($spinehigh($net), $y)}]
}

proc riser {x y0 y1} {
    paint_box metal2 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
}

# Device wiring
foreach channel $channels {
    lassign $channel rowname down downy up upy first devices
    array unset xleft
    foreach device $devices {
        lassign $device instance key dx dy source gate drain

        # Gate down to its track
        lassign [g $key gate] x0 y0 x1 y1
        set gx [expr {($x0 + $x1) / 2 + $dx}]
        set gy [expr {($y0 + $y1) / 2 + $dy - 0.1}]
        set ty [lindex $downy [lsearch -exact $down $gate]]
        via_at via1 $gx $gy
        riser $gx $gy $ty
        via_at via2 $gx $ty
        lappend xleft($gate) $gx

        # Source and drain up to theirs
        foreach side {source drain} net [list $source $drain] {
            lassign [g $key $side] x0 y0 x1 y1
            set shift [expr {$side eq "source" ? -0.1 : 0.1}]
            set sx [expr {($x0 + $x1) / 2 + $dx + $shift}]
            set sy [expr {$y1 + $dy + 0.09}]
            set ty [lindex $upy [lsearch -exact $up $net]]
            via_at via1 $sx $sy
            riser $sx $sy $ty
            via_at via2 $sx $ty
            lappend xleft($net) $sx
        }
    }

    # Guard ring tie at the left end of the row
    lassign $first rx ry0 ry1
    set bulk [lindex $up 0]
    set mid [expr {($ry0 + $ry1) / 2}]
    set tx [expr {$rx - 0.05}]
    via_at via1 $tx $mid
    riser $tx $mid [lindex $upy 0]
    via_at via2 $tx [lindex $upy 0]
    lappend xleft($bulk) $tx

    foreach net $down y $downy { track $net $y [expr {[tcl::mathfunc::min {*}$xleft($net)] - 0.2}] }
    foreach net $up y $upy { track $net $y [expr {[tcl::mathfunc::min {*}$xleft($net)] - 0.2}] }

}

# Capacitor wiring
# The bottom plates (ctrl) join in metal3 between the two rows of capacitors, the top plates
# (OUTP below, OUTN above) in metal4.
set capleft [expr {[lindex $capx 0] - 2.13}]
set ymid [expr {($yA + $yB) / 2}]
paint_box metal3 $capleft [expr {$yA + 1.2}] [expr {$spinex(ctrl) + 0.3}] [expr {$yB - 1.2}]
via_at via3 $spinex(ctrl) $ymid
set spinehigh(ctrl) [expr {max($spinehigh(ctrl), $ymid)}]
foreach xc $capx {
    paint_box metal4 [expr {$xc - 1.2}] [expr {$yA - 2.2}] [expr {$xc - 0.4}] [expr {$yA - 0.6}]
    paint_box metal4 [expr {$xc - 1.2}] [expr {$yB + 0.6}] [expr {$xc - 0.4}] [expr {$yB + 2.2}]
}
paint_box metal4 $capleft [expr {$yA - 2.2}] [expr {$spinex(OUTP) + 0.3}] [expr {$yA - 1.8}]
set spinehigh(OUTP) [expr {$yA - 1.8}]
paint_box metal4 $capleft [expr {$yB + 1.8}] [expr {$spinex(OUTN) + 0.3}] [expr {$yB + 2.2}]
set spinehigh(OUTN) [expr {$yB + 2.2}]

# Spines and labels
set ports {INP INN OUTP OUTN VCMREF IBIAS AMP VDDA VSSA}
foreach net $netorder {
    set x $spinex($net)
    paint_box metal4 [expr {$x - 0.3}] [expr {$spinelow($net) - 0.3}] [expr {$x + 0.3}] [expr {$spinehigh($net) + 0.3}]
    box values [u [expr {$x - 0.3}]] [u [expr {$spinelow($net) - 0.3}]] [u [expr {$x + 0.3}]] [u [expr {$spinelow($net) + 0.3}]]
    label $net c metal4
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# Write the GDS
select top cell
save fc_ota
gds write fc_ota.gds
quit -noprompt
