# OUTPUT AND KIT CELLS
# A failed run must leave no layout behind for the EXTBlock step to pick up.
set out build/layout
file mkdir $out
file delete $out/bgr_core_magic.gds
drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load bgr_core
box values 0 0 0 0

# DRAWING PRIMITIVES
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Instance of a cell with its origin at x y.
proc put {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
}

# One cell for each device size, made by the kit's generator. Its origin is its centre.
proc generated {device args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        box values 0 0 0 0
        set name made[array size made]
        magic::gencell sg13g2::$device $name {*}$args
        set made($key) [instance list celldef $name]
        select cell $name
        delete
        select clear
    }
    return $made($key)
}

# TRACKS
# Every net runs on horizontal Metal3 tracks to its Metal4 bus in the spine at the
# left edge. A track's y is never shared, so tracks of different blocks cannot touch.
set pitch 0.8
set tracks {}

proc used {y} {
    global tracks pitch
    foreach {other net width} $tracks {
        if {abs($other - $y) < $pitch - 1e-6} { return 1 }
    }
    return 0
}

proc track {net y {width 0.36}} {
    global tracks taps
    set y [grid $y]
    if {[used $y]} { error "track $net at $y collides with another track" }
    lappend tracks $y $net $width
    set taps($y) {}
    return $y
}

# Highest free track in a range.
proc free {low high} {
    for {set y $high} {$y >= $low} {set y [expr {$y - 0.05}]} {
        if {![used [grid $y]]} { return [grid $y] }
    }
    error "no free track between $low and $high"
}

proc tap {y x} {
    global taps
    via via2 $x $y
    lappend taps($y) $x
}

# MOS ROWS
# A row of generated devices with their guard rings shared. Each unit is
# {nf strip-nets}, and a dummy's gate is tied to its first strip. Strip k of a unit
# with nf fingers sits at (k - nf/2)(l + 0.38) from its centre, and the gates are
# contacted at both ends. The ring is tapped below each unit.
proc mos_row {type w l x0 yc units gate body} {
    global rows
    set step [expr {$l + 0.38}]
    set edge [expr {$x0 - 0.3}]
    set strips {}
    foreach unit $units {
        lassign $unit nf nets
        set half [expr {$nf * $step / 2.0 + 0.66}]
        set xc [expr {$edge + $half}]
        set edge [expr {$xc + $half - 0.3}]
        put [generated sg13_hv_$type w $w l $l nf $nf guard 1] $xc $yc
        lappend strips [list $xc $unit]
    }
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]
    set ring [track $body [expr {$bottom - 0.8}]]
    set gates [track $gate [expr {$top + 0.22}]]
    foreach placed $strips {
        lassign $placed xc unit
        lassign $unit nf nets tied
        rect m1 [expr {$xc - 0.3}] [expr {$bottom - 1.0}] [expr {$xc + 0.3}] [expr {$bottom - 0.51}]
        rect m2 [expr {$xc - 0.3}] [expr {$bottom - 1.0}] [expr {$xc + 0.3}] [expr {$bottom - 0.6}]
        via via1 $xc $ring
        tap $ring $xc
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$xc + ($k + 0.5 - $nf / 2.0) * $step}]
            if {$tied eq ""} { tap $gates $x }
        }
        if {$tied ne ""} {
            set x [expr {$xc - $nf / 2.0 * $step}]
            rect m2 [expr {$x - 0.1}] [expr {$top - 0.4}] [expr {$x + 0.5}] [expr {$top + 0.365}]
        }
    }
    lappend rows [list $yc $w $step $strips]
    return $edge
}

# Body tracks of the rows placed so far, one for each net of a row, narrow rows first.
proc route_rows {} {
    global rows
    foreach row [lsort -real -index 1 $rows] {
        lassign $row yc w step strips
        set low [expr {$yc - $w / 2.0 + 0.35}]
        set high [expr {$yc + $w / 2.0 - 0.35}]
        set lines [dict create]
        foreach placed $strips {
            lassign $placed xc unit
            lassign $unit nf nets
            for {set k 0} {$k <= $nf} {incr k} {
                set net [lindex $nets $k]
                if {![dict exists $lines $net]} { dict set lines $net [track $net [free $low $high]] }
                tap [dict get $lines $net] [expr {$xc + ($k - $nf / 2.0) * $step}]
            }
        }
    }
    set rows {}
}

# Unit lists: a device of nf fingers with its strips, outer strips first.
proc fingers {nf outer inner count} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $inner : $outer}] }
    return [lrepeat $count [list $nf $strips]]
}

proc dummy {net} {
    return [list [list 1 [list $net $net] tied]]
}

set rows {}
set left 13.8

# NPN ARRAY
# Q1 (32), Q8 (256) and QO (16) in 16 rows of 19, point-symmetric about the centre,
# inside a ring of dummies. Each unit has emitter on VSS, base and collector on its node.
set pitch_x 6.7
set pitch_y 7.11
set node_of {1 VBE1 8 VBE8 O QO}
set offset_of {8 1.7 1 2.5 O 3.3}
for {set i 0} {$i < 16} {incr i} {
    for {set j 0} {$j < 19} {incr j} { set kind($i,$j) 8 }
}
for {set i 0} {$i < 8} {incr i} {
    foreach {offset what} {3 1 12 1 8 O} {
        set j [expr {($offset + 7 * $i) % 19}]
        set kind($i,$j) $what
        set kind([expr {15 - $i}],[expr {18 - $j}]) $what
    }
}
set base_y 1.0
for {set r 0} {$r < 18} {incr r} {
    set yc [expr {$base_y + 3.33 + $r * $pitch_y}]
    set vss [track VSS $yc 1.0]
    set lines {}
    if {$r > 0 && $r < 17} {
        foreach what {8 1 O} {
            dict set lines $what [track [dict get $node_of $what] [expr {$yc + [dict get $offset_of $what]}]]
        }
    }
    for {set c 0} {$c < 21} {incr c} {
        set xc [expr {$left + 3.35 + $c * $pitch_x}]
        put npn13G2 $xc $yc
        rect m1 [expr {$xc - 0.925}] [expr {$yc - 1.26}] [expr {$xc - 0.625}] [expr {$yc + 1.25}]
        via via1 [expr {$xc + 0.45}] [expr {$yc + 1.13}]
        tap $vss $xc
        if {$r == 0 || $r == 17 || $c == 0 || $c == 20} {
            rect m2 [expr {$xc + 0.3}] [expr {$yc + 0.5}] [expr {$xc + 0.6}] [expr {$yc + 1.25}]
        } else {
            set line [dict get $lines $kind([expr {$r - 1}],[expr {$c - 1}])]
            rect m2 [expr {$xc + 0.3}] [expr {$yc + 1.03}] [expr {$xc + 0.6}] [expr {$line + 0.15}]
            tap $line [expr {$xc + 0.45}]
        }
    }
}
set top [expr {$base_y + 18 * $pitch_y}]

# NMOS CASCODES, BIAS AND PNP
# Cascodes are common-centroid (ABBA). The R1 and R2 array sits at the right of this band.
set band [expr {$top + 1.2}]
set yc [expr {$band + 7.3}]
set x [mos_row nmos 12.5 2 $left $yc [concat [dummy VSS] \
    [fingers 2 sa NG 1] [fingers 2 sb PB 2] [fingers 2 sa NG 1] [dummy VSS]] NC VSS]
set x [mos_row nmos 7 10 [expr {$x + 1.0}] $yc [concat [fingers 1 NC bx 1] [list {1 {PC bx}}]] NC VSS]

# Substrate pnp: emitter pad on bx, base and collector rings strapped to VSS.
set pnp_x [expr {$x + 1.5 + 4.6}]
set yc [expr {$yc - 4.0}]
put [generated pnpMPA w 5 l 2] $pnp_x $yc
rect m1 [expr {$pnp_x - 0.5}] [expr {$yc - 2.8}] [expr {$pnp_x + 0.5}] [expr {$yc - 1.28}]
set line [track VSS [free [expr {$yc - 2.45}] [expr {$yc - 1.65}]]]
rect m2 [expr {$pnp_x - 0.3}] [expr {$line - 0.3}] [expr {$pnp_x + 0.3}] [expr {$line + 0.3}]
via via1 $pnp_x $line
tap $line $pnp_x
tap [track bx [free [expr {$yc - 0.7}] [expr {$yc + 0.7}]]] $pnp_x
route_rows

# R1 AND R2
# 16 columns of 4 units (2 x 3.3 um rppd) in a ring of dummies. R1 takes columns 4
# and 11. R2 runs as a serpentine through the other 14 and leaves the top unit of
# column 15 as a dummy.
set res_x [expr {$pnp_x + 4.6 + 3.0}]
set res_pitch_x 3.0
set res_pitch_y 4.8
set res_cell [generated rppd w 2 l 3.3 bar 0 guard 0]
proc res_at {c r} {
    global res_x res_y res_pitch_x res_pitch_y
    return [list [expr {$res_x + 1.2 + $c * $res_pitch_x}] [expr {$res_y + 2.3 + $r * $res_pitch_y}]]
}
set res_y [expr {$band + 0.5}]
for {set c 0} {$c < 18} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        lassign [res_at $c $r] xc yc
        put $res_cell $xc $yc
    }
}

# Chains: each column is walked down or up, its units joined head to head in Metal2.
set r2_columns {0 1 2 3 5 6 7 8 9 10 12 13 14 15}
set chains [list [list 4 11] $r2_columns]
foreach columns $chains {
    foreach col $columns {
        set c [expr {$col + 1}]
        set last [expr {$col == 15 ? 3 : 4}]
        for {set r 1} {$r < $last} {incr r} {
            lassign [res_at $c $r] xc yc
            rect m2 [expr {$xc - 0.4}] [expr {$yc + 1.8}] [expr {$xc + 0.4}] [expr {$yc + $res_pitch_y - 1.8}]
        }
    }
}

# Column to column: neighbours in Metal1 across the heads, a skipped column in Metal3.
proc join_heads {from to end} {
    set c1 [expr {$from + 1}]
    set c2 [expr {$to + 1}]
    set r [expr {$end eq "top" ? 4 : 1}]
    set dy [expr {$end eq "top" ? 1.89 : -1.89}]
    lassign [res_at $c1 $r] x1 y
    lassign [res_at $c2 $r] x2 y
    set y [expr {$y + $dy}]
    if {$to - $from == 1} {
        rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    } else {
        via via2 $x1 $y
        via via2 $x2 $y
        rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.18}] [expr {$x2 + 0.15}] [expr {$y + 0.18}]
    }
}
join_heads 4 11 bottom
set end bottom
foreach from [lrange $r2_columns 0 end-1] to [lrange $r2_columns 1 end] {
    join_heads $from $to $end
    set end [expr {$end eq "top" ? "bottom" : "top"}]
}

# Dummy ring and the spare unit, all in Metal1, on VSS.
lassign [res_at 0 0] x_low y_low
lassign [res_at 17 5] x_high y_high
foreach r {0 5} {
    lassign [res_at 0 $r] x yc
    foreach dy {-1.89 1.89} {
        rect m1 [expr {$x_low - 1.4}] [expr {$yc + $dy - 0.145}] [expr {$x_high + 1.4}] [expr {$yc + $dy + 0.145}]
    }
}
foreach c {0 17} side {-1 1} {
    for {set r 1} {$r < 5} {incr r} {
        lassign [res_at $c $r] xc yc
        foreach dy {-1.89 1.89} {
            rect m1 [expr {$xc - 0.5 * $side}] [expr {$yc + $dy - 0.145}] [expr {$xc + 1.4 * $side}] [expr {$yc + $dy + 0.145}]
        }
    }
    set xb [expr {$c == 0 ? $x_low - 1.4 : $x_high + 1.1}]
    rect m1 $xb [expr {$y_low - 2.035}] [expr {$xb + 0.3}] [expr {$y_high + 2.035}]
}
lassign [res_at 16 4] xc yc
rect m1 [expr {$xc - 0.5}] [expr {$yc + 1.7}] [expr {$xc + 0.5}] [expr {$yc + $res_pitch_y - 1.7}]
rect m1 $xc [expr {$yc - 1.89 - 0.145}] [expr {$xc + $res_pitch_x}] [expr {$yc - 1.89 + 0.145}]

# Taps: Metal2 from the head into the gap at its right, up to a track above the array.
set above [expr {$y_high + 2.6}]
set x_bar [expr {$x_low - 1.25}]
set line [track VSS [free $above [expr {$above + 0.1}]]]
rect m1 [expr {$x_bar - 0.15}] $y_high [expr {$x_bar + 0.15}] [expr {$line + 0.15}]
rect m2 [expr {$x_bar - 0.3}] [expr {$line - 0.3}] [expr {$x_bar + 0.3}] [expr {$line + 0.3}]
via via1 $x_bar $line
tap $line $x_bar
foreach {col r net} {0 4 VREF 4 4 NR 11 4 VBE8 15 3 QO} {
    lassign [res_at [expr {$col + 1}] $r] xc yc
    set y [expr {$yc + 1.89}]
    set line [track $net [free $above [expr {$above + 4.0}]]]
    set xg [expr {$xc + 1.5}]
    rect m2 [expr {$xc + 0.5}] [expr {$y - 0.185}] [expr {$xg + 0.15}] [expr {$y + 0.185}]
    rect m2 [expr {$xg - 0.15}] [expr {$y - 0.185}] [expr {$xg + 0.15}] [expr {$line + 0.15}]
    tap $line $xg
}
set res_top [expr {$above + 4.5}]

# NMOS PAIR AND PMOS BIAS
# Four rows of single-finger units, each row the reverse of the one it faces across
# the centre: ABBAABBAAB, BAABBAABBA, ABBAABBAAB, BAABBAABBA, dummies at the ends.
# The cascode bias source and the PC diode sit in the space at the right of the first
# two rows.
set pair_a [list 1 {sa VBE1}]
set pair_b [list 1 {sb NR}]
set bias [list {13.5 {{1 {VDD NC}}} PB} {4.5 {{1 {PC VDD}}} PC}]
set band [expr {max($res_top, $band + 15.0) + 1.2}]
foreach pattern {ABBAABBAAB BAABBAABBA ABBAABBAAB BAABBAABBA} side [concat $bias {{} {}}] {
    set yc [expr {$band + 21.01}]
    set row_units [dummy VSS]
    foreach letter [split $pattern ""] {
        lappend row_units [expr {$letter eq "A" ? $pair_a : $pair_b}]
    }
    set x [mos_row nmos 40 10 $left $yc [concat $row_units [dummy VSS]] NG VSS]
    if {$side ne ""} {
        lassign $side w units gate
        mos_row pmos $w 10 [expr {$x + 2.0}] $yc $units $gate VDD
    }
    route_rows
    set band [expr {$band + 42.02 + 1.0}]
}

# PMOS CASCODES
set band [expr {$band + 1.5}]
set yc [expr {$band + 6.36}]
mos_row pmos 10 2 $left $yc [concat [dummy VDD] [fingers 4 da NG 1] [fingers 4 db PB 1] \
    [fingers 4 do VREF 1] [dummy VDD]] PC VDD
route_rows
set band [expr {$band + 12.72 - 0.1}]

# PMOS MIRROR
# A chain is four single fingers in series, one of each 10 um unit of a device, and
# each device has eight chains. Rows of three chains run ABO, BOA, OAB, ABO, then the
# same reversed, chains and all, so each unit's fingers are point-symmetric about the
# centre. Dummies at the ends.
set chain [dict create A {VDD a1 a2 a3 da} B {VDD b1 b2 b3 db} O {VDD o1 o2 o3 do}]
foreach pattern {ABO BOA OAB ABO OBA BAO AOB OBA} flip {0 0 0 0 1 1 1 1} {
    set yc [expr {$band + 11.36}]
    set row_units [dummy VDD]
    foreach letter [split $pattern ""] {
        set strips [dict get $chain $letter]
        if {$flip} { set strips [lreverse $strips] }
        lappend row_units [list 4 $strips]
    }
    mos_row pmos 20 10 $left $yc [concat $row_units [dummy VDD]] PB VDD
    route_rows
    set band [expr {$band + 22.72 - 0.1}]
}

# SPINE
# One Metal4 bus for each net, each track ending on its bus with a via. The ports and
# the supplies run in a spine at the left edge. The inner nets take columns over the
# left ends of the rows first, then the spine. Nets whose tracks lie apart in y share
# a column, first-fit from the bottom.
set spacing 1.0
set ports {VSS VDD VREF VBE1 VBE8 PB PC NG}
foreach {y net width} $tracks {
    if {$taps($y) eq ""} { continue }
    lappend ys($net) $y
    foreach x $taps($y) { lappend xs($net) $x }
}
foreach net [array names ys] {
    set low($net) [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.3}]
    set high($net) [expr {[tcl::mathfunc::max {*}$ys($net)] + 0.3}]
}
proc by_low {a b} {
    global low
    expr {$low($a) < $low($b) ? -1 : ($low($a) > $low($b) ? 1 : 0)}
}

# First free column of a list of column ends, a new one if none.
proc fit {endsName net} {
    upvar $endsName ends
    global low high spacing
    for {set k 0} {$k < [llength $ends]} {incr k} {
        if {[lindex $ends $k] + $spacing < $low($net)} {
            lset ends $k $high($net)
            return $k
        }
    }
    lappend ends $high($net)
    return [expr {[llength $ends] - 1}]
}

set over_ends [lrepeat 9 -1e9]
set power_ends {}
set spine_ends {}
foreach net [lsort -command by_low [array names ys]] {
    if {$net in {VSS VDD}} {
        set power($net) [fit power_ends $net]
    } elseif {$net ni $ports && [set k [fit over_ends $net]] < 9} {
        set bus($net) [expr {$left + 1.0 + 1.2 * $k}]
    } else {
        if {$net ni $ports} { set over_ends [lrange $over_ends 0 8] }
        set column($net) [fit spine_ends $net]
    }
}
set x 1.0
foreach net [array names power] { set bus($net) [expr {$x + 1.0 + 2.6 * $power($net)}] }
set x [expr {$x + 2.6 * [llength $power_ends]}]
foreach net [array names column] { set bus($net) [expr {$x + 0.3 + 1.2 * $column($net)}] }
set x [expr {$x + 1.2 * [llength $spine_ends]}]
puts "spine: [format %.1f $x] um"
if {$x > $left - 0.4} { error "the spine reaches the devices" }

foreach {y net width} $tracks {
    if {$taps($y) eq ""} { continue }
    set low_x [expr {min($bus($net) - 0.3, [tcl::mathfunc::min {*}$taps($y)] - 0.15)}]
    set high_x [expr {max($bus($net) + 0.3, [tcl::mathfunc::max {*}$taps($y)] + 0.15)}]
    rect m3 $low_x [expr {$y - $width / 2.0}] $high_x [expr {$y + $width / 2.0}]
    via via3 $bus($net) $y
}
foreach net [array names ys] {
    set half [expr {$net in {VSS VDD} ? 1.0 : 0.3}]
    rect m4 [expr {$bus($net) - $half}] $low($net) [expr {$bus($net) + $half}] $high($net)
    if {$net in $ports} {
        box values [grid [expr {$bus($net) - 0.1}]] [grid [expr {$high($net) - 0.4}]] [grid [expr {$bus($net) + 0.1}]] [grid [expr {$high($net) - 0.2}]]
        label $net c metal4
    }
}

select top cell
puts "bgr_core: [box values]"
gds write $out/bgr_core_magic.gds
quit -noprompt
