# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tmux.tcl
# Sizes and nets come from the schematic netlist, so a size change needs no edit here.

set netlist build/netlist/tmux.spice
set out build/layout
file mkdir $out

# FLOORPLAN
# Columns from the left, each a PMOS in the upper row over an NMOS in the lower one: the
# select inverter, a gap for the select trunks, then the test, signal and reference gates
# and the reference well's pull-down. The PMOS row shares one n-well and its gates face
# the channel above, the NMOS gates the channel below. Sources and drains of both rows
# meet in the middle channel, where the signal and reference tracks mirror each other
# about an empty stretch of the sel_b track.
set columns {{MIP MIN} GAP {MP2 MN2} {MP1 MN1} {MP3 MN3} {{} MN4}}

# Tracks of each channel from the bottom.
set channels {
    {vssa test_sel sel_b}
    {test_in gain_p body_sig sel_b body_ref gain_n}
    {sel_b test_sel vdda}
}
set outputs {body_sig body_ref}   ;# tracks run to the right edge, every other port's to the left

# GEOMETRY
set gap 1.4              ;# between the inverter's rings and the gates'
set ring_margin 0.5      ;# channel edge to a ring's centre line
set row_gap 0.8          ;# channel edge to its first and last track
set track_pitch 0.9
set track_width 0.4
set trunk_pitch 0.8
set trunk_width 0.4
set well_grow 0.265      ;# n-well beyond the ring centre, as the generator draws it
set bar_half 0.115       ;# ring metal1 about the ring's centre line
set ring_vias 80         ;# contacts to metal1 along a ring side, in percent

# NETLIST
proc read_netlist {path} {
    set ports {}
    set devices [dict create]
    set text [read [set handle [open $path]]]
    close $handle
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} { set ports [regexp -all -inline {\S+} $rest] }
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
    return [list $ports $devices]
}
lassign [read_netlist $netlist] ports devices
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

# Metal1 runs along x, or along y on a stripe.
proc via1_at {x y {along x}} {
    set long [expr {$along eq "x" ? 0.16 : 0.13}]
    set short [expr {$along eq "x" ? 0.13 : 0.16}]
    square via1 $x $y 0.26
    paint_box metal1 [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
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
# .mag file gives the contacts that the wiring needs.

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

set prototypes [dict create]
proc mos_shape {name gate_side} {
    global prototypes devices ring_vias
    set device [dict get $devices $name]
    set model [dict get $device model]
    set nf [dict get $device nf]
    set w [format %g [expr {[dict get $device w] / $nf}]]
    set l [dict get $device l]
    set key "$model $w $l $nf $gate_side"
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }
    set cell [string map {. p} "tmux_${model}_w${w}_l${l}_nf${nf}_$gate_side"]
    load $cell
    box 0 0 0 0
    set top [expr {$gate_side eq "top"}]
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf $nf m 1 guard 1 \
        topc $top botc [expr {!$top}] viagt $ring_vias viagb $ring_vias viagl 0 viagr 0]]
    save $cell
    load tmux_build
    set rects [mag_rects $cell.mag]
    set stripes [expr {[dict exists $rects pdiffc] ? [dict get $rects pdiffc] : [dict get $rects ndiffc]}]
    set shape [dict create cell $cell ring [dict get $rects bbox] stripes [lsort -real -index 0 $stripes] \
        pads [dict get $rects polycont]]
    dict set prototypes $key $shape
    return $shape
}

proc ring_size {shape} {
    lassign [dict get $shape ring] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# DRAWING
# Stubs carry each terminal on metal2 to its net's track: {net x y channel}.
set stubs {}
proc add_stub {net x y channel} {
    global stubs channels
    if {$net ni [lindex $channels $channel]} { error "net $net has no track in channel $channel" }
    lappend stubs [list $net $x $y $channel]
}

# Draws a transistor with its ring's lower left corner at x, y. Stripes alternate drain
# and source from the left, so that each gate takes its input on the left. Stripes on the
# body join the ring on the side away from the gate, other stripes take stubs to the
# channel on that side, and the gate a stub to the channel on its own side.
proc draw_mos {name x y gate_side gate_channel stripe_channel} {
    global devices bar_half
    set shape [mos_shape $name $gate_side]
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set dx [expr {$x - $rx1}]
    set dy [expr {$y - $ry1}]
    getcell [dict get $shape cell] child 0 0 parent [um $dx] [um $dy]
    lassign [dict get $devices $name nets] drain gate source body
    set up [expr {$gate_side eq "top"}]
    set far [expr {$up ? $y + $bar_half : $y + $ry2 - $ry1 - $bar_half}]

    set index 0
    foreach stripe [dict get $shape stripes] {
        lassign [shift $stripe $dx $dy] a b c d
        set sx [expr {($a + $c) / 2.0}]
        set net [expr {$index % 2 ? $source : $drain}]
        incr index
        if {$net eq $body} {
            paint_box metal1 [expr {$sx - 0.115}] [expr {$up ? $b - 0.06 : $d + 0.06}] [expr {$sx + 0.115}] $far
            continue
        }
        # The via sits off the stripe's centre, away from the gate, to clear the gate's own via.
        set vy [expr {($b + $d) / 2.0 + ($up ? -0.05 : 0.05)}]
        via1_at $sx $vy y
        add_stub $net $sx $vy $stripe_channel
    }

    # One metal1 bar over the gate contacts.
    lassign [shift [bounds [dict get $shape pads]] $dx $dy] a b c d
    paint_box metal1 [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]
    set gx [expr {($a + $c) / 2.0}]
    set gy [expr {($b + $d) / 2.0}]
    via1_at $gx $gy
    add_stub $gate $gx $gy $gate_channel

    # Metal1 along both ring sides, merging with the neighbours' rings.
    set x2 [expr {$x + $rx2 - $rx1}]
    set y2 [expr {$y + $ry2 - $ry1}]
    paint_box metal1 $x [expr {$y - $bar_half}] $x2 [expr {$y + $bar_half}]
    paint_box metal1 $x [expr {$y2 - $bar_half}] $x2 [expr {$y2 + $bar_half}]
    return [list $x $y $x2 $y2]
}

# One metal1 bar along a row's outer ring side, across the gap, tied to the body's track
# at both ends of the row.
proc tie_row {boxes side net channel} {
    global bar_half
    lassign [bounds $boxes] x1 y1 x2 y2
    set ty [expr {$side eq "bottom" ? $y1 : $y2}]
    paint_box metal1 [expr {$x1 + 0.03}] [expr {$ty - $bar_half}] [expr {$x2 - 0.03}] [expr {$ty + $bar_half}]
    foreach tx [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
        via1_at $tx $ty
        add_stub $net $tx $ty $channel
    }
}

# TRACKS
set tracks [dict create]
proc assign_tracks {channel y} {
    global tracks channels track_pitch row_gap
    set position [expr {$y + $row_gap}]
    foreach net [lindex $channels $channel] {
        dict set tracks $channel $net $position
        set position [expr {$position + $track_pitch}]
    }
    return [expr {$position - $track_pitch + $row_gap}]
}

# START
load tmux_build
box 0 0 0 0

# ROWS
# The NMOS rings share their lower side and the PMOS rings their upper one, so that each
# row's body bar runs straight along its outer channel.
set nmos_height 0
set pmos_height 0
foreach column [lsearch -all -inline -exact -not $columns GAP] {
    lassign $column pmos nmos
    if {$pmos ne ""} { set pmos_height [expr {max($pmos_height, [lindex [ring_size [mos_shape $pmos top]] 1])}] }
    if {$nmos ne ""} { set nmos_height [expr {max($nmos_height, [lindex [ring_size [mos_shape $nmos bottom]] 1])}] }
}
set nmos_y [expr {[assign_tracks 0 0.0] + $ring_margin}]
set floor [assign_tracks 1 [expr {$nmos_y + $nmos_height + $ring_margin}]]
set pmos_top [expr {$floor + $ring_margin + $pmos_height}]
assign_tracks 2 [expr {$pmos_top + $ring_margin}]

set x 0.0
set pmos_boxes {}
set nmos_boxes {}
foreach column $columns {
    if {$column eq "GAP"} {
        set gap_x [expr {$x + $gap / 2.0}]
        set x [expr {$x + $gap}]
        continue
    }
    lassign $column pmos nmos
    set width 0
    if {$pmos ne ""} {
        set height [lindex [ring_size [mos_shape $pmos top]] 1]
        lappend pmos_boxes [draw_mos $pmos $x [expr {$pmos_top - $height}] top 2 1]
        set width [lindex [ring_size [mos_shape $pmos top]] 0]
    }
    if {$nmos ne ""} {
        lappend nmos_boxes [draw_mos $nmos $x $nmos_y bottom 0 1]
        set width [expr {max($width, [lindex [ring_size [mos_shape $nmos bottom]] 0])}]
    }
    set x [expr {$x + $width}]
}
set right_edge $x
tie_row $nmos_boxes bottom vssa 0
tie_row $pmos_boxes top vdda 2

lassign [bounds $pmos_boxes] x1 y1 x2 y2
paint_box nwell [expr {$x1 - $well_grow}] [expr {$y1 - $well_grow}] [expr {$x2 + $well_grow}] [expr {$y2 + $well_grow}]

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
# Nets with tracks in more than one channel climb on metal4 in the gap.
set climbing {}
foreach net [lsort -unique [concat {*}$channels]] {
    if {[llength [lsearch -all -exact [concat {*}$channels] $net]] > 1} { lappend climbing $net }
}
set index 0
foreach net $climbing {
    set x [expr {$gap_x + ($index - ([llength $climbing] - 1) / 2.0) * $trunk_pitch}]
    set ys {}
    dict for {channel nets} $tracks {
        if {[dict exists $nets $net]} {
            lappend ys [dict get $nets $net]
            dict lappend reach $channel,$net $x
            square via3 $x [dict get $nets $net] 0.32
        }
    }
    set half [expr {$trunk_width / 2.0}]
    paint_box metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    incr index
}

# PORTS
# Each port's track runs to the cell's edge, where it is labelled: the outputs toward
# the VTC on the right, everything else on the left.
set labels {}
foreach net $ports {
    set channel [lsearch -exact [lmap nets $channels {expr {$net in $nets}}] 1]
    set edge [expr {$net in $outputs ? $right_edge : 0.0}]
    dict lappend reach $channel,$net $edge
    lappend labels [list $net [dict get $tracks $channel $net] $edge [expr {$net in $outputs ? -0.4 : 0.4}]]
}

dict for {channel nets} $tracks {
    dict for {net ty} $nets {
        set xs [dict get $reach $channel,$net]
        set half [expr {$track_width / 2.0}]
        paint_box metal3 [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.2)}] [expr {$ty - $half}] \
            [expr {min($right_edge, [tcl::mathfunc::max {*}$xs] + 0.2)}] [expr {$ty + $half}]
    }
}

set index 1
foreach label $labels {
    lassign $label net y edge length
    paint_box metal3 $edge [expr {$y - 0.2}] [expr {$edge + $length}] [expr {$y + 0.2}]
    label $net c metal3
    port make $index
    incr index
}

# OUTPUT
# Neighbouring guard rings overlap, which Magic accepts only within one cell.
load tmux_build
flatten tmux
load tmux
select top cell
puts "tmux size [format {%.2f x %.2f} [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]] um"
save tmux
gds write tmux.gds
quit -noprompt
