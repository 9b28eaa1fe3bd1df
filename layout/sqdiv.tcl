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

# nets of each loop, which never run beside the other loop's without a VSSA line between
array set loop_nets {
    p {IP AP BP CP IDENP}
    n {IN AN BN CN IDENN}
}

# kinds drawn from another cell than the kit's npn13G2 (layout/cells.py)
array set cell {x vintar_sqdiv_dummy}

# Loop units: each pair of rows holds 2 x repeats units of one loop, Q1 over Q2 and Q3
# over Q4 in every column. Pairs alternate between the loops in the order p n n p, and
# the turned pairs swap the rows and the inner and outer columns, so that every kind
# of each loop has its centroid at the array's centre.
set repeats 8
set pairs {{p upper} {n upper} {n turned} {p turned}}
set pattern(upper)  {{1 3 3 1} {2 4 4 2}}
set pattern(turned) {{4 2 2 4} {3 1 1 3}}

# Small groups, centred in rows above and below the loop pairs: the rail stack, then the
# Q2 collector diodes next to the loops. Their VBE is outside the translinear loops, so
# each loop's share sits on the side of its trunks, which keeps its rails short.
set top_rows [list \
    {d1 d2 d1 d3 d1 d2 d1 d3 d3 d1 d2 d1 d3 d1 d2 d1} \
    [concat [lrepeat 8 dp] [lrepeat 8 dn]]]
set bottom_rows {{fp cp fp bp fp cp fp fn cn fn bn fn cn fn}}

# dummy ring, and the dummies that pad the group rows
set ring x
set filler x

# Put the leakage replicas on every fourth place of the ring's top and bottom rows, so
# that they span the array's width as its units do.
set edge_rows [list [lrepeat 8 x r x x] [lrepeat 8 x x r x]]

set ports {VSSA IP IN IDENP IDENN ISQ VQH VQL AP AN LK V1}
set out build/layout

# Trunk lanes from the outer edge inwards, the p loop's on the left and the n loop's on
# the right. The capacitor's plate drops onto the outer VSSA lane, and its top plate onto
# the VQH lane two lanes in, clear of the plate's Metal5.
set lanes(left)  {VSSA V1 VQH V2 IP IDENP CP BP AP}
set lanes(right) {VSSA LK VQL ISQ IN IDENN CN BN AN}

# pitches and widths (um); columns abut the kit cell's substrate rings
set pitch_x 6.3
set rail_w 0.28
set rail_pitch 0.9
set trunk_w 0.4
set trunk_pitch 0.8
set centroid_tolerance 0.01

# Kit cell outline upright: Activ ring top and bottom edges, pSD top and bottom edges
set outline(0) {3.58 3.13 3.78 3.35}
set outline(1) {3.13 3.58 3.35 3.78}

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

proc loop_of {net} {
    global loop_nets
    foreach loop {p n} {
        if {$net in $loop_nets($loop)} {return $loop}
    }
    return ""
}

# Build the grid of kinds and each row's orientation, top row first
set width [expr {4 * $repeats}]
proc pad {row width filler} {
    set left [expr {($width - [llength $row]) / 2}]
    set right [expr {$width - [llength $row] - $left}]
    concat [lrepeat $left $filler] $row [lrepeat $right $filler]
}
set inner {}
set turns {}
foreach row $top_rows {
    lappend inner [pad $row $width $filler]
    lappend turns 0
}
set loop_top [llength $inner]
foreach pair $pairs {
    lassign $pair loop form

    # the lower row of a pair is turned by 180 degrees, so both rows face their bases to
    # the channel between them
    foreach half $pattern($form) flipped {0 1} {
        set row {}
        foreach q [concat {*}[lrepeat $repeats $half]] {lappend row $q$loop}
        lappend inner $row
        lappend turns $flipped
    }
}
set loop_bottom [expr {[llength $inner] - 1}]
foreach row $bottom_rows {
    lappend inner [pad $row $width $filler]
    lappend turns 0
}
lassign $edge_rows edge_top edge_bottom
set grid [list [concat $ring [pad $edge_top $width $ring] $ring]]
foreach row $inner {lappend grid [concat $ring $row $ring]}
lappend grid [concat $ring [pad $edge_bottom $width $ring] $ring]
set grid [lreverse $grid]
set turns [lreverse [concat 0 $turns 0]]
set rows [llength $grid]
set cols [expr {$width + 2}]
set first_loop [expr {$rows - 2 - $loop_bottom}]
set last_loop [expr {$rows - 2 - $loop_top}]

# Channel j runs below row j. A row faces its collectors up and its bases down, or the
# other way when it is turned.
proc collector_channel {r} {expr {[lindex $::turns $r] ? $r : $r + 1}}
proc base_channel {r} {expr {[lindex $::turns $r] ? $r + 1 : $r}}

# Find the device that shares a base channel with (r, col)
proc facing {r col} {
    set j [base_channel $r]
    set other [expr {$j == $r ? $r - 1 : $r + 1}]
    if {$other < 0 || $other >= $::rows || [base_channel $other] != $j} {return ""}
    return [lindex $::grid $other $col]
}

# A base that faces the emitter of its own net across a base channel is tied to it by a
# short Metal2 link (each Q1 to its Q2, each Q4 base to its Q3) and needs no rail. The
# link takes the place of the base stub, on the other side of the column from the
# facing device's own base stub.
proc linked {r col} {
    lassign $::kind([lindex $::grid $r $col]) c b e
    set other [facing $r $col]
    if {$b eq "VSSA" || $other eq ""} {return 0}
    return [expr {[lindex $::kind($other) 2] eq $b}]
}

# Collect each channel's rails and each row's emitter rails
for {set j 0} {$j <= $rows} {incr j} {set chan($j) {}}
for {set r 0} {$r < $rows} {incr r} {
    set emit($r) {}
    for {set col 0} {$col < $cols} {incr col} {
        lassign $kind([lindex $grid $r $col]) c b e
        set link [linked $r $col]
        if {$c ne "VSSA" && !($b eq $c && $link)} {add chan([collector_channel $r]) $c}
        if {$b ne "VSSA" && $b ne $c && !$link} {add chan([base_channel $r]) $b}
        if {$e ne "VSSA"} {add emit($r) $e}
    }
    if {[llength $emit($r)] > 2} {error "row $r needs emitter rails for $emit($r)"}
}

# Order the lines from the bottom up so that a VSSA line lies between any two lines of
# different loops: each channel splits its nets about its middle VSSA rail, and each
# row puts its VSSA emitter rail between its own emitter nets or on one side of them.
proc joins {state nets} {
    foreach n $nets {
        set loop [loop_of $n]
        if {$loop eq ""} continue
        if {$state ne "" && $state ne $loop} {return -}
        set state $loop
    }
    return $state
}

proc arrange {step state} {
    global rows chan emit split order
    if {$step > 2 * $rows} {return 1}
    set j [expr {$step / 2}]
    if {$step % 2 == 0} {
        # channel j: every split of its nets, the most even first
        set nets $chan($j)
        set count [llength $nets]
        set options {}
        for {set m 0} {$m < (1 << $count)} {incr m} {
            set low {}
            set high {}
            for {set i 0} {$i < $count} {incr i} {
                if {$m & (1 << $i)} {lappend high [lindex $nets $i]} else {lappend low [lindex $nets $i]}
            }
            lappend options [list [expr {max([llength $low], [llength $high])}] $low $high]
        }
        foreach option [lsort -integer -index 0 $options] {
            lassign $option size low high
            if {[joins $state $low] eq "-"} continue
            set next [joins "" $high]
            if {$next eq "-"} continue
            set split($j) [list $low $high]
            if {[arrange [expr {$step + 1}] $next]} {return 1}
        }
        return 0
    }

    # row j: its emitter rails at -0.55, 0 and +0.55 um
    set nets $emit($j)
    switch [llength $nets] {
        0 {set options [list [list VSSA 0.0]]}
        1 {set options [list [list $nets -0.55 VSSA 0.55] [list VSSA -0.55 $nets 0.55]]}
        2 {
            lassign $nets a b
            set options [list [list $a -0.55 VSSA 0.0 $b 0.55] [list $b -0.55 VSSA 0.0 $a 0.55]]
        }
    }
    foreach option $options {
        set below {}
        set above {}
        set seen 0
        foreach {n s} $option {
            if {$n eq "VSSA"} {set seen 1} elseif {$seen} {lappend above $n} else {lappend below $n}
        }
        if {[joins $state $below] eq "-"} continue
        set order($j) $option
        if {[arrange [expr {$step + 1}] [joins "" $above]]} {return 1}
    }
    return 0
}
if {![arrange 0 ""]} {error "no order of rails keeps the loops apart"}

# Pick each channel's pitch: rails at the rail pitch either side of the VSSA rail in the
# middle of the gap between the rings, clear of the stubs' Metal1-Metal2 vias, and the
# rings' pSD either overlapping or 0.31 um apart
proc channel_pitch {low_turn high_turn low high} {
    lassign $::outline($low_turn) top
    lassign $::outline($high_turn) - bottom
    lassign $::outline($low_turn) - - psd_top
    lassign $::outline($high_turn) - - - psd_bottom
    set d [expr {$top + $bottom + 0.24}]
    while 1 {
        set middle [expr {($d + $top - $bottom) / 2}]
        set psd_gap [expr {$d - $psd_top - $psd_bottom}]
        if {$middle - $low * $::rail_pitch >= 1.49 && $d - $middle - $high * $::rail_pitch >= 1.49
            && ($psd_gap <= -0.02 || $psd_gap >= 0.29)} {
            return [format %.2f $d]
        }
        set d [expr {$d + 0.01}]
    }
}
for {set j 0} {$j <= $rows} {incr j} {
    set low_turn [expr {$j > 0 ? [lindex $turns [expr {$j - 1}]] : 0}]
    set high_turn [expr {$j < $rows ? [lindex $turns $j] : 0}]
    lassign $split($j) low high
    set pitch($j) [channel_pitch $low_turn $high_turn [llength $low] [llength $high]]
}

# Keep the loop rows symmetric about their middle
for {set j [expr {$first_loop + 1}]} {$j <= $last_loop} {incr j} {
    set mirror [expr {$first_loop + $last_loop + 1 - $j}]
    set pitch($j) [expr {max($pitch($j), $pitch($mirror))}]
}

# Place the rows, then each channel's middle and rails
set y_row(0) 0.0
for {set r 1} {$r < $rows} {incr r} {
    set y_row($r) [expr {$y_row([expr {$r - 1}]) + $pitch($r)}]
}
set y_row(-1) [expr {-$pitch(0)}]
set y_row($rows) [expr {$y_row([expr {$rows - 1}]) + $pitch($rows)}]
for {set j 0} {$j <= $rows} {incr j} {
    set low_turn [expr {$j > 0 ? [lindex $turns [expr {$j - 1}]] : 0}]
    set high_turn [expr {$j < $rows ? [lindex $turns $j] : 0}]
    set y_low $y_row([expr {$j - 1}])
    set y_high $y_row($j)
    lassign $outline($low_turn) top
    lassign $outline($high_turn) - bottom
    set strip($j) [list [expr {$y_low + $top - 0.45}] [expr {$y_high - $bottom + 0.45}]]
    set band($j) [list [expr {$y_low + $top - 0.25}] [expr {$y_high - $bottom + 0.25}]]
    set middle($j) [expr {($y_low + $top + $y_high - $bottom) / 2}]
    lassign $split($j) low high
    set k 0
    foreach n $low {set rail_y(c$j/$n) [expr {$middle($j) - [incr k] * $rail_pitch}]}
    set k 0
    foreach n $high {set rail_y(c$j/$n) [expr {$middle($j) + [incr k] * $rail_pitch}]}
}
for {set r 0} {$r < $rows} {incr r} {
    foreach {n s} $order($r) {set rail_y(e$r/$n) [expr {$y_row($r) + $s}]}
}
set pitch_list {}
for {set j 1} {$j < $rows} {incr j} {lappend pitch_list $pitch($j)}
puts "grid $cols x $rows, row pitches [join $pitch_list { }] um"

# Print each kind's centroid and second moments about the centre of the loop rows, and
# stop when a loop kind is off the centre or the loops' VBE sums see different
# quadratic gradients
set x_centre [expr {($cols - 1) * $pitch_x / 2}]
set y_centre [expr {($y_row($first_loop) + $y_row($last_loop)) / 2}]
for {set r 0} {$r < $rows} {incr r} {
    for {set col 0} {$col < $cols} {incr col} {
        set k [lindex $grid $r $col]
        set dx [expr {$col * $pitch_x - $x_centre}]
        set dy [expr {$y_row($r) - $y_centre}]
        foreach name {n sx sy sxx syy sxy} value [list 1 $dx $dy [expr {$dx * $dx}] [expr {$dy * $dy}] [expr {$dx * $dy}]] {
            if {![info exists moment($k,$name)]} {set moment($k,$name) 0.0}
            set moment($k,$name) [expr {$moment($k,$name) + $value}]
        }
    }
}
foreach k [lsort [array names kind]] {
    if {![info exists moment($k,n)]} continue
    set n $moment($k,n)
    foreach name {sx sy sxx syy sxy} {set mean($k,$name) [expr {$moment($k,$name) / $n}]}
    puts [format "core centroid %-2s %3d units: x %8.3f y %8.3f um, x2 %9.2f y2 %8.2f xy %7.3f um2" \
        $k [expr {int($n)}] $mean($k,sx) $mean($k,sy) $mean($k,sxx) $mean($k,syy) $mean($k,sxy)]
}
foreach loop {p n} {
    foreach q {1 2 3 4} {
        foreach name {sx sy} {
            if {abs($mean($q$loop,$name)) > $centroid_tolerance} {
                error "$q$loop is off the centre by $mean($q$loop,$name) um ($name)"
            }
        }
    }
    foreach name {sxx syy sxy} {
        set rest [expr {$mean(1$loop,$name) + $mean(2$loop,$name) - $mean(3$loop,$name) - $mean(4$loop,$name)}]
        if {abs($rest) > $centroid_tolerance} {
            error "Q1 + Q2 and Q3 + Q4 of loop $loop differ by $rest um2 in $name"
        }
    }
}

# Lay out the trunk lanes on both sides
set x_left -3.15
set x_right [expr {($cols - 1) * $pitch_x + 3.15}]
foreach side {left right} sign {1 -1} edge [list $x_left $x_right] {
    set i 0
    foreach n $lanes($side) {
        if {$n ne "VSSA"} {
            if {[info exists lane($n)]} {error "$n has two trunks"}
            set lane($n) [expr {$edge + $sign * (0.5 + $i * $trunk_pitch)}]
        }
        set lane_${side}($n) [expr {$edge + $sign * (0.5 + $i * $trunk_pitch)}]
        incr i
    }
}
foreach id [array names rail_y] {
    set n [lindex [split $id /] 1]
    if {$n ne "VSSA" && ![info exists lane($n)]} {error "$n has no trunk lane"}
}

# Read the kit's npn13G2, the dummy and the capacitor as they are
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/sqdiv_cells.gds
load vintar_sqdiv
snap internal

# Place the devices and draw each one's stubs
for {set r 0} {$r < $rows} {incr r} {
    set y $y_row($r)
    set turned [lindex $turns $r]
    set s [expr {$turned ? -1 : 1}]
    set jc [collector_channel $r]
    set jb [base_channel $r]
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$col * $pitch_x}]
        set k [lindex $grid $r $col]
        lassign $kind($k) c b e
        set link [linked $r $col]
        set name [expr {[info exists cell($k)] ? $cell($k) : "npn13G2"}]
        if {$turned} {
            getcell $name 180 child 0 0 parent [format %.3f $x]um [format %.3f $y]um
        } else {
            getcell $name child 0 0 parent [format %.3f $x]um [format %.3f $y]um
        }
        identify q_${r}_${col}

        # collector into its channel, or strapped to its base
        set cx [expr {$x + 0.6 * $s}]
        set bx [expr {$x - 0.6 * $s}]
        if {$c eq "VSSA"} {
            rect m1 [expr {$x - 0.15}] [expr {min($y + $s * 1.01, $middle($jc))}] \
                [expr {$x + 0.15}] [expr {max($y + $s * 1.01, $middle($jc))}]
        } elseif {!($b eq $c && $link)} {
            set ry $rail_y(c$jc/$c)
            rect m2 [expr {$cx - 0.15}] [expr {min($y + $s * 1.01, $ry - 0.15)}] \
                [expr {$cx + 0.15}] [expr {max($y + $s * 1.01, $ry + 0.15)}]
            cut via1 $cx [expr {$y + $s * 1.13}]
            cut via2 $cx $ry
            lappend contacts(c$jc/$c) $cx
        }

        # base into its channel, strapped to a diode's collector, or linked to the
        # emitter that it faces
        if {$b eq $c && $c ne "VSSA"} {
            rect m1 [expr {min($cx, $cx + 0.3 * $s)}] [expr {$y - 1.255 - 0.005 * $s}] \
                [expr {max($cx, $cx + 0.3 * $s)}] [expr {$y + 1.255 - 0.005 * $s}]
        }
        if {$b eq "VSSA"} {
            rect m1 [expr {$x - 0.15}] [expr {min($y - $s * 1.02, $middle($jb))}] \
                [expr {$x + 0.15}] [expr {max($y - $s * 1.02, $middle($jb))}]
        } elseif {$link} {
            set other [expr {$jb == $r ? $r - 1 : $r + 1}]
            set pad [expr {$y_row($other) + $s * 0.67}]
            rect m2 [expr {$bx - 0.15}] [expr {min($y - $s * 1.02, $pad)}] \
                [expr {$bx + 0.15}] [expr {max($y - $s * 1.02, $pad)}]
            cut via1 $bx [expr {$y - $s * 1.14}]
        } elseif {$b ne $c} {
            set ry $rail_y(c$jb/$b)
            rect m2 [expr {$bx - 0.15}] [expr {min($y - $s * 1.02, $ry - 0.15)}] \
                [expr {$bx + 0.15}] [expr {max($y - $s * 1.02, $ry + 0.15)}]
            cut via1 $bx [expr {$y - $s * 1.14}]
            cut via2 $bx $ry
            lappend contacts(c$jb/$b) $bx
        }

        # emitter pad up to its rail
        cut via2 $x $rail_y(e$r/$e)
        lappend contacts(e$r/$e) $x
    }
}

# Channels: contacts on the substrate rings on either side, under a Metal1 strip that
# the VSSA rail taps at every column boundary
for {set j 0} {$j <= $rows} {incr j} {
    rect m1 $x_left [lindex $strip($j) 0] $x_right [lindex $strip($j) 1]
    foreach yb $band($j) inside [list [expr {$j > 0}] [expr {$j < $rows}]] {
        if {$inside} {rect psc [expr {$x_left + 0.2}] [expr {$yb - 0.15}] [expr {$x_right - 0.2}] [expr {$yb + 0.15}]}
    }
    set rail_y(c$j/VSSA) $middle($j)
    set yc $middle($j)
    for {set col 1} {$col < $cols} {incr col} {
        set xb [expr {$col * $pitch_x - 3.15}]
        rect m2 [expr {$xb - 0.35}] [expr {$yc - 0.15}] [expr {$xb + 0.35}] [expr {$yc + 0.15}]
        cut via1 [expr {$xb - 0.2}] $yc
        cut via2 [expr {$xb + 0.2}] $yc
    }
}

# Draw the rails: VSSA across the array, every other net from its trunk to its last contact
foreach id [lsort [array names rail_y]] {
    set n [lindex [split $id /] 1]
    set y $rail_y($id)
    if {$n eq "VSSA"} {
        set x1 $x_left
        set x2 $x_right
    } else {
        if {![info exists contacts($id)]} {error "rail $id has no contact"}
        set xs [concat $contacts($id) $lane($n)]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        cut via3 $lane($n) $y
        lappend trunk_y($n) $y
    }
    rect m3 $x1 [expr {$y - $rail_w / 2}] $x2 [expr {$y + $rail_w / 2}]
    lappend lines [list $n $y $x1 $x2]
}

# Check that no line of one loop has one of the other loop as a neighbour without a
# VSSA line between them
set lines [lsort -real -index 1 $lines]
set count [llength $lines]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lines $i] n y x1 x2
    set loop [loop_of $n]
    if {$loop eq ""} continue
    for {set m [expr {$i + 1}]} {$m < $count} {incr m} {
        lassign [lindex $lines $m] n2 y_next u1 u2
        if {$u2 < $x1 || $u1 > $x2} continue
        if {$n2 eq "VSSA" && $u1 <= $x1 && $u2 >= $x2} break
        set loop2 [loop_of $n2]
        if {$loop2 ne "" && $loop2 ne $loop} {error "rail $n2 at $y_next um runs beside $n at $y um"}
    }
}
foreach side {left right} {
    set previous ""
    foreach n $lanes($side) {
        set loop [loop_of $n]
        if {$n eq "VSSA"} {set previous ""} elseif {$loop ne ""} {
            if {$previous ne "" && $previous ne $loop} {error "trunk $n runs beside the other loop"}
            set previous $loop
        }
    }
}

# Draw the trunks, each over its own rails, and VSSA on the outer lane of both sides
set y_bottom [expr {$y_row(-1) + 3.58}]
set y_top [expr {$y_row($rows) - 3.13}]
foreach n [array names trunk_y] {
    set y1($n) [expr {[tcl::mathfunc::min {*}$trunk_y($n)] - 0.3}]
    set y2($n) [expr {[tcl::mathfunc::max {*}$trunk_y($n)] + 0.3}]
    rect m4 [expr {$lane($n) - $trunk_w / 2}] $y1($n) [expr {$lane($n) + $trunk_w / 2}] $y2($n)
}
set vssa_rails {}
foreach id [array names rail_y] {
    if {[lindex [split $id /] 1] eq "VSSA"} {lappend vssa_rails $rail_y($id)}
}
set y1(VSSA) [expr {[tcl::mathfunc::min {*}$vssa_rails] - 0.3}]
set y2(VSSA) [expr {[tcl::mathfunc::max {*}$vssa_rails] + 0.3}]
foreach side {left right} {
    set xs [set lane_${side}(VSSA)]
    rect m4 [expr {$xs - $trunk_w / 2}] $y1(VSSA) [expr {$xs + $trunk_w / 2}] $y2(VSSA)
    foreach y $vssa_rails {cut via3 $xs $y}
}
set lane(VSSA) $lane_left(VSSA)

# Place the capacitor left of the array, level with the loop rows. Its plate (Metal5)
# drops onto the outer VSSA trunk, and a TopMetal1 strap from its top plate onto the VQH
# trunk.
set xs $lane_left(VSSA)
set cap_x [format %.3f [expr {$xs + 0.5 - 37.1}]]
set cap_y [format %.3f [expr {$y_centre - 18.25}]]
getcell vintar_sqdiv_cqh child 0 0 parent ${cap_x}um ${cap_y}um
identify cqh
for {set y [expr {$cap_y + 1.0}]} {$y < $cap_y + 36.0} {set y [expr {$y + 2.0}]} {
    cut via4 $xs $y
}
set xv $lane(VQH)
if {$y_centre < $y1(VQH) + 1.0 || $y_centre > $y2(VQH) - 1.0} {error "VQH trunk misses the capacitor"}
rect m5 [expr {$xv - 0.5}] [expr {$y_centre - 0.5}] [expr {$xv + 0.5}] [expr {$y_centre + 0.5}]
rect m6 [expr {$cap_x + 30.0}] [expr {$y_centre - 1.0}] [expr {$xv + 1.0}] [expr {$y_centre + 1.0}]
cut via4 $xv $y_centre
cut via5 $xv $y_centre 0.31

# Label the ports at the top ends of their trunks
set i 1
foreach n $ports {
    set x $lane($n)
    box values [format %.3f [expr {$x - $trunk_w / 2}]] [format %.3f [expr {$y2($n) - 1.0}]] \
        [format %.3f [expr {$x + $trunk_w / 2}]] [format %.3f $y2($n)]
    label $n c metal4
    port make $i
    incr i
}

select top cell
puts "core [box width] x [box height] um"
gds write $out/vintar_sqdiv.gds
puts "wrote $out/vintar_sqdiv.gds"

# Count the GDS writer's feedback by its text (doc/layout.md says what each one is)
feedback save $out/sqdiv_feedback.tcl
set file [open $out/sqdiv_feedback.tcl]
foreach {- text} [regexp -all -inline {feedback add "([^"]*)"} [read $file]] {incr message($text)}
close $file
foreach text [lsort [array names message]] {puts "core gds feedback, $message($text) times: $text"}
quit -noprompt
