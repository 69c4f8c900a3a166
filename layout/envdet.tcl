# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/envdet.tcl
# Sizes and nets come from the schematic netlist, so a size change needs no edit here.

set netlist build/netlist/envdet.spice
set out build/layout
file mkdir $out

# FLOORPLAN
# From the bottom: the capacitor array, a channel, a band of the gate resistors either
# side of the follower tubs, a second channel, and a row of the sinks, the gate bias tub
# and the start-up devices. Signal devices lie left of x = 0 and replica devices right
# of it, except the follower units, which form one common-centroid row of tubs.
set caps {C5 C2 C1 C3 C4 C6}
set resistors {{R1 R2} {R3 R4}}   ;# signal and replica pair, each from the outside in
set tubs {DUMMY M3A M5A M5B M3B DUMMY}
set sinks {DUMMY M4 M2 M6 DUMMY}
set bias_tub M1
set boost {M8 M7}
set boost_cap C7

# Tracks of each channel from the bottom. Stubs from the band drop to the lower channel,
# except those on vdda, which rise to the lowest track of the upper one, where they meet
# no stub that the top row drops. A dash leaves a track empty: the carrier on gate_p
# would otherwise couple to its neighbour, which the hold capacitors ground at 13.56 MHz,
# and lose about 3 % of the detected level.
set channels {
    {vssa gate_n det_n ib_env det_p - gate_p}
    {vdda vssa det_p det_n ib_env mirror kick}
}
# Nets on both channels climb on metal4 trunks in the gaps between tubs (gap 0 lies
# right of the first tub).
set trunk_gaps {vssa 0 det_p 1 det_n 3 ib_env 4}
set port_order {vdda vssa rf_in ib_env det_p det_n}
set res_fingers 20       ;# even, so that both ends of a resistor face the channel

# GEOMETRY
set tub_margin 2.0       ;# device ring to the deep n-well edge
set tub_gap 7.0          ;# between deep n-wells (dnwell.3 asks 6.3)
set side_gap 3.0         ;# from a tub's n-well ring to its neighbours
set cap_gap 3.5          ;# clears the bottom contact strip beside each plate
set mim_clearance 1.5    ;# from a top plate to metal3 of other nets (capm.11 asks 1.34)
set plate_grow 1.0
set row_gap 0.8          ;# row to the first track and last track to the next row
set track_pitch 0.9
set track_width 0.4
set trunk_width 0.4
set lead_width 1.0
set ring_vias 80         ;# contacts to metal1 along a ring side, in percent
set rf_lead 4.0          ;# rf_in lead below the array, between its vssa guards
# Magic counts metal4 over a bottom plate as wiring even where the top plate lies
# between, so the top contacts are cut to narrow stripes.
set contact_coverage 10

# NETLIST
proc read_netlist {path} {
    set devices [dict create]
    set text [read [set handle [open $path]]]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        set index [lsearch -regexp $words {^sky130_fd_pr__}]
        set params [dict create w 0 nf 1]
        foreach word [lrange $words [expr {$index + 1}] end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set params [string tolower $key] $value }
        }
        dict set devices $name [dict create nets [lrange $words 0 [expr {$index - 1}]] \
            model [lindex $words $index] w [dict get $params w] l [dict get $params l] nf [dict get $params nf]]
    }
    return $devices
}
set devices [read_netlist $netlist]
cd $out

proc um {value} { return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um" }

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    square via1 $x $y 0.26
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc bounds {list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $list {
        lassign $rect a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shift {rect dx dy} {
    lassign $rect a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# PROTOTYPES
# Each kind of device is drawn once by the kit's generator into a scratch cell, whose
# .mag file gives the contacts and the ring that the wiring needs.

proc mag_rects {path} {
    set rects [dict create]
    set layer ""
    foreach line [split [read [set handle [open $path]]] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set rects bbox [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $rects
}

# The ring's metal1 on its lower and upper sides, from the generator's contact rows.
proc ring_metal {rects} {
    set sides [lsort -real -index 1 [lmap rect [dict get $rects psubdiffcont] {
        expr {[lindex $rect 2] - [lindex $rect 0] > 1.0 ? $rect : [continue]}}]]
    lassign [lindex $sides 0] - b1 - b2
    lassign [lindex $sides end] - t1 - t2
    return [list [expr {$b1 - 0.03}] [expr {$b2 + 0.03}] [expr {$t1 - 0.03}] [expr {$t2 + 0.03}]]
}

proc draw_prototype {name model params} {
    load $name
    box 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    save $name
}

set prototypes [dict create]
proc mos_prototype {model w l nf} {
    global prototypes ring_vias
    set key "$model $w $l $nf"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set name [string map {sky130_fd_pr__ "" . p} "envdet_${model}_w${w}_l${l}_nf$nf"]
    draw_prototype $name $model [list w $w l $l nf $nf m 1 guard 1 topc 0 botc 1 \
        viagt $ring_vias viagb $ring_vias viagl 0 viagr 0]
    load envdet_build
    set rects [mag_rects $name.mag]
    set shape [dict create cell $name ring [dict get $rects bbox] \
        stripes [lsort -real -index 0 [dict get $rects ndiffc]] \
        pads [lsort -real -index 0 [dict get $rects polycont]] ring_metal [ring_metal $rects]]
    dict set prototypes $key $shape
    return $shape
}

# A serpentine's finger length is trimmed until Magic extracts the unit at the
# schematic's length, because each bend is counted short of its drawn length.
proc extracted_length {name} {
    extract all
    ext2spice lvs
    ext2spice -o $name.spice
    set text [read [set handle [open $name.spice]]]
    close $handle
    file delete $name.ext $name.spice
    if {![regexp {l=([0-9.]+)} $text -> length]} { error "$name: no resistor extracted" }
    return $length
}

proc res_prototype {model length fingers} {
    global prototypes ring_vias
    set key "$model $length $fingers"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set finger [format %.2f [expr {double($length) / $fingers}]]
    for {set pass 0} {$pass < 4} {incr pass} {
        set name [string map {sky130_fd_pr__ "" . p} "envdet_${model}_l${finger}_x$fingers"]
        draw_prototype $name $model [list l $finger nx $fingers snake 1 guard 1 \
            viagb $ring_vias viagt 0 viagl 0 viagr 0]
        set drawn [extracted_length $name]
        set error [expr {$length - $drawn}]
        if {abs($error) < 0.5 * $fingers * 0.01} break
        set finger [format %.2f [expr {$finger + $error / $fingers}]]
    }
    load envdet_build
    set rects [mag_rects $name.mag]
    set shape [dict create cell $name ring [dict get $rects bbox] \
        heads [lsort -real -index 0 [dict get $rects xpolycontact]] ring_metal [ring_metal $rects]]
    dict set prototypes $key $shape
    return $shape
}

proc cap_prototype {model w l coverage} {
    global prototypes
    set key "$model $w $l $coverage"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set name [string map {sky130_fd_pr__ "" . p} "envdet_${model}_w${w}_l${l}_c$coverage"]
    draw_prototype $name $model [list w $w l $l nf 1 m 1 ccov $coverage]
    load envdet_build
    set rects [mag_rects $name.mag]
    set strip [lsort -real -index 0 [dict get $rects via3]]
    set shape [dict create cell $name plate [bounds [dict get $rects mimcap]] metal3 [bounds [dict get $rects metal3]] \
        contact [bounds [dict get $rects mimcapcontact]] strip [bounds $strip]]
    dict set prototypes $key $shape
    return $shape
}

# Dummies take the size of the device they stand beside, with every terminal on the body.
proc device_info {name like body} {
    global devices
    set device [dict get $devices [expr {$name eq "DUMMY" ? $like : $name}]]
    set nf [dict get $device nf]
    set nets [expr {$name eq "DUMMY" ? [list $body $body $body $body] : [dict get $device nets]}]
    return [list [dict get $device model] [format %g [expr {[dict get $device w] / $nf}]] \
        [dict get $device l] $nf $nets]
}

proc mos_shape {name like} {
    lassign [device_info $name $like vssa] model w l nf
    return [mos_prototype $model $w $l $nf]
}

proc ring_size {shape} {
    lassign [dict get $shape ring] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# STUBS
# A stub carries a terminal to its net's track: {net x y channel layer}, on metal2 from
# a via1, or on metal4 from a capacitor's plate.
set stubs {}
proc add_stub {net x y channel {layer metal2}} {
    global stubs
    lappend stubs [list $net $x $y $channel $layer]
}

# Draws a transistor with its ring's lower left corner at x, y and the gate contacts on
# the ring's lower side. Stripes alternate source and drain from the left, or from the
# right when mirrored. Stripes on the body join the ring's upper side, and also take a
# stub where the body is a signal. Other terminals take stubs to the channel below, or
# above for the nets in up.
proc draw_mos {name like body x y mirror below above up} {
    lassign [device_info $name $like $body] model w l nf nets
    set shape [mos_prototype $model $w $l $nf]
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $rx1}]
    set dy [expr {$y - $ry1}]
    getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
    lassign [dict get $shape ring_metal] b1 b2 t1 t2
    lassign $nets drain gate source
    set signal_body [expr {$name ne "DUMMY" && $body ne "vssa"}]

    set stripes [dict get $shape stripes]
    set count [llength $stripes]
    set index 0
    foreach stripe $stripes {
        lassign [shift $stripe $dx $dy] a b c d
        set sx [expr {($a + $c) / 2.0}]
        set place [expr {$mirror ? $count - 1 - $index : $index}]
        set net [expr {$place % 2 ? $drain : $source}]
        incr index
        if {$net eq $body} {
            paint_box metal1 [expr {$sx - 0.115}] [expr {$d + 0.06}] [expr {$sx + 0.115}] [expr {$t1 + $dy}]
            if {!$signal_body} continue
        }
        set rise [expr {$net in $up}]
        set vy [expr {$rise ? $d - 0.24 : $b + 0.24}]
        square via1 $sx $vy 0.26
        paint_box metal1 [expr {$sx - 0.13}] [expr {$vy - 0.215}] [expr {$sx + 0.13}] [expr {$vy + 0.215}]
        paint_box metal2 [expr {$sx - 0.13}] [expr {$vy - 0.215}] [expr {$sx + 0.13}] [expr {$vy + 0.215}]
        add_stub $net $sx $vy [expr {$rise ? $above : $below}]
    }

    # One metal1 bar over the gate contacts, tied to the ring on a dummy.
    lassign [shift [bounds [dict get $shape pads]] $dx $dy] a b c d
    set gx [expr {($a + $c) / 2.0}]
    set gy [expr {($b + $d) / 2.0}]
    paint_box metal1 [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]
    if {$gate eq $body} {
        paint_box metal1 [expr {$gx - 0.15}] [expr {$b2 + $dy}] [expr {$gx + 0.15}] $gy
    } else {
        via1_at $gx $gy
        add_stub $gate $gx $gy [expr {$gate in $up ? $above : $below}]
    }

    # Metal1 along both ring sides, merging with the neighbours' rings.
    paint_box metal1 $x [expr {$b1 + $dy}] [expr {$x + $rx2 - $rx1}] [expr {$b2 + $dy}]
    paint_box metal1 $x [expr {$t1 + $dy}] [expr {$x + $rx2 - $rx1}] [expr {$t2 + $dy}]
    return [list $x $y [expr {$x + $rx2 - $rx1}] [expr {$y + $ry2 - $ry1}]]
}

# Devices edge to edge from x, so that neighbouring guard rings overlap. Returns the
# rings' bounds.
proc place_row {names like body x y below above up} {
    set boxes {}
    set half [expr {[llength $names] / 2.0}]
    set index 0
    foreach name $names {
        set ring [draw_mos $name $like $body $x $y [expr {$index >= $half}] $below $above $up]
        lappend boxes $ring
        set x [lindex $ring 2]
        incr index
    }
    return [bounds $boxes]
}

# Ties merged guard rings at an outer lower corner by a short metal1 jog.
proc ring_tie {net x y side channel} {
    square viali $x $y 0.17
    set jx [expr {$x + $side * 1.0}]
    paint_box metal1 [expr {$x - $side * 0.145}] [expr {$y - 0.145}] $jx [expr {$y + 0.145}]
    via1_at $jx $y
    add_stub $net $jx $y $channel
}

# A device in its own p-well and deep n-well, with the box's lower left corner at x, y.
# The n-well ring is tied to vdda near its left end, on its upper or lower side, and a
# dummy's p-well ring to vssa at the middle of its lower side.
proc draw_tub {name like body x y below above up tie_side} {
    global tub_margin
    set ring [draw_mos $name $like $body [expr {$x + $tub_margin}] [expr {$y + $tub_margin}] 0 $below $above $up]
    lassign $ring x1 y1 x2 y2
    set well [list $x $y [expr {$x2 + $tub_margin}] [expr {$y2 + $tub_margin}]]
    box [um $x] [um $y] [um [lindex $well 2]] [um [lindex $well 3]]
    sky130::deep_nwell_draw
    set tx [expr {$x + 1.0}]
    set top [expr {$tie_side eq "top"}]
    set ty [expr {$top ? [lindex $well 3] + 0.03 : $y - 0.03}]
    square viali $tx $ty 0.17
    via1_at $tx $ty
    add_stub vdda $tx $ty [expr {$top ? $above : $below}]
    if {$name eq "DUMMY"} {
        set shape [mos_shape $name $like]
        lassign [dict get $shape ring_metal] b1 b2
        set ty [expr {($b1 + $b2) / 2.0 + $y1 - [lindex [dict get $shape ring] 1]}]
        via1_at [expr {($x1 + $x2) / 2.0}] $ty
        add_stub $body [expr {($x1 + $x2) / 2.0}] $ty $below
    }
    return $well
}

# TRACKS
set tracks [dict create]
proc assign_tracks {channel y} {
    global tracks channels track_pitch row_gap
    set position [expr {$y + $row_gap}]
    foreach net [lindex $channels $channel] {
        if {$net ne "-"} { dict set tracks $channel $net $position }
        set position [expr {$position + $track_pitch}]
    }
    return [expr {$position - $track_pitch + $row_gap}]
}

# START
load envdet_build
box 0 0 0 0

# CAPACITOR ARRAY
# Plates share their lower edge at y = 0, centred on x = 0. The signal half is mirrored,
# so that each plate's bottom contact lies on the array's outer side, and that of C1's
# rf_in plate away from the replica half.
proc cap_shape {name coverage} {
    global devices
    set device [dict get $devices $name]
    return [cap_prototype [dict get $device model] [dict get $device w] [dict get $device l] $coverage]
}

set total [expr {-$cap_gap}]
foreach name $caps {
    lassign [dict get [cap_shape $name $contact_coverage] plate] x1 y1 x2 y2
    set total [expr {$total + $x2 - $x1 + $cap_gap}]
}
set x [expr {-$total / 2.0}]
set plates {}
set plate_top 0
foreach name $caps {
    set shape [cap_shape $name $contact_coverage]
    lassign [dict get $shape plate] x1 y1 x2 y2
    lassign [dict get $shape contact] c1 - c2
    lassign [dict get $shape metal3] m1 m2 m3 m4
    if {[llength $plates] < [llength $caps] / 2} {
        set ox [expr {$x + $x2}]
        getcell [dict get $shape cell] h child 0 0 parent [um $ox] [um [expr {-$y1}]]
        set contact_x [expr {$ox - ($c1 + $c2) / 2.0}]
        set metal3 [list [expr {$ox - $m3}] [expr {$m2 - $y1}] [expr {$ox - $m1}] [expr {$m4 - $y1}]]
    } else {
        set ox [expr {$x - $x1}]
        getcell [dict get $shape cell] child 0 0 parent [um $ox] [um [expr {-$y1}]]
        set contact_x [expr {$ox + ($c1 + $c2) / 2.0}]
        set metal3 [shift [dict get $shape metal3] $ox [expr {-$y1}]]
    }
    lappend plates [list $name [lindex [dict get $devices $name nets] 1] $metal3]
    add_stub [lindex [dict get $devices $name nets] 0] $contact_x [expr {$y2 - $y1 - 0.2}] 0 metal4
    set plate_top [expr {max($plate_top, $y2 - $y1)}]
    set x [expr {$x + $x2 - $x1 + $cap_gap}]
}
set floor [assign_tracks 0 [expr {$plate_top + $plate_grow}]]
set vssa_low [dict get $tracks 0 vssa]

# Bottom plates on vssa run on metal3 up to the lowest track, in one piece each side of
# C1. C1's plate on rf_in stays apart, and its lead leaves the array downwards between
# two guards on vssa, which keep it from the replica half.
set groups {}
set group {}
foreach plate $plates {
    lassign $plate name bottom metal3
    if {$bottom eq "vssa"} { lappend group $metal3; continue }
    if {$bottom ne "rf_in"} { error "$name: bottom plate on $bottom" }
    if {[llength $group]} { lappend groups [bounds $group] }
    set group {}
    set rf_plate $metal3
}
if {[llength $group]} { lappend groups [bounds $group] }
lassign $rf_plate rx1 ry1 rx2 ry2
set lead_x [expr {($rx1 + $rx2) / 2.0}]
set bottom_y [expr {$ry1 - $rf_lead}]
paint_box metal3 [expr {$lead_x - $lead_width}] $bottom_y [expr {$lead_x + $lead_width}] $ry1
foreach group $groups {
    lassign $group x1 y1 x2 y2
    set x1 [expr {$x1 > $lead_x ? max($x1 - $plate_grow, $rx2 + 0.5) : $x1 - $plate_grow}]
    set x2 [expr {$x2 < $lead_x ? min($x2 + $plate_grow, $rx1 - 0.5) : $x2 + $plate_grow}]
    paint_box metal3 $x1 [expr {$y1 - $plate_grow}] $x2 [expr {$vssa_low + $track_width / 2.0}]
    set side [expr {$x1 > $lead_x ? 1 : -1}]
    set inner [expr {$lead_x + $side * 2.0 * $lead_width}]
    set outer [expr {$inner + $side * $lead_width}]
    set edge [expr {$side > 0 ? $x1 : $x2}]
    paint_box metal3 $inner $bottom_y $outer [expr {$ry1 - $mim_clearance}]
    paint_box metal3 $inner $bottom_y $edge [expr {$bottom_y + $lead_width}]
    paint_box metal3 $edge $bottom_y [expr {$edge + $side * $lead_width}] [expr {$y1 - $plate_grow + 0.1}]
}
set rf_port [list $lead_x [expr {$bottom_y + 0.3}]]

# BAND
# Follower units and their dummies in tubs from the centre outwards, then each side's
# gate resistors, with their rings overlapping.
set band_y [expr {$floor + 0.5}]
set like [lsearch -inline -not $tubs DUMMY]
lassign [ring_size [mos_shape $like $like]] tub_w tub_h
set tub_w [expr {$tub_w + 2 * $tub_margin}]
set tub_h [expr {$tub_h + 2 * $tub_margin}]
set pitch [expr {$tub_w + $tub_gap}]
set count [llength $tubs]
set tub_boxes {}
set index 0
foreach name $tubs {
    set x [expr {($index - ($count - 1) / 2.0) * $pitch - $tub_w / 2.0}]
    set body [expr {$name eq "DUMMY" ? "vssa" : [lindex [dict get $devices $name nets] 3]}]
    lappend tub_boxes [draw_tub $name $like $body $x [expr {$band_y + 0.4}] 0 1 vdda top]
    incr index
}
set trunks [dict create]
dict for {net gap} $trunk_gaps {
    dict set trunks $net [expr {([lindex $tub_boxes $gap 2] + [lindex $tub_boxes [expr {$gap + 1}] 0]) / 2.0}]
}

set band_top [expr {$band_y + $tub_h + 0.8}]
foreach pair $resistors side {-1 1} {
    set edge [expr {$side < 0 ? [lindex $tub_boxes 0 0] : [lindex $tub_boxes end 2]}]
    set x [expr {$edge + $side * (0.4 + $side_gap)}]
    lassign $pair outer inner
    set inner_nets [lrange [dict get $devices $inner nets] 0 1]
    set link [lmap net [lrange [dict get $devices $outer nets] 0 1] {expr {$net in $inner_nets ? $net : [continue]}}]
    set link_heads {}
    foreach name [list $inner $outer] {
        set device [dict get $devices $name]
        set shape [res_prototype [dict get $device model] [dict get $device l] $res_fingers]
        lassign [dict get $shape ring] rx1 ry1 rx2 ry2
        if {$side < 0} { set x [expr {$x - ($rx2 - $rx1)}] }
        set dx [expr {$x - $rx1}]
        set dy [expr {$band_y - $ry1}]
        getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
        set band_top [expr {max($band_top, $ry2 + $dy)}]

        # The inner resistor's inboard end is the gate, and the ends that face each other
        # are the shared node, joined on metal1 across the rings.
        set nets [lrange [dict get $device nets] 0 1]
        set other [lindex $nets [expr {1 - [lsearch -exact $nets $link]}]]
        set ends [expr {$name eq $inner ? [list $other $link] : [list $link $other]}]
        if {$side < 0} { set ends [lreverse $ends] }
        foreach head [dict get $shape heads] net $ends {
            lassign [shift $head $dx $dy] a b c d
            set hx [expr {($a + $c) / 2.0}]
            set hy [expr {$b + 0.4}]
            square viali $hx $hy 0.17
            paint_box metal1 [expr {$hx - 0.13}] [expr {$hy - 0.2}] [expr {$hx + 0.13}] [expr {$hy + 0.2}]
            if {$net eq $link} {
                lappend link_heads $hx
                continue
            }
            square via1 $hx $hy 0.26
            paint_box metal2 [expr {$hx - 0.13}] [expr {$hy - 0.2}] [expr {$hx + 0.13}] [expr {$hy + 0.2}]
            add_stub $net $hx $hy 0
        }
        lassign [dict get $shape ring_metal] b1 b2
        set cx [expr {($rx1 + $rx2) / 2.0 + $dx}]
        via1_at $cx [expr {($b1 + $b2) / 2.0 + $dy}]
        add_stub vssa $cx [expr {($b1 + $b2) / 2.0 + $dy}] 0
        if {$side > 0} { set x [expr {$x + $rx2 - $rx1}] }
        set link_y $hy
    }
    paint_box metal1 [tcl::mathfunc::min {*}$link_heads] [expr {$link_y - 0.2}] [tcl::mathfunc::max {*}$link_heads] [expr {$link_y + 0.2}]
}
set floor [assign_tracks 1 [expr {$band_top + 0.5}]]

# TOP ROW
# Sinks centred over the follower tubs, then the gate bias tub and the start-up devices
# with their capacitor. Everything drops to the upper channel.
set row_y [expr {$floor + 0.5}]
set like [lsearch -inline -not $sinks DUMMY]
set width 0
foreach name $sinks { set width [expr {$width + [lindex [ring_size [mos_shape $name $like]] 0]}] }
lassign [place_row $sinks $like vssa [expr {-$width / 2.0}] $row_y 1 1 {}] x1 y1 x2 y2
ring_tie vssa $x1 $y1 -1 1
ring_tie vssa $x2 $y1 1 1

set x [expr {$x2 + $side_gap + 0.4}]
set body [lindex [dict get $devices $bias_tub nets] 3]
set well [draw_tub $bias_tub $bias_tub $body $x [expr {$row_y + 0.4}] 1 1 {} bottom]

set x [expr {[lindex $well 2] + 0.4 + $side_gap}]
lassign [place_row $boost {} vssa $x $row_y 1 1 {}] x1 y1 x2 y2
ring_tie vssa $x1 $y1 -1 1
ring_tie vssa $x2 $y1 1 1

# The start-up capacitor sits clear of the channel's last track, and its leads drop on
# metal4, the bottom plate's from the kit's contact strip.
set shape [cap_shape $boost_cap 100]
lassign [dict get $shape metal3] mx1
lassign [dict get $shape plate] - py1
set dx [expr {$x2 + $side_gap - $mx1}]
set dy [expr {$floor - $row_gap + $track_width / 2.0 + $mim_clearance - $py1}]
getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
lassign [dict get $devices $boost_cap nets] top bottom
lassign [shift [dict get $shape contact] $dx $dy] a b c d
add_stub $top [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] 1 metal4
lassign [shift [dict get $shape strip] $dx $dy] a b c d
add_stub $bottom [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] 1 metal4

# STUBS
# Metal2 stubs of different nets must not meet, nor metal4 leads and trunks.
set reach [dict create]
set spans {}
set bars {}
foreach stub $stubs {
    lassign $stub net x y channel layer
    set ty [dict get $tracks $channel $net]
    if {$layer eq "metal2"} {
        paint_box metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        paint_box metal2 [expr {$x - 0.14}] [expr {$ty - 0.23}] [expr {$x + 0.14}] [expr {$ty + 0.23}]
        square via2 $x $ty 0.28
        lappend spans [list $net $x 0.14 [expr {min($y, $ty) - 0.23}] [expr {max($y, $ty) + 0.23}]]
    } else {
        set half [expr {$lead_width / 2.0}]
        paint_box metal4 [expr {$x - $half}] $y [expr {$x + $half}] $ty
        square metal4 $x $ty $lead_width
        square via3 $x $ty 0.32
        lappend bars [list $net $x $half [expr {min($y, $ty) - $half}] [expr {max($y, $ty) + $half}]]
    }
    dict lappend reach $channel,$net $x
}
dict for {net x} $trunks {
    set low [dict get $tracks 0 $net]
    set high [dict get $tracks 1 $net]
    set half [expr {$trunk_width / 2.0}]
    paint_box metal4 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    square via3 $x $low 0.32
    square via3 $x $high 0.32
    lappend bars [list $net $x $half [expr {$low - $half}] [expr {$high + $half}]]
    dict lappend reach 0,$net $x
    dict lappend reach 1,$net $x
}
foreach {list gap} [list $spans 0.14 $bars 0.4] {
    foreach first $list {
        lassign $first net x half y1 y2
        foreach second $list {
            lassign $second other ox other_half oy1 oy2
            if {$other ne $net && abs($x - $ox) < $half + $other_half + $gap && $oy1 < $y2 && $oy2 > $y1} {
                error "$net and $other meet at x = $x"
            }
        }
    }
}

# TRACKS
dict for {channel nets} $tracks {
    dict for {net ty} $nets {
        if {![dict exists $reach $channel,$net]} { error "no stub reaches $net in channel $channel" }
        set xs [dict get $reach $channel,$net]
        set half [expr {$track_width / 2.0}]
        paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $half}]
    }
}

# PORTS
# Each port is labelled at its track's left end in the lower channel, vdda in the upper.
set index 1
foreach net $port_order {
    if {$net eq "rf_in"} {
        lassign $rf_port x y
    } else {
        set channel [expr {[dict exists $tracks 0 $net] ? 0 : 1}]
        set y [dict get $tracks $channel $net]
        set x [tcl::mathfunc::min {*}[dict get $reach $channel,$net]]
    }
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

# OUTPUT
# Neighbouring guard rings overlap, which Magic accepts only within one cell.
load envdet_build
flatten envdet
load envdet
select top cell
puts "envdet size [format {%.2f x %.2f} [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]] um"
save envdet
gds write envdet.gds
quit -noprompt
