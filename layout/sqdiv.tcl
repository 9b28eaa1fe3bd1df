# VINTAR squarer/divider core

# device kinds: collector, base and emitter nets
array set kind {
    1p {AP AP VSSA}      1n {AN AN VSSA}
    2p {CP BP AP}        2n {CN BN AN}
    3p {VQL BP IDENP}    3n {VQL BN IDENN}
    4p {ISQ IDENP VSSA}  4n {ISQ IDENN VSSA}
    dp {IP IP CP}        dn {IN IN CN}
    fp {VQH IP BP}       fn {VQH IN BN}
    bp {BP V1 VSSA}      bn {BN V1 VSSA}
    cp {V2 V2 BP}        cn {V2 V2 BN}
    d3 {VQH VQH V2}      d2 {V2 V2 V1}      d1 {V1 V1 VSSA}
    r  {LK VSSA VSSA}
    x  {VSSA VSSA VSSA}
}

# kinds drawn from another cell than the kit's npn13G2 (layout/cells.py)
array set cell {x vintar_sqdiv_dummy}

# loop units: one quad a unit, quads across and up (2 N in all); quad rows alternate
# between the loops in the order p n n p
set quads {16 4}
set loops {p n}
set quad {{1 3} {4 2}}

# small groups, centred in rows above and below the quads: the rail stack, then the Q2
# collector diodes next to the quads
set top_rows [list \
    {d1 d2 d1 d3 d1 d2 d1 d3 d3 d1 d2 d1 d3 d1 d2 d1} \
    [lrepeat 4 dp dn dn dp]]
set bottom_rows {{fp cp fn fp cn fn bp bn fn cn fp fn cp fp}}

# dummy ring, and the dummies that pad the group rows
set ring x
set filler x

# Put the leakage replicas on every fourth place of the ring's top and bottom rows, so
# that they span the array's width as its units do.
set edge_rows [list [lrepeat 8 x r x x] [lrepeat 8 x x r x]]

set ports {VSSA IP IN IDENP IDENN ISQ VQH VQL AP AN LK V1}
set out build/layout

# pitches and widths (um); columns abut the kit cell's substrate rings
set pitch_x 6.3
set rail_w 0.28
set rail_pitch 0.9
set trunk_w 0.4
set trunk_pitch 0.8
set emitter_slots {-0.55 0.55 0.0}

proc rect {type x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $type
}

proc cut {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc add {listName net} {
    upvar $listName nets
    if {$net ni $nets} {lappend nets $net}
}

# Build the grid of kinds, top row first
lassign $quads across up
set width [expr {2 * $across}]
proc pad {row width filler} {
    set left [expr {($width - [llength $row]) / 2}]
    set right [expr {$width - [llength $row] - $left}]
    concat [lrepeat $left $filler] $row [lrepeat $right $filler]
}
set inner {}
foreach row $top_rows {lappend inner [pad $row $width $filler]}
for {set i 0} {$i < $up} {incr i} {
    # the lower half turns each quad by 180 degrees, so every device of each loop
    # shares the array's centre
    set turn [expr {2 * $i >= $up}]
    foreach half {0 1} {
        set row {}
        for {set j 0} {$j < $across} {incr j} {
            set loop [lindex $loops [expr {(($i + 1) / 2) % 2}]]
            set pair [lindex $quad [expr {$turn ? 1 - $half : $half}]]
            if {$turn} {set pair [lreverse $pair]}
            foreach q $pair {lappend row $q$loop}
        }
        lappend inner $row
    }
}
foreach row $bottom_rows {lappend inner [pad $row $width $filler]}
lassign $edge_rows edge_top edge_bottom
set grid [list [concat $ring [pad $edge_top $width $ring] $ring]]
foreach row $inner {lappend grid [concat $ring $row $ring]}
lappend grid [concat $ring [pad $edge_bottom $width $ring] $ring]
set grid [lreverse $grid]
set rows [llength $grid]
set cols [expr {$width + 2}]

# Collect each row's nets by terminal
for {set r 0} {$r < $rows} {incr r} {
    set coll($r) {}
    set base($r) {}
    set emit($r) {}
    foreach k [lindex $grid $r] {
        lassign $kind($k) c b e
        if {$c ne "VSSA"} {add coll($r) $c}
        if {$b ne "VSSA" && $b ne $c} {add base($r) $b}
        if {$e ne "VSSA"} {add emit($r) $e}
    }
    # VSSA goes last, so that it takes the middle rail where a row has three
    lappend emit($r) VSSA
    if {[llength $emit($r)] > [llength $emitter_slots]} {
        error "row $r needs emitter rails for $emit($r)"
    }
}

# Channel j runs below row j: collectors of row j-1 and bases of row j
set need 0
for {set j 0} {$j <= $rows} {incr j} {
    set chan($j) {}
    if {$j > 0} {foreach n $coll([expr {$j - 1}]) {add chan($j) $n}}
    if {$j < $rows} {foreach n $base($j) {add chan($j) $n}}
    set need [expr {max($need, [llength $chan($j)])}]
}

# Rail slots from the gap centre (the substrate tap and its VSSA rail), relative to
# the upper row; pick the row pitch that holds the busiest channel
proc slots {pitch_y rail_pitch} {
    set centre [expr {0.225 - $pitch_y / 2}]
    set low [expr {1.48 - $pitch_y}]
    set high -1.49
    set list {}
    for {set k -20} {$k <= 20} {incr k} {
        set y [expr {$centre + $k * $rail_pitch}]
        if {$k != 0 && $y >= $low && $y <= $high} {lappend list $y}
    }
    return $list
}
# The rings' pSD must overlap (up to 7.11 um) or clear by 0.31 um (from 7.42 um).
set pitch_y 6.95
while {[llength [slots $pitch_y $rail_pitch]] < $need} {
    set pitch_y [format %.2f [expr {$pitch_y == 7.1 ? 7.45 : $pitch_y + 0.05}]]
}
set slot_list [slots $pitch_y $rail_pitch]
puts "grid $cols x $rows, row pitch $pitch_y um, $need rails in the busiest channel"

# Extents
set x_left -3.15
set x_right [expr {($cols - 1) * $pitch_x + 3.15}]
set y_bottom [expr {3.58 - $pitch_y}]
set y_top [expr {$rows * $pitch_y - 3.13}]
set nets $ports
foreach k [lsort [array names kind]] {foreach n $kind($k) {add nets $n}}
set i 0
foreach n $nets {
    set trunk($n) [list [expr {$x_left + 0.5 + $i * $trunk_pitch}] \
                        [expr {$x_right - 0.5 - $i * $trunk_pitch}]]
    incr i
}

# Read the kit's npn13G2, the dummy and the capacitor as they are
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/sqdiv_cells.gds
load vintar_sqdiv
snap internal

# Place the devices and draw each one's stubs
set rails {}
for {set r 0} {$r < $rows} {incr r} {
    set y [format %.3f [expr {$r * $pitch_y}]]
    for {set col 0} {$col < $cols} {incr col} {
        set x [format %.3f [expr {$col * $pitch_x}]]
        set k [lindex $grid $r $col]
        lassign $kind($k) c b e
        set name [expr {[info exists cell($k)] ? $cell($k) : "npn13G2"}]
        getcell $name child 0 0 parent ${x}um ${y}um
        identify q_${r}_${col}

        # collector up into the channel above
        if {$c eq "VSSA"} {
            rect m1 [expr {$x - 0.15}] [expr {$y + 1.01}] [expr {$x + 0.15}] \
                [expr {$y + $pitch_y / 2 + 0.225 + 0.25}]
        } else {
            set ry [expr {$y + $pitch_y + [lindex $slot_list [lsearch $chan([expr {$r + 1}]) $c]]}]
            rect m2 [expr {$x + 0.45}] [expr {$y + 1.01}] [expr {$x + 0.75}] [expr {$ry + 0.15}]
            cut via1 [expr {$x + 0.6}] [expr {$y + 1.13}]
            cut via2 [expr {$x + 0.6}] $ry
        }

        # base down into the channel below, or across to a diode's collector
        if {$b eq $c && $c ne "VSSA"} {
            rect m1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.9}] [expr {$y + 1.25}]
        } elseif {$b eq "VSSA"} {
            rect m1 [expr {$x - 0.15}] [expr {$y - $pitch_y / 2 + 0.225 - 0.25}] \
                [expr {$x + 0.15}] [expr {$y - 1.02}]
        } else {
            set ry [expr {$y + [lindex $slot_list [lsearch $chan($r) $b]]}]
            rect m2 [expr {$x - 0.75}] [expr {$ry - 0.15}] [expr {$x - 0.45}] [expr {$y - 1.02}]
            cut via1 [expr {$x - 0.6}] [expr {$y - 1.14}]
            cut via2 [expr {$x - 0.6}] $ry
        }

        # emitter pad up to its rail
        cut via2 $x [expr {$y + [lindex $emitter_slots [lsearch $emit($r) $e]]}]
    }
    foreach n $emit($r) s $emitter_slots {
        if {$n ne ""} {lappend rails $n [expr {$y + $s}]}
    }
}

# Channels: contacts on the substrate rings on either side, under a Metal1 strip that
# the VSSA rail taps at every column boundary; then the channel's own rails
for {set j 0} {$j <= $rows} {incr j} {
    set y [expr {$j * $pitch_y}]
    set yc [expr {$y - $pitch_y / 2 + 0.225}]
    rect m1 $x_left [expr {$y - $pitch_y + 3.13}] $x_right [expr {$y - 2.68}]
    foreach band [list [expr {$y - $pitch_y + 3.33}] [expr {$y - 2.88}]] inside [list [expr {$j > 0}] [expr {$j < $rows}]] {
        if {$inside} {rect psc [expr {$x_left + 0.2}] [expr {$band - 0.15}] [expr {$x_right - 0.2}] [expr {$band + 0.15}]}
    }
    lappend rails VSSA $yc
    for {set col 1} {$col < $cols} {incr col} {
        set xb [expr {$col * $pitch_x - 3.15}]
        rect m2 [expr {$xb - 0.35}] [expr {$yc - 0.15}] [expr {$xb + 0.35}] [expr {$yc + 0.15}]
        cut via1 [expr {$xb - 0.2}] $yc
        cut via2 [expr {$xb + 0.2}] $yc
    }
    foreach n $chan($j) {
        lappend rails $n [expr {$y + [lindex $slot_list [lsearch $chan($j) $n]]}]
    }
}

# Rails across the array, and trunks at both sides joined to them
foreach {n y} $rails {
    rect m3 $x_left [expr {$y - $rail_w / 2}] $x_right [expr {$y + $rail_w / 2}]
}
foreach n $nets {
    foreach x $trunk($n) {
        rect m4 [expr {$x - $trunk_w / 2}] [expr {$y_bottom - 0.5}] [expr {$x + $trunk_w / 2}] \
            [expr {$y_top + 2.5}]
    }
}
foreach {n y} $rails {
    foreach x $trunk($n) {cut via3 $x $y}
}

# Capacitor over the left trunks: the plate (Metal5) drops onto the VSSA trunk and the
# top plate (TopMetal1) reaches past the plate's edge to drop onto the VQH trunk
set cap_x [format %.3f [expr {$x_left + 0.6}]]
set cap_y [format %.3f [expr {$y_top - 1.0 - 37.1}]]
getcell vintar_sqdiv_cqh child 0 0 parent ${cap_x}um ${cap_y}um
identify cqh
set xs [lindex $trunk(VSSA) 0]
for {set y [expr {$cap_y + 1.0}]} {$y < $cap_y + 36.0} {set y [expr {$y + 2.0}]} {
    cut via4 $xs $y
}
set xv [lindex $trunk(VQH) 0]
rect m5 [expr {$xv - 0.5}] [expr {$y_top - 0.3}] [expr {$xv + 0.5}] [expr {$y_top + 0.7}]
rect m6 [expr {$xv - 1.0}] [expr {$cap_y + 30.0}] [expr {$xv + 1.0}] [expr {$y_top + 1.0}]
cut via4 $xv [expr {$y_top + 0.2}]
cut via5 $xv [expr {$y_top + 0.2}] 0.31

# Label the ports on their left trunks
set i 1
foreach n $ports {
    set x [lindex $trunk($n) 0]
    box values [expr {$x - $trunk_w / 2}] [expr {$y_top + 1.5}] [expr {$x + $trunk_w / 2}] [expr {$y_top + 2.5}]
    label $n c metal4
    port make $i
    incr i
}

select top cell
puts "core [box width] x [box height] um"
gds write $out/vintar_sqdiv.gds
puts "wrote $out/vintar_sqdiv.gds"
quit -noprompt
