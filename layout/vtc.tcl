# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vtc.tcl
# Sizes and nets come from the schematic netlist, so a size change needs no edit here.

set netlist build/netlist/vtc.spice
set out build/layout
file mkdir $out

# FLOORPLAN
# Rows from bottom to top, each centred on x = 0, signal channel on the left and
# reference channel on the right. A row is {kind body devices drops}, and a tub row
# holds one list of devices for each deep n-well. Stubs of the nets in drops go down
# to the channel below their row instead of up. The comparator's NMOS and PMOS rows
# face each other across one channel that holds its inner nodes alone, because their
# wiring sets most of the extracted delay, and the NMOS row sends its supply and bias
# nets down.

set comparator_nodes {trip_sig trip_ref in_sig in_ref o2_sig o2_ref done_b_sig done_b_ref
    ramp_sig ramp_ref sig_done ref_done o1_sig o1_ref}
set rows [list \
    {plain vssa {DUMMY MG_sig MW3_sig MW2_sig MW1_sig MD1 MD2 MD3 MD4 MD5 MW1_ref MW2_ref MW3_ref MG_ref DUMMY} {}} \
    {tub {body_sig body_ref} {{DUMMY MS1_sig MS2_sig DUMMY} {DUMMY MS2_ref MS1_ref DUMMY}} {}} \
    {plain vssa {MT2_sig MT1_sig MN1_sig MN2_sig MR2_sig MK_sig MB1N_sig MB2N_sig MRN
        MB2N_ref MB1N_ref MK_ref MR2_ref MN2_ref MN1_ref MT1_ref MT2_ref}
        {vssa ib_vtc vdda tail_sig tail_ref vtc_reset reset_b}} \
    [list plain vdda {MPB2_sig MPB1_sig MPL1_sig MR1_sig MP3_sig MHT_sig MH_sig MB1P_sig MB2P_sig MP_sig MCD_sig MCS_sig MRP
        MCS_ref MCD_ref MP_ref MB2P_ref MB1P_ref MH_ref MHT_ref MP3_ref MR1_ref MPL1_ref MPB1_ref MPB2_ref} $comparator_nodes] \
]

# Timing units in a common-centroid pair of rows (s signal, r reference), flanked by
# the p-well filter and trip hold capacitors of each channel. The units of each ramp
# are joined inside the array, one ramp on metal4 and the other on metal5.
set cap_bottom {CD_sig C1_ref C1_sig C2_sig C2_ref CD_ref}
set cap_top    {CH_sig C3_sig C3_ref C4_ref C4_sig CH_ref}
set ramp_layers {ramp_sig metal4 ramp_ref metal5}

set dummy_model sky130_fd_pr__nfet_01v8
set port_order {vdda vssa ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done}

# GEOMETRY
set tub_margin 2.0       ;# device rings to the deep n-well edge
set tub_gap 8.0          ;# between the two deep n-wells (dnwell.3 asks 6.3)
set row_gap 0.8          ;# ring to the first track and last track to the next ring
set track_pitch 0.9
set track_width 0.40
set trunk_pitch 1.0
set trunk_width 0.4
set cap_gap 2.0
set cap_row_gap 3.6      ;# room for a metal4 link low and a metal5 strap high
set lead_width 1.0
# Magic counts metal4 over the bottom plate as wiring even where the top plate lies
# between, about 0.1 fF/um2 or 4 % of a unit, so the top contacts are cut to stripes.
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
        set params [dict create]
        foreach word [lrange $words [expr {$index + 1}] end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set params [string tolower $key] $value }
        }
        dict set devices $name [dict create nets [lrange $words 0 [expr {$index - 1}]] \
            model [lindex $words $index] w [dict get $params w] l [dict get $params l]]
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

# PROTOTYPES
# Each kind of device is drawn once by the kit's generator into a scratch cell, whose
# .mag file gives the contact stripes and the ring that the wiring needs.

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

proc bounds {list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $list {
        lassign $rect a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc mos_params {model w l} {
    return [dict merge [sky130::${model}_defaults] [list w $w l $l nf 1 m 1 guard 1 topc 1 botc 0 \
        viagb 0 viagt 0 viagl 0 viagr 0]]
}

proc cap_params {model w l coverage} {
    return [dict merge [sky130::${model}_defaults] [list w $w l $l nf 1 m 1 ccov $coverage]]
}

# A capacitor's coverage is the kit's top contact width in percent, with a leading + or -
# to push the contact to the west or east edge.
set prototypes [dict create]
proc prototype {model w l {coverage 100}} {
    global prototypes out
    set key "$model $w $l $coverage"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set name [string map {sky130_fd_pr__ "" . p + w - e} "vtc_${model}_w${w}_l${l}"]
    if {[string match *cap_mim* $model]} { append name [string map {+ _w - _e} "_c$coverage"] }
    load $name
    box 0 0 0 0
    if {[string match *cap_mim* $model]} {
        sky130::${model}_draw [cap_params $model $w $l $coverage]
    } else {
        sky130::${model}_draw [mos_params $model $w $l]
    }
    save $name
    load vtc_build
    set rects [mag_rects $name.mag]
    if {[string match *cap_mim* $model]} {
        set shape [dict create cell $name plate [bounds [dict get $rects mimcap]] metal3 [bounds [dict get $rects metal3]] \
            contact [bounds [dict get $rects mimcapcontact]]]
    } else {
        # Contacts by height: the gate's stripe is the highest, then the two diffusion stripes.
        set contacts [lsort -real -index 1 [dict get $rects viali]]
        set gate [lindex $contacts end]
        set sides [lsort -real -index 0 [lrange $contacts 0 end-1]]
        if {[llength $sides] != 2} { error "$key: expected two diffusion contacts" }
        set gate_metal {}
        foreach rect [dict get $rects metal1] {
            if {[lindex $rect 1] >= [lindex $gate 1] - 0.1} { lappend gate_metal $rect }
        }
        set shape [dict create cell $name ring [dict get $rects bbox] gate $gate gate_metal [bounds $gate_metal] \
            left [lindex $sides 0] right [lindex $sides 1]]
    }
    dict set prototypes $key $shape
    return $shape
}

# DRAWING HELPERS
# Stubs carry each terminal to its net's track in the channel above its row, or below
# it for the row's dropped nets.
set stubs {}
set dropping {}

proc add_stub {net x y channel layer} {
    global stubs dropping
    if {$net in $dropping && [regexp {^row(\d+)$} $channel -> index]} { set channel row[expr {$index - 1}] }
    lappend stubs [list $net $x $y $channel $layer]
}

proc via1_at {x y} {
    square via1 $x $y 0.26
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc draw_mos {name model w l nets x y mirror channel} {
    # x, y: the ring's lower left corner.
    set shape [prototype $model $w $l]
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $rx1}]
    set dy [expr {$y - $ry1}]
    getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]

    lassign $nets drain gate source
    set left [dict get $shape left]
    set right [dict get $shape right]
    if {$mirror} { lassign [list $source $drain] drain source }
    foreach {stripe net} [list $left $source $right $drain] {
        lassign $stripe a b c d
        set sx [expr {($a + $c) / 2.0 + $dx}]
        set sy [expr {($b + $d) / 2.0 + $dy}]
        square via1 $sx $sy 0.26
        paint_box metal1 [expr {$sx - 0.13}] [expr {$sy - 0.215}] [expr {$sx + 0.13}] [expr {$sy + 0.215}]
        paint_box metal2 [expr {$sx - 0.13}] [expr {$sy - 0.215}] [expr {$sx + 0.13}] [expr {$sy + 0.215}]
        add_stub $net $sx $sy $channel metal2
    }

    # A short gate's via sits outside its diffusion stripes, on the row's outer side.
    lassign [dict get $shape gate] a b c d
    set gx [expr {($a + $c) / 2.0 + $dx}]
    set gy [expr {($b + $d) / 2.0 + $dy}]
    set stripe_x [expr {([lindex $right 0] + [lindex $right 2]) / 2.0 + $dx}]
    if {$stripe_x - $gx < 0.6} {
        lassign [dict get $shape gate_metal] a b c d
        set offset [expr {$stripe_x - $gx + 0.5}]
        set vx [expr {$mirror ? $gx + $offset : $gx - $offset}]
        paint_box metal1 [expr {min($vx - 0.16, $a + $dx)}] [expr {$b + $dy}] [expr {max($vx + 0.16, $c + $dx)}] [expr {$d + $dy}]
        set gx $vx
    }
    square via1 $gx $gy 0.26
    paint_box metal1 [expr {$gx - 0.16}] [expr {$gy - 0.215}] [expr {$gx + 0.16}] [expr {$gy + 0.215}]
    paint_box metal2 [expr {$gx - 0.16}] [expr {$gy - 0.215}] [expr {$gx + 0.16}] [expr {$gy + 0.215}]
    add_stub $gate $gx $gy $channel metal2
    return [list [expr {$rx1 + $dx}] [expr {$ry1 + $dy}] [expr {$rx2 + $dx}] [expr {$ry2 + $dy}]]
}

# Ties the row's merged guard rings at an outer bottom corner, by a short metal1 jog.
proc ring_tie {net x y side channel} {
    square viali $x $y 0.17
    set jx [expr {$x + $side * 1.0}]
    paint_box metal1 [expr {$x - $side * 0.145}] [expr {$y - 0.145}] $jx [expr {$y + 0.145}]
    via1_at $jx $y
    add_stub $net $jx $y $channel metal2
}

proc device_info {name} {
    global devices dummy_model
    if {$name eq "DUMMY"} {
        return [list $dummy_model 4 8 {vssa vssa vssa vssa}]
    }
    if {![dict exists $devices $name]} { error "$name is not in the netlist" }
    set device [dict get $devices $name]
    return [list [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nets]]
}

proc ring_width {names} {
    set total 0
    foreach name $names {
        lassign [device_info $name] model w l
        lassign [dict get [prototype $model $w $l] ring] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1}]
    }
    return $total
}

proc row_height {names} {
    set height 0
    foreach name $names {
        lassign [device_info $name] model w l
        lassign [dict get [prototype $model $w $l] ring] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# Places devices edge to edge from x, so that neighbouring guard rings overlap.
proc place_devices {names x y channel {mode split}} {
    set boxes {}
    set half [expr {[llength $names] / 2.0}]
    set index 0
    foreach name $names {
        lassign [device_info $name] model w l nets
        set mirror [expr {$mode eq "split" ? $index >= $half : $mode eq "right"}]
        set ring [draw_mos $name $model $w $l $nets $x $y $mirror $channel]
        lappend boxes $ring
        set x [lindex $ring 2]
        incr index
    }
    return $boxes
}

# CAPACITOR ROWS
# The lower row's plates share their top edge and the upper row's their bottom edge,
# so that the ramp units of both rows face each other across one gap.
proc cap_shape {name {coverage ""}} {
    global contact_coverage
    if {$coverage eq ""} { set coverage $contact_coverage }
    lassign [device_info $name] model w l
    return [prototype $model $w $l $coverage]
}

# Each plate's top contact is a narrow stripe where its lead or link lands: inboard or
# outboard as given by where, else centred. Returns {name net x1 y1 x2 y2 contact_x}.
proc cap_row {names y align where} {
    global cap_gap contact_coverage
    set total [expr {-$cap_gap}]
    foreach name $names {
        lassign [dict get [cap_shape $name] plate] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1 + $cap_gap}]
    }
    set x [expr {-$total / 2.0}]
    set plates {}
    set index 0
    foreach name $names {
        lassign [device_info $name] model w l nets
        set left [expr {$index < [llength $names] / 2.0}]
        set coverage $contact_coverage
        if {[dict exists $where $name]} {
            set west [expr {([dict get $where $name] eq "outboard") == $left}]
            set coverage [expr {$west ? "+" : "-"}]$contact_coverage
        }
        set shape [cap_shape $name $coverage]
        lassign [dict get $shape plate] x1 y1 x2 y2
        lassign [dict get $shape contact] c1 - c2
        set dx [expr {$x - $x1}]
        set dy [expr {$align eq "top" ? $y - $y2 : $y - $y1}]
        getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
        lappend plates [list $name [lindex $nets 0] [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] \
            [expr {($c1 + $c2) / 2.0 + $dx}]]
        set x [expr {$x2 + $dx + $cap_gap}]
        incr index
    }
    return $plates
}

proc cap_height {names} {
    set height 0
    foreach name $names {
        lassign [dict get [cap_shape $name] plate] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

proc plate_boxes {plates} {
    return [lmap plate $plates {lrange $plate 2 5}]
}

# A channel's nets: those of its stubs so far, and those that the row above drops to it.
# vssa takes the lowest track, so that the array's bottom plate reaches it on metal3,
# and dropped nets the highest, next to the row whose stubs come down to them, in the
# order of the drops list, which keeps rising and dropping stubs from meeting.
proc channel_nets {channel} {
    global stubs rows
    set nets {}
    foreach stub $stubs {
        if {[lindex $stub 3] eq $channel} { lappend nets [lindex $stub 0] }
    }
    set last {}
    set drops {}
    if {[regexp {^row(\d+)$} $channel -> index] && $index + 1 < [llength $rows]} {
        lassign [lindex $rows [expr {$index + 1}]] kind body names drops
        foreach name [concat {*}$names] {
            if {$name eq "DUMMY"} continue
            foreach net [lindex [device_info $name] 3] {
                if {$net in $drops} { lappend last $net }
            }
        }
    }
    set last [lmap net $drops {expr {$net in $last ? $net : [continue]}}]
    set nets [lsort -unique $nets]
    set first [expr {"vssa" in $nets && "vssa" ni $last ? "vssa" : ""}]
    set rest [lmap net $nets {expr {$net in $first || $net in $last ? [continue] : $net}}]
    return [list [concat $first $rest] $last]
}

proc partner {net} {
    return [string map {_sig _ref _ref _sig sig_ ref_ ref_ sig_} $net]
}

# Tracks of a channel from y upwards; returns the far edge. A dropped net shares its
# track with its other channel's twin, which lies wholly on the other side of x = 0.
set tracks [dict create]
proc assign_tracks {channel y} {
    global tracks track_pitch row_gap
    lassign [channel_nets $channel] own dropped
    set position [expr {$y + $row_gap}]
    foreach net [concat $own $dropped] {
        set twin [partner $net]
        if {$net in $dropped && [dict exists $tracks $channel $twin]} {
            dict set tracks $channel $net [dict get $tracks $channel $twin]
            continue
        }
        dict set tracks $channel $net $position
        set position [expr {$position + $track_pitch}]
    }
    return [expr {$position - $track_pitch + $row_gap}]
}

# START
load vtc_build
box 0 0 0 0

# CAPACITOR ARRAY
set plate_grow 1.0
set gap_bottom [expr {[cap_height $cap_bottom] + $plate_grow}]
set gap_top [expr {$gap_bottom + $cap_row_gap}]
set ramp_nets [dict keys $ramp_layers]
set lower_where [dict create]
foreach name $cap_bottom {
    set net [lindex [device_info $name] 3 0]
    if {$net ni $ramp_nets} { dict set lower_where $name outboard }
}
set upper_where [dict create]
foreach name $cap_top {
    set net [lindex [device_info $name] 3 0]
    if {$net in $ramp_nets && [dict get $ramp_layers $net] eq "metal4"} { dict set upper_where $name inboard }
}
set lower [cap_row $cap_bottom $gap_bottom top $lower_where]
set upper [cap_row $cap_top $gap_top bottom $upper_where]
set plate_y2 [lindex [bounds [plate_boxes $upper]] 3]

# One metal3 bottom plate, on vssa, under each row. The gap between the rows stays clear
# of metal3 under the ramp links, and the two plates meet under the hold capacitors.
lassign [bounds [plate_boxes $lower]] x1 y1 x2 y2
paint_box metal3 [expr {$x1 - $plate_grow}] [expr {$y1 - $plate_grow}] [expr {$x2 + $plate_grow}] [expr {$y2 + 0.2}]
lassign [bounds [plate_boxes $upper]] x1 y1 x2 y2
paint_box metal3 [expr {$x1 - $plate_grow}] [expr {$y1 - 0.2}] [expr {$x2 + $plate_grow}] [expr {$y2 + $plate_grow}]
foreach plate $upper {
    lassign $plate name net x1 - x2
    if {$net ni $ramp_nets} { paint_box metal3 $x1 $gap_bottom $x2 $gap_top }
}
add_stub vssa 0.0 [expr {$plate_y2 + $plate_grow}] cap_high metal3

# Ramp units joined in the gap between the rows. The metal4 link runs low in the gap and
# enters its upper units at their inboard contacts, which keeps it short of the other
# ramp's outer lower units; the metal5 strap runs high and drops into those.
set link_y [expr {$gap_bottom + 0.9}]
set strap_y [expr {$gap_bottom + 2.4}]
foreach {net layer} $ramp_layers {
    set ends {}
    foreach plate [concat $lower $upper] {
        lassign $plate name plate_net x1 y1 x2 y2 x
        if {$plate_net ne $net} continue
        set low [expr {$y2 < $gap_bottom + 0.1}]
        set reach [expr {$low ? $y2 - 1.0 : $y1 + 1.0}]
        if {$layer eq "metal4"} {
            paint_box metal4 [expr {$x - 0.5}] $link_y [expr {$x + 0.5}] $reach
        } else {
            set near [expr {$low ? $strap_y + 0.6 : $strap_y - 0.6}]
            paint_box metal4 [expr {$x - 0.6}] $near [expr {$x + 0.6}] $reach
            square via4 $x $strap_y 1.18
            square metal5 $x $strap_y 1.6
        }
        lappend ends $x
    }
    set x1 [tcl::mathfunc::min {*}$ends]
    set x2 [tcl::mathfunc::max {*}$ends]
    if {$layer eq "metal4"} {
        paint_box metal4 [expr {$x1 - 0.5}] [expr {$link_y - 0.4}] [expr {$x2 + 0.5}] [expr {$link_y + 0.4}]
    } else {
        paint_box metal5 [expr {$x1 - 0.8}] [expr {$strap_y - 0.8}] [expr {$x2 + 0.8}] [expr {$strap_y + 0.8}]
    }
}

# Leads up to the channel over the array: hold capacitors from their centres, filter
# capacitors beside the upper row, and each ramp from its outermost upper unit.
foreach plate $upper {
    lassign $plate name net x1 y1 x2 y2 x
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$net in $ramp_nets} {
        set side [expr {[string match *_sig $net] ? -1 : 1}]
        set outer 1
        foreach other $upper {
            lassign $other - other_net - - - - ox
            if {$other_net eq $net && $side * ($ox - $x) > 0} { set outer 0 }
        }
        if {!$outer} continue
    }
    add_stub $net $x $cy cap_high metal4
}
foreach plate $lower {
    lassign $plate name net x1 y1 x2 y2 x
    if {$net ni $ramp_nets} { add_stub $net $x [expr {$y2 - 2.0}] cap_high metal4 }
}
set y [assign_tracks cap_high [expr {$plate_y2 + $plate_grow}]]

# TRANSISTOR ROWS
set tub_boxes {}
set row_index 0
foreach row $rows {
    lassign $row kind body names dropping
    set channel row$row_index
    set y [expr {$y + 1.0}]
    if {$kind eq "plain"} {
        set width [ring_width $names]
        set boxes [place_devices $names [expr {-$width / 2.0}] $y $channel]
        lassign [bounds $boxes] x1 y1 x2 y2
        ring_tie $body $x1 $y1 -1 $channel
        ring_tie $body $x2 $y1 1 $channel
        set top $y2
        # One n-well over a PMOS row, so that rings of unequal height leave no notch.
        if {$body eq "vdda"} {
            paint_box nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
        }
    } else {
        # Deep n-well tubs, mirrored about x = 0.
        set y [expr {$y + $tub_margin}]
        set tub_x [expr {$tub_gap / 2.0 + $tub_margin}]
        set top $y
        foreach side {-1 1} list $names net $body {
            set width [ring_width $list]
            set x [expr {$side < 0 ? -$tub_x - $width : $tub_x}]
            set boxes [place_devices $list $x $y $channel [expr {$side < 0 ? "left" : "right"}]]
            lassign [bounds $boxes] x1 y1 x2 y2
            ring_tie $net $x1 $y1 -1 $channel
            ring_tie $net $x2 $y1 1 $channel
            set well [list [expr {$x1 - $tub_margin}] [expr {$y1 - $tub_margin}] [expr {$x2 + $tub_margin}] [expr {$y2 + $tub_margin}]]
            lappend tub_boxes $well
            set top [expr {max($top, [lindex $well 3] + 1.0)}]
            # The n-well ring is tied to vdda at the top, between the middle devices.
            set middle [lindex $boxes [expr {[llength $boxes] / 2}] 0]
            set ny [expr {[lindex $well 3] + 0.03}]
            square viali $middle $ny 0.17
            via1_at $middle $ny
            add_stub vdda $middle $ny $channel metal2
        }
        foreach well $tub_boxes {
            lassign $well x1 y1 x2 y2
            box [um $x1] [um $y1] [um $x2] [um $y2]
            sky130::deep_nwell_draw
        }
    }
    set y [assign_tracks $channel $top]
    incr row_index
}
set dropping {}

# STUBS
set reach [dict create]
set bars {}               ;# metal4 leads and trunks, as {net x half_width y1 y2}
set risers {}
foreach stub $stubs {
    lassign $stub net x y channel layer
    set ty [dict get $tracks $channel $net]
    switch $layer {
        metal2 {
            lappend risers [list $net $x [expr {min($y, $ty) - 0.23}] [expr {max($y, $ty) + 0.23}]]
            paint_box metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
            paint_box metal2 [expr {$x - 0.14}] [expr {$ty - 0.23}] [expr {$x + 0.14}] [expr {$ty + 0.23}]
            square via2 $x $ty 0.28
        }
        metal3 {
            paint_box metal3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $ty
        }
        metal4 {
            paint_box metal4 [expr {$x - $lead_width / 2.0}] $y [expr {$x + $lead_width / 2.0}] $ty
            square metal4 $x $ty $lead_width
            square via3 $x $ty 0.32
            lappend bars [list $net $x [expr {$lead_width / 2.0}] [expr {min($y, $ty)}] [expr {max($y, $ty) + $lead_width / 2.0}]]
        }
    }
    dict lappend reach $channel,$net $x
}

# Stubs that rise and stubs that drop into one channel must not meet on metal2.
foreach first $risers {
    lassign $first net x y1 y2
    foreach second $risers {
        lassign $second other ox oy1 oy2
        if {$other ne $net && abs($x - $ox) < 0.42 && $oy1 < $y2 && $oy2 > $y1} {
            error "stubs of $net and $other meet at x = $x"
        }
    }
}

# LOCAL TRUNKS
# A net on more than one channel climbs on one metal4 trunk, placed where its tracks
# come out shortest and clear of other trunks and of the capacitor leads.
proc overhang {x ranges} {
    set cost 0.0
    foreach range $ranges {
        lassign $range low high
        set cost [expr {$cost + max(0.0, $low - $x, $x - $high)}]
    }
    return $cost
}

proc trunk_free {net x y1 y2} {
    global bars trunk_width reach
    set half [expr {$trunk_width / 2.0}]
    foreach item $bars {
        lassign $item other ox ohalf oy1 oy2
        if {$other eq $net || $oy2 < $y1 - 0.5 || $oy1 > $y2 + 0.5} continue
        if {abs($x - $ox) < $half + $ohalf + 0.4} { return 0 }
    }
    # A trunk's via3 must not sit on a stub's via2 of its own net.
    dict for {key xs} $reach {
        if {[lindex [split $key ,] 1] ne $net} continue
        foreach sx $xs { if {abs($x - $sx) < 0.4} { return 0 } }
    }
    return 1
}

set trunks [dict create]
foreach net [lsort -unique [lmap stub $stubs {lindex $stub 0}]] {
    set ranges {}
    set ys {}
    set xs {}
    dict for {channel nets} $tracks {
        if {![dict exists $nets $net]} continue
        set points [dict get $reach $channel,$net]
        lappend ranges [list [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
        lappend ys [dict get $nets $net]
        lappend xs {*}$points
    }
    if {[llength $ys] < 2} continue
    set middle [expr {[tcl::mathfunc::max {*}$xs] / 2.0 + [tcl::mathfunc::min {*}$xs] / 2.0}]
    set best {}
    foreach x $xs { lappend best [list $x [overhang $x $ranges] [expr {abs($x - $middle)}]] }
    set least [lindex [lsort -real -index 1 [lsort -real -index 2 $best]] 0 0]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set placed 0
    for {set step 0} {$step < 80} {incr step} {
        set offset [expr {(($step / 2) * $trunk_pitch + 0.6) * ($step % 2 ? -1 : 1)}]
        set x [expr {$least + $offset}]
        if {[trunk_free $net $x $y1 $y2]} { set placed 1; break }
    }
    if {!$placed} { error "no room for the trunk of $net" }
    dict set trunks $net [list $x $ys]
    lappend bars [list $net $x [expr {$trunk_width / 2.0}] $y1 $y2]
}

# TRACKS
set spans [dict create]
dict for {channel nets} $tracks {
    dict for {net ty} $nets {
        set xs [dict get $reach $channel,$net]
        if {[dict exists $trunks $net]} { lappend xs [lindex [dict get $trunks $net] 0] }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spans $channel,$ty]} {
            foreach {other span} [dict get $spans $channel,$ty] {
                lassign $span other_low other_high
                if {$low < $other_high + 0.8 && $high > $other_low - 0.8} { error "tracks of $net and $other overlap in $channel" }
            }
        }
        dict lappend spans $channel,$ty $net [list $low $high]
        set half [expr {$track_width / 2.0}]
        paint_box metal3 [expr {$low - 0.2}] [expr {$ty - $half}] [expr {$high + 0.2}] [expr {$ty + $half}]
    }
}

# TRUNKS
dict for {net trunk} $trunks {
    lassign $trunk x ys
    set half [expr {$trunk_width / 2.0}]
    paint_box metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    foreach ty $ys { square via3 $x $ty 0.32 }
}

# PORTS
set index 1
foreach net $port_order {
    if {[dict exists $trunks $net]} {
        lassign [dict get $trunks $net] x ys
        set y [tcl::mathfunc::min {*}$ys]
        set layer metal4
    } else {
        set y {}
        dict for {channel nets} $tracks {
            if {[dict exists $nets $net]} {
                set y [dict get $nets $net]
                set x [tcl::mathfunc::min {*}[dict get $reach $channel,$net]]
                break
            }
        }
        if {$y eq ""} { error "port $net has no track" }
        set layer metal3
    }
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
# Neighbouring guard rings overlap, which Magic accepts only within one cell.
load vtc_build
flatten vtc
load vtc
select top cell
puts "VTC size [box width] x [box height]"
save vtc
gds write vtc.gds
quit -noprompt
