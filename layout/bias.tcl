# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# Sizes and nets come from the schematic netlist, so a size change needs no edit here.

set netlist build/netlist/bias.spice
set out build/layout
file mkdir $out

# FLOORPLAN
# Transistor rows from the bottom, with a channel of metal3 tracks below each row and
# one above the last. A row is {groups gate_side body dummy}: the groups abut with
# overlapping guard rings, the first is centred on x = 0 and each is mirrored about its
# own centre. gate_side is the ring side of the gate contacts, and each DUMMY has every
# terminal on the body and as many fingers of the named device as dummy gives. The beta
# multiplier's unit sits at the centre of its eight K devices, the nbias outputs are
# centred above it, and the PMOS mirror is symmetric about Menv1 (A B C B A for the
# reference and diode pairs). The start-up devices, with Mcas, close the upper two rows.
set rows {
    {{{DUMMY Mbeta1 Mbeta2 Mbeta3 Mbeta4 Mdiode Mbeta5 Mbeta6 Mbeta7 Mbeta8 DUMMY}} top vssa {Mdiode 1}}
    {{{DUMMY Mtripcas1 Mtrip1 Mgain1 Mtrip2 Mtripcas2 DUMMY} {Mcas Mstart_sense Mstart_hold}} bottom vssa {Mtrip1 1}}
    {{{DUMMY Mvtc1 Mpref1 Mpdiode1 Menv1 Mpdiode2 Mpref2 Mvtc2 DUMMY} {Mstart_load Mstart_inject}} bottom vdda {Menv1 1}}
}

# Above the rows, the core resistor (Rcore) and trip string (Rtrip) units interdigitated
# in one row with end dummies, each unit taking the next device of its string. The 26
# units cannot share one centroid on consecutive slots, so the middle slot of 27 holds a
# dummy and both strings are centred on it. Each string runs from its first end net on
# the lower head of its leftmost unit to the second on the upper head of its rightmost.
set resistors {DUMMY Rtrip Rcore Rtrip Rtrip Rtrip Rcore Rtrip Rtrip Rtrip Rcore Rtrip Rtrip Rcore
    DUMMY Rtrip Rtrip Rtrip Rtrip Rcore Rtrip Rtrip Rcore Rtrip Rtrip Rtrip Rcore Rtrip DUMMY}
set strings {Rtrip {vdda vtrip} Rcore {source vssa}}
set jump_layers {Rtrip metal2 Rcore metal3}   ;# links that pass over other units
set res_fingers 3        ;# odd, so that each unit has one head at either end
set cap Ctrip

# Tracks of each channel from the bottom, those of stubs that come up first, so that
# rising and falling stubs of different nets never share a stretch of metal2. Channel 4
# lies between the resistors and the capacitor.
set channels {
    {pbias source}
    {vssa nbias ncas pbias}
    {vtrip trip_mid ib_gain source startup_gate pbias ncas nbias}
    {ib_env ib_vtc vdda source}
    {vtrip vssa}
}
# Nets on two or more channels climb on metal4 trunks.
set trunk_x {pbias -4.5 source -3.0 nbias -1.5 ncas 1.5 vssa 3.0 vtrip 4.5}
set port_order {vdda vssa ib_env ib_gain ib_vtc vtrip}
set port_channel {vdda 3 vssa 1 ib_env 3 ib_gain 2 ib_vtc 3 vtrip 2}

# GEOMETRY
set row_gap 0.8          ;# ring to the first track and last track to the next ring
set track_pitch 0.9
set track_width 0.40
set trunk_width 0.4
set lead_width 1.0
set well_grow 0.265      ;# n-well beyond the ring centre, as the generator draws it
set ring_vias 80         ;# contacts to metal1 along a ring side, in percent
set mim_clearance 1.5    ;# from the top plate to metal3 of other nets (capm.11 asks 1.34)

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
            model [string map {sky130_fd_pr__ ""} [lindex $words $index]] \
            w [dict get $params w] l [dict get $params l] nf [dict get $params nf]]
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
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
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
# .mag file gives the contacts and the guard ring that the wiring needs.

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
proc ring_metal {rects layer} {
    set sides [lsort -real -index 1 [lmap rect [dict get $rects $layer] {
        expr {[lindex $rect 2] - [lindex $rect 0] > 1.0 ? $rect : [continue]}}]]
    lassign [lindex $sides 0] - b1 - b2
    lassign [lindex $sides end] - t1 - t2
    return [list [expr {$b1 - 0.03}] [expr {$b2 + 0.03}] [expr {$t1 - 0.03}] [expr {$t2 + 0.03}]]
}

proc draw_prototype {name model params} {
    load $name
    box 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    save $name
}

set prototypes [dict create]
proc mos_prototype {model w l nf gate_side} {
    global prototypes ring_vias
    set key "$model $w $l $nf $gate_side"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set name [string map {. p} "bias_${model}_w${w}_l${l}_nf${nf}_$gate_side"]
    set top [expr {$gate_side eq "top"}]
    draw_prototype $name $model [list w $w l $l nf $nf m 1 guard 1 topc $top botc [expr {!$top}] \
        viagt $ring_vias viagb $ring_vias viagl 0 viagr 0]
    load bias_build
    set rects [mag_rects $name.mag]
    set nmos [string match n* $model]
    set shape [dict create cell $name ring [dict get $rects bbox] \
        stripes [lsort -real -index 0 [dict get $rects [expr {$nmos ? "ndiffc" : "pdiffc"}]]] \
        pads [lsort -real -index 0 [dict get $rects polycont]] \
        ring_metal [ring_metal $rects [expr {$nmos ? "psubdiffcont" : "nsubdiffcont"}]]]
    dict set prototypes $key $shape
    return $shape
}

# Magic extracts a serpentine's length along its path, bends and end contacts counted,
# so the finger length is trimmed until the unit extracts at the schematic's length.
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
        set name [string map {. p} "bias_${model}_l${finger}_x$fingers"]
        draw_prototype $name $model [list l $finger nx $fingers snake 1 guard 1 \
            viagb $ring_vias viagt $ring_vias viagl 0 viagr 0]
        set drawn [extracted_length $name]
        set error [expr {$length - $drawn}]
        if {abs($error) < 0.5 * $fingers * 0.01} break
        set finger [format %.2f [expr {$finger + $error / $fingers}]]
    }
    load bias_build
    set rects [mag_rects $name.mag]
    set shape [dict create cell $name ring [dict get $rects bbox] \
        heads [lsort -real -index 1 [dict get $rects xpolycontact]] ring_metal [ring_metal $rects psubdiffcont]]
    dict set prototypes $key $shape
    return $shape
}

proc cap_prototype {model w l} {
    set name [string map {. p} "bias_${model}_w${w}_l$l"]
    draw_prototype $name $model [list w $w l $l nf 1 m 1 ccov 100]
    load bias_build
    set rects [mag_rects $name.mag]
    return [dict create cell $name plate [bounds [dict get $rects mimcap]] metal3 [bounds [dict get $rects metal3]] \
        contact [bounds [dict get $rects mimcapcontact]] strip [bounds [dict get $rects via3]]]
}

# DRAWING
# A stub carries a terminal to its net's track: {net x y channel layer}, on metal2 from
# a via1, or on metal4 from the capacitor.
set stubs {}
proc add_stub {net x y channel {layer metal2}} {
    global stubs
    lappend stubs [list $net $x $y $channel $layer]
}

proc channel_of {net below above} {
    global channels
    if {$net in [lindex $channels $below]} { return $below }
    if {$net in [lindex $channels $above]} { return $above }
    error "net $net has no track next to its row"
}

proc device_info {name row} {
    global devices
    lassign $row groups gate_side body dummy
    if {$name eq "DUMMY"} {
        lassign $dummy like fingers
        set device [dict get $devices $like]
        set w [format %g [expr {[dict get $device w] / [dict get $device nf]}]]
        return [list [dict get $device model] $w [dict get $device l] $fingers [list $body $body $body $body]]
    }
    set device [dict get $devices $name]
    set nf [dict get $device nf]
    return [list [dict get $device model] [format %g [expr {[dict get $device w] / $nf}]] \
        [dict get $device l] $nf [dict get $device nets]]
}

proc mos_shape {name row} {
    lassign [device_info $name $row] model w l nf
    return [mos_prototype $model $w $l $nf [lindex $row 1]]
}

# Draws one transistor with its ring's lower left corner at x, y, and returns the ring's
# bounds and the centres of its lower and upper metal1 sides. Stripes alternate source
# and drain from the left, or from the right on a mirrored device. The body's stripes
# join the ring on the side away from the gates, and other terminals take stubs to the
# channel that holds their net. Rings of unequal height meet edge to edge, so each
# device draws the metal1 over its own ring sides.
proc draw_mos {name row x y below above mirror} {
    lassign $row groups gate_side body
    lassign [device_info $name $row] model w l nf nets
    set shape [mos_shape $name $row]
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $rx1}]
    set dy [expr {$y - $ry1}]
    getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
    lassign [dict get $shape ring_metal] b1 b2 t1 t2
    set x2 [expr {$rx2 + $dx}]
    paint_box metal1 $x [expr {$b1 + $dy}] $x2 [expr {$b2 + $dy}]
    paint_box metal1 $x [expr {$t1 + $dy}] $x2 [expr {$t2 + $dy}]
    lassign $nets drain gate source
    set far [expr {$gate_side eq "top" ? $b2 + $dy : $t1 + $dy}]
    set near [expr {$gate_side eq "top" ? $t1 + $dy : $b2 + $dy}]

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
            paint_box metal1 [expr {$sx - 0.115}] [expr {$gate_side eq "top" ? $b - 0.06 : $d + 0.06}] [expr {$sx + 0.115}] $far
            continue
        }
        set channel [channel_of $net $below $above]
        # Pads stay within the stripe's own metal on narrow devices.
        set middle [expr {($b + $d) / 2.0}]
        set vy [expr {$channel == $above ? max($d - 0.24, $middle) : min($b + 0.24, $middle)}]
        set py1 [expr {max($vy - 0.215, min($b - 0.06, $vy - 0.16))}]
        set py2 [expr {min($vy + 0.215, max($d + 0.06, $vy + 0.16))}]
        square via1 $sx $vy 0.26
        paint_box metal1 [expr {$sx - 0.13}] $py1 [expr {$sx + 0.13}] $py2
        paint_box metal2 [expr {$sx - 0.13}] $py1 [expr {$sx + 0.13}] $py2
        add_stub $net $sx $vy $channel
    }

    # One metal1 bar over the gate contacts, tied to the ring on a dummy.
    lassign [shift [bounds [dict get $shape pads]] $dx $dy] a b c d
    set gx [expr {($a + $c) / 2.0}]
    set gy [expr {($b + $d) / 2.0}]
    paint_box metal1 [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]
    if {$gate eq $body} {
        paint_box metal1 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] $near
    } else {
        square via1 $gx $gy 0.26
        paint_box metal1 [expr {$gx - 0.16}] [expr {$gy - 0.13}] [expr {$gx + 0.16}] [expr {$gy + 0.13}]
        paint_box metal2 [expr {$gx - 0.13}] [expr {$gy - 0.16}] [expr {$gx + 0.13}] [expr {$gy + 0.16}]
        add_stub $gate $gx $gy [channel_of $gate $below $above]
    }
    return [list $x $y $x2 [expr {$ry2 + $dy}] [expr {($b1 + $b2) / 2.0 + $dy}] [expr {($t1 + $t2) / 2.0 + $dy}]]
}

# The body is tied to its track at the outermost dummies, which have no stubs.
# Returns the rings' bounds.
proc place_row {row y below above} {
    lassign $row groups gate_side body
    set width 0
    foreach name [lindex $groups 0] {
        lassign [dict get [mos_shape $name $row] ring] x1 - x2
        set width [expr {$width + $x2 - $x1}]
    }
    set x [expr {-$width / 2.0}]
    set boxes {}
    foreach group $groups {
        set half [expr {[llength $group] / 2.0}]
        set index 0
        foreach name $group {
            set ring [draw_mos $name $row $x $y $below $above [expr {$index >= $half}]]
            lappend boxes $ring
            set x [lindex $ring 2]
            incr index
        }
    }
    set channel [channel_of $body $below $above]
    set dummies [lsearch -all [concat {*}$groups] DUMMY]
    foreach box [list [lindex $boxes [lindex $dummies 0]] [lindex $boxes [lindex $dummies end]]] {
        lassign $box x1 - x2 - bottom top
        set tx [expr {($x1 + $x2) / 2.0}]
        set ty [expr {$channel == $above ? $top : $bottom}]
        via1_at $tx $ty
        add_stub $body $tx $ty $channel
    }
    return [bounds [lmap box $boxes {lrange $box 0 3}]]
}

# TRACKS
# Tracks start one row gap above the floor. Returns the floor of what lies above.
set tracks [dict create]
proc assign_tracks {channel floor} {
    global tracks channels track_pitch row_gap
    set position [expr {$floor + $row_gap}]
    foreach net [lindex $channels $channel] {
        dict set tracks $channel $net $position
        set position [expr {$position + $track_pitch}]
    }
    return [expr {$position - $track_pitch + $row_gap + 1.0}]
}

# START
load bias_build
box 0 0 0 0

# TRANSISTOR ROWS
set floor 0.0
set index 0
foreach row $rows {
    set y [assign_tracks $index $floor]
    set box [place_row $row $y $index [expr {$index + 1}]]
    if {[lindex $row 2] eq "vdda"} {
        lassign $box x1 y1 x2 y2
        paint_box nwell [expr {$x1 - $well_grow}] [expr {$y1 - $well_grow}] [expr {$x2 + $well_grow}] [expr {$y2 + $well_grow}]
    }
    set floor [expr {[lindex $box 3] + 1.0}]
    incr index
}
set res_channel $index
set res_y [assign_tracks $res_channel $floor]

# RESISTOR ARRAY
# Each string zig-zags through its units, entering a unit at one head and leaving at
# the other. Neighbours are linked on metal1 at the heads' outer contacts. A link that
# passes over other units runs on its string's jump layer: metal2 on the outer contacts
# clears the other string's heads, whose metal3 links use the inner contacts.
set units {}
set slots [dict create]
set index 0
foreach name $resistors {
    if {$name ne "DUMMY"} { dict lappend slots $name $index }
    incr index
}
set kinds {}
set centroids {}
dict for {prefix ends} $strings {
    set names [lsearch -all -inline -regexp [dict keys $devices] "^${prefix}\\d+\$"]
    if {[llength $names] != [llength [dict get $slots $prefix]]} { error "$prefix: [llength $names] units in the netlist" }
    set degree [dict create]
    foreach name $names {
        set device [dict get $devices $name]
        lappend kinds [list [dict get $device model] [dict get $device l]]
        foreach net [lrange [dict get $device nets] 0 1] { dict incr degree $net }
    }
    set open [lsort [dict keys [dict filter $degree value 1]]]
    if {$open ne [lsort $ends]} { error "$prefix: string ends $open" }
    set centroid [expr {[tcl::mathop::+ {*}[dict get $slots $prefix]] / double([llength $names])}]
    puts "$prefix centroid [format %.3f $centroid]"
    lappend centroids $centroid
}
if {[llength [lsort -unique -real $centroids]] != 1} { error "string centroids differ: $centroids" }
if {[llength [lsort -unique $kinds]] != 1} { error "resistor units differ: [lsort -unique $kinds]" }
lassign [lindex $kinds 0] model length
set unit [res_prototype $model $length $res_fingers]
lassign [dict get $unit ring] rx1 ry1 rx2 ry2
lassign [dict get $unit ring_metal] b1 b2 t1 t2
set pitch [expr {$rx2 - $rx1}]
set res_width [expr {$pitch * [llength $resistors]}]
set dy [expr {$res_y - $ry1}]
# A unit's heads are {x outer inner}, lower first, with two contact heights.
for {set index 0} {$index < [llength $resistors]} {incr index} {
    set dx [expr {-$res_width / 2.0 + $index * $pitch - $rx1}]
    getcell [dict get $unit cell] child 0 0 parent [um $dx] [um $dy]
    lassign [lmap head [dict get $unit heads] {shift $head $dx $dy}] low high
    lassign $low a b c
    lassign $high e - g d
    lappend units [list [list [expr {($a + $c) / 2.0}] [expr {$b + 0.4}] [expr {$b + 1.4}]] \
        [list [expr {($e + $g) / 2.0}] [expr {$d - 0.4}] [expr {$d - 1.4}]]]
}
set ring_low [expr {($b1 + $b2) / 2.0 + $dy}]
set ring_high [expr {($t1 + $t2) / 2.0 + $dy}]
paint_box metal1 [expr {-$res_width / 2.0}] [expr {$b1 + $dy}] [expr {$res_width / 2.0}] [expr {$b2 + $dy}]
paint_box metal1 [expr {-$res_width / 2.0}] [expr {$t1 + $dy}] [expr {$res_width / 2.0}] [expr {$t2 + $dy}]

# String ends on vssa join the ring, others take a stub to the channel on their side
# (0 below, 1 above).
proc string_end {net slot side} {
    global units ring_low ring_high res_channel
    lassign [lindex $units $slot $side] x y
    square viali $x $y 0.17
    if {$net eq "vssa"} {
        paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.2 * (2 * $side - 1)}] [expr {$x + 0.13}] \
            [expr {$side ? $ring_high : $ring_low}]
        return
    }
    via1_at $x $y
    add_stub $net $x $y [expr {$res_channel + $side}]
}

proc link {layer first second side} {
    global units
    lassign [lindex $units $first $side] x1 outer inner
    lassign [lindex $units $second $side] x2
    if {$layer eq "metal3"} {
        foreach x [list $x1 $x2] {
            square viali $x $inner 0.17
            via1_at $x $inner
            paint_box metal2 [expr {$x - 0.16}] [expr {$inner - 0.23}] [expr {$x + 0.16}] [expr {$inner + 0.23}]
            square via2 $x $inner 0.28
        }
        paint_box metal3 [expr {$x1 - 0.2}] [expr {$inner - 0.2}] [expr {$x2 + 0.2}] [expr {$inner + 0.2}]
        return
    }
    foreach x [list $x1 $x2] {
        square viali $x $outer 0.17
        if {$layer eq "metal2"} { via1_at $x $outer }
    }
    paint_box $layer [expr {$x1 - 0.16}] [expr {$outer - 0.2}] [expr {$x2 + 0.16}] [expr {$outer + 0.2}]
}

set index 0
foreach name $resistors {
    if {$name eq "DUMMY"} {
        string_end vssa $index 0
        string_end vssa $index 1
    }
    incr index
}
dict for {prefix ends} $strings {
    set list [dict get $slots $prefix]
    string_end [lindex $ends 0] [lindex $list 0] 0
    for {set unit 0} {$unit < [llength $list] - 1} {incr unit} {
        set first [lindex $list $unit]
        set second [lindex $list [expr {$unit + 1}]]
        set layer [expr {$second - $first == 1 ? "metal1" : [dict get $jump_layers $prefix]}]
        link $layer $first $second [expr {1 - $unit % 2}]
    }
    string_end [lindex $ends 1] [lindex $list end] [expr {1 - $unit % 2}]
}
foreach tx [list [expr {-$res_width / 2.0 + 1.0}] [expr {$res_width / 2.0 - 1.0}]] {
    via1_at $tx $ring_high
    add_stub vssa $tx $ring_high [expr {$res_channel + 1}]
}
set floor [assign_tracks [expr {$res_channel + 1}] [expr {$ry2 + $dy + 1.0}]]

# CAPACITOR
# The trip hold capacitor sits clear of the last track, right of the trunks, and its
# leads drop on metal4, the bottom plate's from the kit's contact strip.
set device [dict get $devices $cap]
set shape [cap_prototype [dict get $device model] [dict get $device w] [dict get $device l]]
lassign [dict get $shape metal3] mx1
lassign [dict get $shape plate] - py1
set dx [expr {$res_width / 4.0 - $mx1}]
set dy [expr {$floor - 1.0 - $row_gap + $track_width / 2.0 + $mim_clearance - $py1}]
getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
lassign [dict get $device nets] top bottom
lassign [shift [dict get $shape contact] $dx $dy] a b c d
add_stub $top [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] [expr {$res_channel + 1}] metal4
lassign [shift [dict get $shape strip] $dx $dy] a b c d
add_stub $bottom [expr {($a + $c) / 2.0}] [expr {$b + 0.2}] [expr {$res_channel + 1}] metal4

# STUBS
# Metal2 stubs of different nets must not meet, nor metal4 leads and trunks.
set reach [dict create]
set spans {}
set bars {}
set landings [dict create]
foreach stub $stubs {
    lassign $stub net x y channel layer
    set ty [dict get $tracks $channel $net]
    if {$layer eq "metal2"} {
        paint_box metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        paint_box metal2 [expr {$x - 0.14}] [expr {$ty - 0.23}] [expr {$x + 0.14}] [expr {$ty + 0.23}]
        # A stub that lands beside another of its net shares that one's via2.
        set shared [lmap other [expr {[dict exists $landings $channel,$net] ? [dict get $landings $channel,$net] : {}}] {
            expr {abs($other - $x) < 0.6 ? $other : [continue]}}]
        if {[llength $shared]} {
            paint_box metal2 $x [expr {$ty - 0.23}] [lindex $shared 0] [expr {$ty + 0.23}]
        } else {
            square via2 $x $ty 0.28
            dict lappend landings $channel,$net $x
        }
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

# TRUNKS
dict for {net x} $trunk_x {
    set ys {}
    dict for {channel nets} $tracks {
        if {[dict exists $nets $net]} {
            lappend ys [dict get $nets $net]
            dict lappend reach $channel,$net $x
        }
    }
    set half [expr {$trunk_width / 2.0}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    paint_box metal4 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    foreach ty $ys { square via3 $x $ty 0.32 }
    lappend bars [list $net $x $half [expr {$low - $half}] [expr {$high + $half}]]
}
foreach {list gap} [list $spans 0.14 $bars 0.3] {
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
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 1.0)}]   ;# metal3 minimum area
        paint_box metal3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    }
}

# PORTS
# Each port is labelled on its track's left end.
set index 1
foreach net $port_order {
    set channel [dict get $port_channel $net]
    set ty [dict get $tracks $channel $net]
    set x [tcl::mathfunc::min {*}[dict get $reach $channel,$net]]
    box [um [expr {$x - 0.2}]] [um [expr {$ty - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$ty + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

# OUTPUT
# Neighbouring guard rings overlap, which Magic accepts only within one cell.
load bias_build
flatten bias
load bias
select top cell
puts "bias size [format {%.2f x %.2f} [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]] um"
save bias
gds write bias.gds
quit -noprompt
