# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gain.tcl
# Sizes and nets come from the schematic netlist, so a size change needs no edit here.

set netlist build/netlist/gain.spice
set out build/layout
file mkdir $out

# FLOORPLAN
# Rows from bottom to top, each centred on x = 0, with a channel of metal3 tracks below
# each transistor row and one between the last of them and the loads. A row is
# {devices gate_side body dummy}: gate_side is the ring side where the gate contacts lie
# (the diffusion stripes on the body net join the ring on the other side), and each
# DUMMY has every terminal on the body net and as many fingers of the named device as
# dummy gives. The tail mirror has its own vdda n-well, its two diodes among the five
# tail units. The input pair is a common-centroid quad in one n-well on tail (A on det_n
# and gain_p, B on det_p and gain_n: A B B A over B A A B). The loads are serpentines
# above the top channel, interdigitated A B A B between two dummies.
set rows {
    {{DUMMY M3 M4 M1 M5 M2 M6 M7 DUMMY} bottom vdda {M1 1}}
    {{DUMMY M8 M12 M13 M9 DUMMY} top tail {M8 1}}
    {{DUMMY M14 M10 M11 M15 DUMMY} bottom tail {M8 1}}
}
set loads {DUMMY R1 R3 R2 R4 DUMMY}
set res_fingers 12       ;# fingers of each load serpentine, even so that both ends face the channel
set dummy_fingers 2

# Tracks of each channel from the bottom, those of stubs that come up first, so that
# rising and falling stubs of different nets never share a stretch of metal2. Nets not
# listed (the loads' midpoints, vssa) follow in the top channel.
set channels {{ib_gain vdda} {gain_p tail gain_n} {det_n det_p} {gain_p tail gain_n}}
# Gate contacts of the two pair rows sit on either side of their unit's centre, so that
# the stubs of det_n and det_p never stack in the channel between the rows.
set gate_shift {0 -1.145 1.145}
# Nets on two channels climb on metal4 trunks over the pair.
set trunk_x {gain_p -3.0 tail 0.0 gain_n 3.0}
set port_order {vdda vssa ib_gain det_p det_n gain_p gain_n}
set port_channel {vdda 0 ib_gain 0 det_p 2 det_n 2 gain_p 3 gain_n 3 vssa 3}

# GEOMETRY
set row_gap 0.8          ;# ring to the first track and last track to the next ring
set track_pitch 0.9
set track_width 0.40
set trunk_width 0.4
set well_grow 0.265      ;# n-well beyond the ring centre, as the generator draws it
set ring_vias 80         ;# contacts to metal1 along a ring side, short of the corners that
                         ;# neighbouring rings share, in percent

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
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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

proc bounds {list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $list {
        lassign $rect a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# The ring's metal1 on its top and bottom sides, from the generator's contact rows.
proc ring_metal {rects layer} {
    set sides [lsort -real -index 1 [lmap rect [dict get $rects $layer] {
        expr {[lindex $rect 2] - [lindex $rect 0] > 1.0 ? $rect : [continue]}}]]
    lassign [lindex $sides 0] - b1 - b2
    lassign [lindex $sides end] - t1 - t2
    return [list [expr {$b1 - 0.03}] [expr {$b2 + 0.03}] [expr {$t1 - 0.03}] [expr {$t2 + 0.03}]]
}

set prototypes [dict create]
proc mos_prototype {model w l nf gate_side} {
    global prototypes ring_vias
    set key "$model $w $l $nf $gate_side"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set name [string map {. p} "gain_${model}_w${w}_l${l}_nf${nf}_$gate_side"]
    load $name
    box 0 0 0 0
    set top [expr {$gate_side eq "top"}]
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf $nf m 1 guard 1 \
        topc $top botc [expr {!$top}] viagt $ring_vias viagb $ring_vias viagl 0 viagr 0]]
    save $name
    load gain_build
    set rects [mag_rects $name.mag]
    set stripes [lsort -real -index 0 [dict get $rects pdiffc]]
    set pads [lsort -real -index 0 [dict get $rects polycont]]
    set shape [dict create cell $name ring [dict get $rects bbox] stripes $stripes pads $pads \
        ring_metal [ring_metal $rects nsubdiffcont]]
    dict set prototypes $key $shape
    return $shape
}

# Magic extracts a serpentine's length along its path, bends and end contacts counted,
# so a load unit's finger length is trimmed until its extraction reads the schematic's.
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

# A dummy takes the units' finger as it is.
proc res_prototype {model length fingers {finger ""}} {
    global prototypes ring_vias
    set key "$model $length $fingers $finger"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set trim [expr {$finger eq ""}]
    if {$trim} { set finger [format %.2f [expr {double($length) / $fingers}]] }
    for {set pass 0} {$pass < 4} {incr pass} {
        set name [string map {. p} "gain_${model}_l${finger}_x$fingers"]
        load $name
        box 0 0 0 0
        sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list l $finger nx $fingers snake 1 \
            guard 1 viagb $ring_vias viagt 0 viagl 0 viagr 0]]
        save $name
        set drawn [extracted_length $name]
        set error [expr {$length - $drawn}]
        if {!$trim || abs($error) < 0.5 * $fingers * 0.01} break
        set finger [format %.2f [expr {$finger + $error / $fingers}]]
    }
    load gain_build
    set rects [mag_rects $name.mag]
    set heads [lsort -real -index 0 [dict get $rects xpolycontact]]
    set shape [dict create cell $name ring [dict get $rects bbox] heads $heads finger $finger \
        length $drawn ring_metal [ring_metal $rects psubdiffcont]]
    dict set prototypes $key $shape
    return $shape
}

# DRAWING
# Stubs carry each terminal on metal2 to its net's track in the channel below or above
# the row: {net x y channel}.
set stubs {}

proc add_stub {net x y channel} {
    global stubs
    lappend stubs [list $net $x $y $channel]
}

proc channel_of {net below above} {
    global channels
    if {$net in [lindex $channels $below]} { return $below }
    if {$net in [lindex $channels $above]} { return $above }
    error "net $net has no track next to its row"
}

proc device_info {name row} {
    global devices
    lassign $row names gate_side body dummy
    if {$name eq "DUMMY"} {
        lassign $dummy like fingers
        set device [dict get $devices $like]
        set w [format %g [expr {[dict get $device w] / [dict get $device nf]}]]
        return [list [dict get $device model] $w [dict get $device l] $fingers [list $body $body $body $body]]
    }
    set device [dict get $devices $name]
    set nf [dict get $device nf]
    set w [expr {[dict get $device w] / $nf}]
    return [list [dict get $device model] [format %g $w] [dict get $device l] $nf [dict get $device nets]]
}

# Draws one transistor with its ring's lower left corner at x, y. Stripes alternate
# source and drain from the left, or from the right on a mirrored device. The body net's
# stripes join the ring on the side away from the gates; other stripes and the gate
# take stubs to the channel that holds their net.
proc draw_mos {name row x y below above mirror shift} {
    lassign $row names gate_side body
    lassign [device_info $name $row] model w l nf nets
    set shape [mos_prototype $model $w $l $nf $gate_side]
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $rx1}]
    set dy [expr {$y - $ry1}]
    getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
    lassign [dict get $shape ring_metal] bottom1 bottom2 top1 top2
    lassign $nets drain gate source
    set far [expr {$gate_side eq "top" ? $bottom2 + $dy : $top1 + $dy}]
    set near [expr {$gate_side eq "top" ? $top1 + $dy : $bottom2 + $dy}]

    set stripes [dict get $shape stripes]
    set count [llength $stripes]
    set index 0
    foreach stripe $stripes {
        lassign $stripe a b c d
        set sx [expr {($a + $c) / 2.0 + $dx}]
        set sy1 [expr {$b - 0.06 + $dy}]
        set sy2 [expr {$d + 0.06 + $dy}]
        set place [expr {$mirror ? $count - 1 - $index : $index}]
        set net [expr {$place % 2 ? $drain : $source}]
        incr index
        if {$net eq $body} {
            paint_box metal1 [expr {$sx - 0.115}] [expr {$gate_side eq "top" ? $sy1 : $sy2}] [expr {$sx + 0.115}] $far
            continue
        }
        set channel [channel_of $net $below $above]
        set up [expr {$channel == $above}]
        set vy [expr {$up ? $sy2 - 0.3 : $sy1 + 0.3}]
        square via1 $sx $vy 0.26
        paint_box metal1 [expr {$sx - 0.13}] [expr {$vy - 0.215}] [expr {$sx + 0.13}] [expr {$vy + 0.215}]
        paint_box metal2 [expr {$sx - 0.13}] [expr {$vy - 0.215}] [expr {$sx + 0.13}] [expr {$vy + 0.215}]
        add_stub $net $sx $vy $channel
    }

    # One metal1 bar over the gate contacts, tied to the ring on a dummy.
    set pads [dict get $shape pads]
    lassign [bounds $pads] a b c d
    set gy [expr {($b + $d) / 2.0 + $dy}]
    paint_box metal1 [expr {$a - 0.06 + $dx}] [expr {$b - 0.03 + $dy}] [expr {$c + 0.06 + $dx}] [expr {$d + 0.03 + $dy}]
    set gx [expr {($a + $c) / 2.0 + $dx}]
    if {$gate eq $body} {
        paint_box metal1 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] $near
    } else {
        set gx [expr {$gx + $shift}]
        square via1 $gx $gy 0.26
        paint_box metal1 [expr {$gx - 0.16}] [expr {$gy - 0.13}] [expr {$gx + 0.16}] [expr {$gy + 0.13}]
        paint_box metal2 [expr {$gx - 0.13}] [expr {$gy - 0.16}] [expr {$gx + 0.13}] [expr {$gy + 0.16}]
        add_stub $gate $gx $gy [channel_of $gate $below $above]
    }
    return [list [expr {$rx1 + $dx}] [expr {$ry1 + $dy}] [expr {$rx2 + $dx}] [expr {$ry2 + $dy}]]
}

proc row_shapes {row} {
    lassign $row names gate_side
    return [lmap name $names {
        lassign [device_info $name $row] model w l nf
        mos_prototype $model $w $l $nf $gate_side
    }]
}

proc width_of {shapes} {
    set total 0
    foreach shape $shapes {
        lassign [dict get $shape ring] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1}]
    }
    return $total
}

# A row's rings overlap edge to edge, and one metal1 bar runs over each ring side,
# tied to the body's track at both ends of the row.
proc place_row {row y below above shift} {
    lassign $row names gate_side body
    set shapes [row_shapes $row]
    set x [expr {-[width_of $shapes] / 2.0}]
    set boxes {}
    set half [expr {[llength $names] / 2.0}]
    set index 0
    foreach name $names {
        set ring [draw_mos $name $row $x $y $below $above [expr {$index >= $half}] $shift]
        lappend boxes $ring
        set x [lindex $ring 2]
        incr index
    }
    lassign [bounds $boxes] x1 y1 x2 y2
    lassign [dict get [lindex $shapes 0] ring] - ry1
    lassign [dict get [lindex $shapes 0] ring_metal] b1 b2 t1 t2
    set dy [expr {$y - $ry1}]
    paint_box metal1 [expr {$x1 + 0.03}] [expr {$b1 + $dy}] [expr {$x2 - 0.03}] [expr {$b2 + $dy}]
    paint_box metal1 [expr {$x1 + 0.03}] [expr {$t1 + $dy}] [expr {$x2 - 0.03}] [expr {$t2 + $dy}]
    set channel [channel_of $body $below $above]
    set ty [expr {$channel == $above ? ($t1 + $t2) / 2.0 + $dy : ($b1 + $b2) / 2.0 + $dy}]
    foreach box [list [lindex $boxes 0] [lindex $boxes end]] {
        set tx [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
        via1_at $tx $ty
        add_stub $body $tx $ty $channel
    }
    return [list $x1 $y1 $x2 $y2]
}

# TRACKS
set tracks [dict create]
proc assign_tracks {channel y} {
    global tracks track_pitch row_gap channels stubs
    set nets [lindex $channels $channel]
    foreach stub $stubs {
        lassign $stub net - - stub_channel
        if {$stub_channel == $channel && $net ni $nets && $net ne "vssa"} { lappend nets $net }
    }
    if {$channel == [llength $channels] - 1} { lappend nets vssa }
    set position [expr {$y + $row_gap}]
    foreach net $nets {
        dict set tracks $channel $net $position
        set position [expr {$position + $track_pitch}]
    }
    return [expr {$position - $track_pitch + $row_gap}]
}

# START
load gain_build
box 0 0 0 0

# TRANSISTOR ROWS
set y 0.0
set channel_floor [list $y]
set wells {}
set row_index 0
foreach row $rows {
    # The channel below this row takes its tracks once the row's stubs are known, so the
    # row is drawn first at a height that leaves room for them.
    set count [llength [lindex $channels $row_index]]
    set y [expr {[lindex $channel_floor end] + 2 * $row_gap + ($count - 1) * $track_pitch + 1.0}]
    set box [place_row $row $y $row_index [expr {$row_index + 1}] [lindex $gate_shift $row_index]]
    lappend wells [list [lindex $row 2] $box]
    lappend channel_floor [expr {[lindex $box 3] + 1.0}]
    incr row_index
}
for {set channel 0} {$channel < [llength $rows]} {incr channel} {
    assign_tracks $channel [lindex $channel_floor $channel]
}

# One n-well over each body's rows, tied by the rings.
set merged [dict create]
foreach well $wells {
    lassign $well body box
    dict lappend merged $body $box
}
dict for {body boxes} $merged {
    lassign [bounds $boxes] x1 y1 x2 y2
    paint_box nwell [expr {$x1 - $well_grow}] [expr {$y1 - $well_grow}] [expr {$x2 + $well_grow}] [expr {$y2 + $well_grow}]
}

# LOADS
# The serpentines' rings overlap edge to edge like the transistors'. Each end contact
# takes a stub down to its net's track, except those on vssa, which join the ring's metal.
set top_channel [expr {[llength $channels] - 1}]
set units {}
foreach name $loads {
    if {$name eq "DUMMY"} {
        set like [dict get $devices [lindex $loads 1]]
        set unit [res_prototype [dict get $like model] [dict get $like l] $res_fingers]
        set dummy [res_prototype [dict get $like model] 0 $dummy_fingers [dict get $unit finger]]
        lappend units [list $dummy {vssa vssa}]
    } else {
        set device [dict get $devices $name]
        lappend units [list [res_prototype [dict get $device model] [dict get $device l] $res_fingers] \
            [lrange [dict get $device nets] 0 1]]
    }
}
set load_width [width_of [lmap unit $units {lindex $unit 0}]]
set top_nets [lsort -unique [concat [lindex $channels $top_channel] vssa {*}[lmap unit $units {lindex $unit 1}]]]
set load_y [expr {[lindex $channel_floor end] + 2 * $row_gap + ([llength $top_nets] - 1) * $track_pitch + 1.0}]
set x [expr {-$load_width / 2.0}]
set index 0
set half [expr {[llength $units] / 2.0}]
foreach unit $units {
    lassign $unit shape nets
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $rx1}]
    set dy [expr {$load_y - $ry1}]
    getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
    lassign [dict get $shape ring_metal] b1 b2
    if {$index >= $half} { set nets [lreverse $nets] }
    foreach head [dict get $shape heads] net $nets {
        lassign $head a b c d
        set hx [expr {($a + $c) / 2.0 + $dx}]
        set hy [expr {$b + 0.4 + $dy}]
        square viali $hx $hy 0.17
        if {$net eq "vssa"} {
            paint_box metal1 [expr {$hx - 0.13}] [expr {$b2 + $dy}] [expr {$hx + 0.13}] [expr {$hy + 0.2}]
            continue
        }
        square via1 $hx $hy 0.26
        paint_box metal1 [expr {$hx - 0.13}] [expr {$hy - 0.2}] [expr {$hx + 0.13}] [expr {$hy + 0.2}]
        paint_box metal2 [expr {$hx - 0.13}] [expr {$hy - 0.2}] [expr {$hx + 0.13}] [expr {$hy + 0.2}]
        add_stub $net $hx $hy $top_channel
    }
    set x [expr {$rx2 + $dx}]
    incr index
}
set ring_y [expr {($b1 + $b2) / 2.0 + $dy}]
paint_box metal1 [expr {-$load_width / 2.0 + 0.03}] [expr {$b1 + $dy}] [expr {$load_width / 2.0 - 0.03}] [expr {$b2 + $dy}]
foreach tx [list [expr {-$load_width / 2.0 + 1.0}] [expr {$load_width / 2.0 - 1.0}]] {
    via1_at $tx $ring_y
    add_stub vssa $tx $ring_y $top_channel
}
set last [assign_tracks $top_channel [lindex $channel_floor end]]
if {$last > $load_y - 1.0 + 1e-6} { error "top channel runs into the loads" }

# STUBS
# Each stub runs on metal2 to its track, where a via2 drops it to metal3. Stubs of
# different nets must not meet.
set reach [dict create]
set spans {}
foreach stub $stubs {
    lassign $stub net x y channel
    set ty [dict get $tracks $channel $net]
    paint_box metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    paint_box metal2 [expr {$x - 0.14}] [expr {$ty - 0.23}] [expr {$x + 0.14}] [expr {$ty + 0.23}]
    square via2 $x $ty 0.28
    dict lappend reach $channel,$net $x
    lappend spans [list $net $x [expr {min($y, $ty) - 0.23}] [expr {max($y, $ty) + 0.23}]]
}
foreach first $spans {
    lassign $first net x y1 y2
    foreach second $spans {
        lassign $second other ox oy1 oy2
        if {$other ne $net && abs($x - $ox) < 0.46 && $oy1 < $y2 && $oy2 > $y1} {
            error "stubs of $net and $other meet at x = $x"
        }
    }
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
    paint_box metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    foreach ty $ys { square via3 $x $ty 0.32 }
}

# TRACKS
dict for {channel nets} $tracks {
    dict for {net ty} $nets {
        set xs [dict get $reach $channel,$net]
        set half [expr {$track_width / 2.0}]
        paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $half}]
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
load gain_build
flatten gain
load gain
select top cell
puts "gain size [format {%.2f x %.2f} [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]] um"
save gain
gds write gain.gds
quit -noprompt
