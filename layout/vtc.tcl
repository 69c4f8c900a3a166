# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vtc.tcl
# Sizes and nets come from the schematic netlist, so a size change needs no edit here.

set netlist build/netlist/vtc.spice
set out build/layout
file mkdir $out

# FLOORPLAN
# Rows from bottom to top, each centred on x = 0, signal channel on the left and
# reference channel on the right. A row is {kind body devices}, and a tub row holds
# one list of devices for each deep n-well.

set rows {
    {plain vssa {DUMMY MG_sig MW3_sig MW2_sig MW1_sig MD1 MD2 MD3 MD4 MD5 MW1_ref MW2_ref MW3_ref MG_ref DUMMY}}
    {tub {body_sig body_ref} {{DUMMY MS1_sig MS2_sig DUMMY} {DUMMY MS2_ref MS1_ref DUMMY}}}
    {plain vssa {MB2N_sig MB1N_sig MR2_sig MK_sig MT2_sig MT1_sig MN2_sig MN1_sig MRN MN1_ref MN2_ref MT1_ref MT2_ref MK_ref MR2_ref MB1N_ref MB2N_ref}}
    {plain vdda {MP3_sig MPL1_sig MPB2_sig MPB1_sig MPB1_ref MPB2_ref MPL1_ref MP3_ref}}
    {plain vdda {MB2P_sig MB1P_sig MR1_sig MHT_sig MH_sig MP_sig MRP MP_ref MH_ref MHT_ref MR1_ref MB1P_ref MB2P_ref}}
}

# Timing units in a common-centroid pair of rows (s signal, r reference), flanked by
# the p-well filter and trip hold capacitors of each channel.
set cap_bottom {CD_sig C1_ref C1_sig C2_sig C2_ref CD_ref}
set cap_top    {CH_sig C3_sig C3_ref C4_ref C4_sig CH_ref}

set dummy_model sky130_fd_pr__nfet_01v8
set port_order {vdda vssa ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done}

# GEOMETRY
set tub_margin 2.0       ;# device rings to the deep n-well edge
set tub_gap 8.0          ;# between the two deep n-wells (dnwell.3 asks 6.3)
set row_gap 0.8          ;# ring to the first track and last track to the next ring
set track_pitch 0.9
set track_width 0.40
set trunk_pitch 0.9
set cap_gap 2.0
set lead_width 1.0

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

proc cap_params {model w l} {
    return [dict merge [sky130::${model}_defaults] [list w $w l $l nf 1 m 1]]
}

set prototypes [dict create]
proc prototype {model w l} {
    global prototypes out
    set key "$model $w $l"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set name [string map {sky130_fd_pr__ "" . p} "vtc_${model}_w${w}_l${l}"]
    load $name
    box 0 0 0 0
    if {[string match *cap_mim* $model]} {
        sky130::${model}_draw [cap_params $model $w $l]
    } else {
        sky130::${model}_draw [mos_params $model $w $l]
    }
    save $name
    load vtc_build
    set rects [mag_rects $name.mag]
    if {[string match *cap_mim* $model]} {
        set shape [dict create cell $name plate [bounds [dict get $rects mimcap]] metal3 [bounds [dict get $rects metal3]]]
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
# Stubs carry each terminal to its net's track in the channel above or below.
set stubs {}

proc add_stub {net x y channel layer} {
    global stubs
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
# Plates sit bottom-aligned at y. Each top plate leaves on a metal4 lead, upwards or
# downwards, to its track.
proc cap_shape {name} {
    lassign [device_info $name] model w l
    return [prototype $model $w $l]
}

proc cap_row {names y direction channel} {
    global cap_gap lead_width
    set total [expr {-$cap_gap}]
    foreach name $names {
        lassign [dict get [cap_shape $name] plate] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1 + $cap_gap}]
    }
    set x [expr {-$total / 2.0}]
    set plates {}
    foreach name $names {
        lassign [device_info $name] model w l nets
        lassign [dict get [cap_shape $name] plate] x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {$y - $y1}]
        getcell [dict get [cap_shape $name] cell] child 0 0 parent [um $dx] [um $dy]
        set cx [expr {($x1 + $x2) / 2.0 + $dx}]
        set cy [expr {($y1 + $y2) / 2.0 + $dy}]
        set edge [expr {$direction > 0 ? $y2 + $dy + 0.5 : $y1 + $dy - 0.5}]
        paint_box metal4 [expr {$cx - $lead_width / 2.0}] $cy [expr {$cx + $lead_width / 2.0}] $edge
        add_stub [lindex $nets 0] $cx $edge $channel metal4
        lappend plates [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        set x [expr {$x2 + $dx + $cap_gap}]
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

proc channel_nets {channel} {
    global stubs
    set nets {}
    foreach stub $stubs {
        if {[lindex $stub 3] eq $channel && [lsearch -exact $nets [lindex $stub 0]] < 0} { lappend nets [lindex $stub 0] }
    }
    return [lsort $nets]
}

# Tracks of a channel from y upwards (direction 1) or downwards; returns the far edge.
set tracks [dict create]
proc assign_tracks {channel y direction} {
    global tracks track_pitch row_gap
    set nets [channel_nets $channel]
    set position [expr {$y + $direction * $row_gap}]
    foreach net $nets {
        dict set tracks $channel $net $position
        set position [expr {$position + $direction * $track_pitch}]
    }
    return [expr {$position - $direction * $track_pitch + $direction * $row_gap}]
}

# START
load vtc_build
box 0 0 0 0

# CAPACITOR ARRAY
set low_nets {}
foreach name $cap_bottom { lappend low_nets [lindex [device_info $name] 3 0] }
set low_count [llength [lsort -unique $low_nets]]
set array_bottom [expr {2 * $row_gap + $low_count * $track_pitch + 1.0}]
set plates [cap_row $cap_bottom $array_bottom -1 cap_low]
set array_top [expr {$array_bottom + [cap_height $cap_bottom] + $cap_gap}]
lappend plates {*}[cap_row $cap_top $array_top 1 cap_high]
assign_tracks cap_low [expr {$array_bottom - 1.0}] -1
lassign [bounds $plates] plate_x1 plate_y1 plate_x2 plate_y2

# One metal3 bottom plate, on vssa, under the whole array.
set plate_grow 1.0
paint_box metal3 [expr {$plate_x1 - $plate_grow}] [expr {$plate_y1 - $plate_grow}] \
    [expr {$plate_x2 + $plate_grow}] [expr {$plate_y2 + $plate_grow}]
set y [assign_tracks cap_high [expr {$plate_y2 + 1.0}] 1]
set extent_left [expr {$plate_x1 - $plate_grow}]
set extent_right [expr {$plate_x2 + $plate_grow}]

# TRANSISTOR ROWS
set tub_boxes {}
set row_index 0
foreach row $rows {
    lassign $row kind body names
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
        set extent_left [expr {min($extent_left, $x1 - 1.5)}]
        set extent_right [expr {max($extent_right, $x2 + 1.5)}]
    } else {
        # Deep n-well tubs, mirrored about x = 0.
        set y [expr {$y + $tub_margin}]
        set width [ring_width [lindex $names 0]]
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
            set extent_left [expr {min($extent_left, [lindex $well 0] - 1.5)}]
            set extent_right [expr {max($extent_right, [lindex $well 2] + 1.5)}]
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
    set y [assign_tracks $channel $top 1]
    incr row_index
}
set layout_top $y

# NETS THAT LEAVE THEIR CHANNEL
set spans [dict create]
foreach stub $stubs {
    lassign $stub net x y channel
    dict lappend spans $net $channel
    dict lappend sides $net [expr {$x < 0 ? "left" : "right"}]
}
set trunks [dict create]
set next(left) [expr {$extent_left - 1.0}]
set next(right) [expr {$extent_right + 1.0}]
foreach net [lsort [dict keys $spans]] {
    set channels_used [lsort -unique [dict get $spans $net]]
    if {[llength $channels_used] < 2 && [lsearch -exact $port_order $net] < 0 && $net ne "vssa"} continue
    set used [lsort -unique [dict get $sides $net]]
    if {[lsearch -exact $port_order $net] >= 0 && [llength $used] == 1 && $net ni {body_sig body_ref sig_done ref_done}} {
        set used {left right}
    }
    foreach side $used {
        dict set trunks $net $side $next($side)
        set next($side) [expr {$next($side) + ($side eq "left" ? -1 : 1) * $trunk_pitch}]
    }
}

# STUBS
foreach stub $stubs {
    lassign $stub net x y channel layer
    set ty [dict get $tracks $channel $net]
    if {$layer eq "metal2"} {
        paint_box metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        paint_box metal2 [expr {$x - 0.14}] [expr {$ty - 0.23}] [expr {$x + 0.14}] [expr {$ty + 0.23}]
        square via2 $x $ty 0.28
    } else {
        paint_box metal4 [expr {$x - $lead_width / 2.0}] $y [expr {$x + $lead_width / 2.0}] $ty
        square metal4 $x $ty $lead_width
        square via3 $x $ty 0.32
    }
    dict lappend reach $channel,$net $x
}

# TRACKS
set trunk_points [dict create]
dict for {channel nets} $tracks {
    dict for {net ty} $nets {
        set xs [dict get $reach $channel,$net]
        if {[dict exists $trunks $net]} {
            dict for {side tx} [dict get $trunks $net] {
                lappend xs $tx
                dict lappend trunk_points $net,$side $ty
            }
        }
        set half [expr {$track_width / 2.0}]
        paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $half}]
    }
}

# vssa reaches the capacitor plate by a metal3 strip on each side of the array.
set plate_y [expr {($plate_y1 + $plate_y2) / 2.0}]
dict for {side tx} [dict get $trunks vssa] {
    set edge [expr {$side eq "left" ? $plate_x1 - $plate_grow : $plate_x2 + $plate_grow}]
    paint_box metal3 [expr {$tx - 0.2}] [expr {$plate_y - 1.0}] [expr {$tx + 0.2}] [expr {$plate_y + 1.0}]
    paint_box metal3 $tx [expr {$plate_y - 1.0}] $edge [expr {$plate_y + 1.0}]
    dict lappend trunk_points vssa,$side $plate_y
}

# TRUNKS
dict for {net places} $trunks {
    dict for {side tx} $places {
        set ys [dict get $trunk_points $net,$side]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        paint_box metal2 [expr {$tx - 0.2}] [expr {$y1 - 0.2}] [expr {$tx + 0.2}] [expr {$y2 + 0.2}]
        foreach ty $ys {
            square via2 $tx $ty 0.28
        }
    }
}

# PORTS
set index 1
foreach net $port_order {
    if {![dict exists $trunks $net]} { error "port $net has no trunk" }
    set side [lindex [dict keys [dict get $trunks $net]] 0]
    set tx [dict get $trunks $net $side]
    set ty [tcl::mathfunc::min {*}[dict get $trunk_points $net,$side]]
    box [um [expr {$tx - 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$tx + 0.2}]] [um [expr {$ty + 0.2}]]
    label $net c metal2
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
