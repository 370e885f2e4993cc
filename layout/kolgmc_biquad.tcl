# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kolgmc_biquad.tcl

# SIZES
set cap_unit 9.6
set cap_trim 9.1
set cap_pitch_x 14.1
set cap_pitch_y 18.0
set res_width 1.41
set res_top_length 82
set res_bottom_length 146
set res_segments 2

# Transconductor devices as {width length}, at G's size; G1 draws its followers, copies, tails, pairs and
# loop mirror at match times the width. A split device is drawn as that many equal one-finger units per
# slice (or per match); a fingered one as a single multi-finger instance.
set quad {3 3.5}
set quad_split 1
set mirror {5 1}
set mirror_split 2
set cascode {15 1}
set sink {40 1}
set sink_fingers 4
set follower {15 4}
set follower_fingers 3
set nls_copy {84 2}
set nls_copy_fingers 8
set cascode_sink {19.2 2}
set cascode_sink_fingers 2
set tail {16 2}
set tail_fingers 2
set pair {20 2}
set pair_split 4
set loop_mirror {24 2}
set loop_split 4
set replica {15 1}
set triode {0.8 1}
set miller {1 8.5 2 16}
set zero_length {1 4 2 0.6}
set tail_out {32 2}
set tail_out_fingers 4

set output build/layout/kolgmc_biquad.gds
if {[info exists env(LAYOUT_CELL)]} {set only $env(LAYOUT_CELL)} else {set only ""}

# DRAWING PRIMITIVES
proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

set metal {0 li 1 m1 2 m2 3 m3 4 m4 5 m5}
set cut {0 mcon 1 via1 2 via2 3 via3 4 via4}
set cut_half {0 0.1 1 0.15 2 0.15 3 0.2 4 0.65}
set pad {0 0.05 1 0.1 2 0.1 3 0.1 4 0.2}

# Via stack from level low to level high centred at (x, y); level 0 is li
proc via {low high x y} {
    global metal cut cut_half pad
    for {set level $low} {$level < $high} {incr level} {
        set h [dict get $cut_half $level]
        set p [expr {$h + [dict get $pad $level]}]
        rect [dict get $metal $level] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect [dict get $metal [expr {$level + 1}]] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect [dict get $cut $level] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc hwire {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc label_port {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Tap column of type p or n from y0 to y1
proc tap {type x y0 y1} {
    set diff [dict get {p mvpsd n mvnsd} $type]
    set contact [dict get {p mvpsc n mvnsc} $type]
    rect $diff [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    rect li [expr {$x - 0.085}] [expr {$y0 + 0.07}] [expr {$x + 0.085}] [expr {$y1 - 0.07}]
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.15}] [expr {$x + 0.085}] [expr {$y1 - 0.15}]
    rect m1 [expr {$x - 0.115}] [expr {$y0 + 0.1}] [expr {$x + 0.115}] [expr {$y1 - 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.25}] [expr {$x + 0.085}] [expr {$y1 - 0.25}]
}

# DEVICE CELLS
# Each cell is drawn by the kit's generator at the origin, and its bounding box is fixed
# to the drawn geometry so that placement puts the origin exactly.
proc device {cell generator parameters} {
    global bounds
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    select top cell
    set b [box values]
    property FIXED_BBOX $b
    set bounds($cell) [lmap v $b {expr {$v * 0.005}}]
}

proc place {cell x y {orient 0}} {
    global bounds
    lassign $bounds($cell) x0 y0 x1 y1
    switch $orient {
        0   {set llx [expr {$x + $x0}]; set lly [expr {$y + $y0}]}
        180 {set llx [expr {$x - $x1}]; set lly [expr {$y - $y1}]}
        v   {set llx [expr {$x + $x0}]; set lly [expr {$y - $y1}]}
        h   {set llx [expr {$x - $x1}]; set lly [expr {$y + $y0}]}
    }
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $cell $orient
}

# m1 extent of the cell at x, from the current cell
proc probe {x} {
    box values [expr {$x - 0.005}]um -60um [expr {$x + 0.005}]um 60um
    select clear
    select area metal1
    set b [select bbox]
    select clear
    return [list [expr {[lindex $b 1] * 0.005}] [expr {[lindex $b 3] * 0.005}]]
}

# A MOS cell has its gate contacts on top only, so drain and source columns drop down and
# gates rise without crossing. Its geometry holds the column positions and the m1 extents
# of the columns and of the gate contact.
proc mos {type width length fingers} {
    global geometry
    set w [expr {round($width * 200.0) / 200.0}]
    set cell [string map {. p} "${type}mos_${w}_${length}_${fingers}"]
    if {![info exists geometry($cell)]} {
        device $cell sky130_fd_pr__${type}fet_g5v0d10v5 [list w $w l $length nf $fingers guard 0 botc 0]
        set pitch [expr {$length + 0.29}]
        set columns {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend columns [expr {($k - $fingers / 2.0) * $pitch}]
        }
        set first [lindex $columns 0]
        set geometry($cell) [list $columns [probe $first] [probe [expr {$first + $pitch / 2}]]]
    }
    return $cell
}

proc units {type size split} {
    lassign $size width length
    return [mos $type [expr {$width / double($split)}] $length 1]
}
proc fingered {type size fingers} {
    lassign $size width length
    return [mos $type [expr {$width / double($fingers)}] $length $fingers]
}

# CHANNELS
# A channel is a stack of m2 rails from its top down: first the nets that the row above
# drops into, then the gates that the row below rises into. A net in alias is drawn as
# the net it names, and a quiet net keeps an empty slot on each side.
set rail_pitch 1.2
set trunk_pitch 2.0
proc net {name} {
    global alias
    if {[dict exists $alias $name]} {return [dict get $alias $name]}
    return $name
}

proc channel {top upper lower} {
    global rail_pitch rails channel_bottom alias quiet
    set nets {}
    foreach net [concat $upper $lower] {
        if {[net $net] ni $nets} {lappend nets [net $net]}
    }
    set result {}
    set y [expr {$top - $rail_pitch / 2}]
    foreach net $nets {
        if {$net in $quiet} {set y [expr {$y - $rail_pitch}]}
        dict set result $net $y
        lappend rails $net $y
        set y [expr {$y - $rail_pitch}]
        if {$net in $quiet} {set y [expr {$y - $rail_pitch}]}
    }
    dict for {from to} $alias {
        if {[dict exists $result $to]} {dict set result $from [dict get $result $to]}
    }
    set channel_bottom [expr {$y + $rail_pitch / 2}]
    return $result
}

# A drop ends on a rail at y1, which then reaches at least to x. Two drops that land close together on one
# rail (a riser from below beside a drop from above) get their via pads joined.
proc drop {x y0 y1} {
    global rail_reach rail_vias
    vwire m1 $x $y0 $y1 0.23
    via 1 2 $x $y1
    set key [format %.3f $y1]
    if {![info exists rail_reach($key)] || $rail_reach($key) < $x} {set rail_reach($key) $x}
    if {![info exists rail_vias($key)]} {set rail_vias($key) {}}
    foreach other $rail_vias($key) {
        if {abs($other - $x) < 0.8 && $other != $x} {
            foreach layer {m1 m2} {rect $layer [expr {min($x, $other) - 0.25}] [expr {$y1 - 0.25}] [expr {max($x, $other) + 0.25}] [expr {$y1 + 0.25}]}
        }
    }
    lappend rail_vias($key) $x
}

# ROWS
# An item is {cell gate drain source}, {cell dummy net} or {tap type net}. A row is a list
# of segments {x items}; all its items share height y.
proc extent {items} {
    global geometry
    set low 0
    set high 0
    foreach item $items {
        set cell [lindex $item 0]
        if {$cell eq "tap"} continue
        lassign $geometry($cell) columns span gate
        set low [expr {min($low, [lindex $span 0])}]
        set high [expr {max($high, [lindex $gate 1])}]
    }
    return [list $low $high]
}

proc segment {x y items above below} {
    global geometry bounds
    set span {}
    foreach item $items {
        if {[lindex $item 0] ne "tap"} {set span [lindex $geometry([lindex $item 0]) 1]; break}
    }
    lassign $span s0 s1
    foreach item $items {
        lassign $item cell a b c
        if {$cell eq "tap"} {
            set xt [expr {$x + 0.8}]
            tap $a $xt [expr {$y + $s0}] [expr {$y + $s1}]
            drop $xt [expr {$y + $s0 + 0.2}] [dict get $below $b]
            set x [expr {$xt + 1.3}]
            continue
        }
        lassign $bounds($cell) bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        place $cell $ox $y
        lassign $geometry($cell) columns span gate
        lassign $span c0 c1
        lassign $gate g0 g1
        set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
        set k 0
        foreach column $columns {
            if {$a eq "dummy" || $k % 2 == 0} {set net $b} else {set net $c}
            drop [expr {$ox + $column}] [expr {$y + $c0 + 0.1}] [dict get $below $net]
            incr k
        }
        set first [expr {$ox + [lindex $columns 0] + $pitch / 2}]
        set last [expr {$ox + [lindex $columns end] - $pitch / 2}]
        if {$a eq "dummy"} {
            rect m1 [expr {$first - $pitch / 2 - 0.115}] [expr {$y + $c1 - 0.2}] $first [expr {$y + $g1}]
        } else {
            rect m1 $first [expr {$y + $g0}] $last [expr {$y + $g1}]
            drop $first [expr {$y + $g1 - 0.1}] [dict get $above $a]
        }
        set x [expr {$ox + $bx1 + 0.5}]
    }
    return $x
}

# One row below channel above; creates the channel below it with the given nets and
# returns it. Each segment's box {x0 y0 x1 y1} is left in row_boxes.
proc row {above segments upper lower} {
    global channel_bottom row_boxes
    set all {}
    foreach s $segments {set all [concat $all [lindex $s 1]]}
    lassign [extent $all] low high
    set y [expr {$channel_bottom - 0.6 - $high}]
    set below [channel [expr {$y + $low - 0.6}] $upper $lower]
    set row_boxes {}
    foreach s $segments {
        lassign $s x items
        set end [segment $x $y $items $above $below]
        lappend row_boxes [list $x [expr {$y + $low}] $end [expr {$y + $high}]]
    }
    return $below
}

# Rows of a common-centroid array: the first half of the rows steps through the devices,
# each row shifted by two, and the second half repeats them turned by 180 degrees, so every
# device's centroid falls on the array's centre. Each row ends in a dummy on both sides.
proc matched {devices count rows dummy} {
    set k [llength $devices]
    set columns [expr {$k * $count / $rows}]
    set half {}
    for {set r 0} {$r < $rows / 2} {incr r} {
        set sequence {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend sequence [lindex $devices [expr {($c + 2 * $r) % $k}]]
        }
        lappend half $sequence
    }
    set result $half
    foreach sequence [lreverse $half] {lappend result [lreverse $sequence]}
    return [lmap sequence $result {concat [list $dummy] $sequence [list $dummy]}]
}

# Two rows of an odd number of units of each of four devices, with a dummy in the middle of each row. Devices
# 1 and 2 have one unit more in the top row than below, 3 and 4 the reverse; the second row is the first
# turned by 180 degrees with 1 and 3, and 2 and 4, exchanged. The top rows were searched for so that every
# device's centroid lies on the middle column with no two equal neighbours, and each output's pair (1 with 2,
# 3 with 4) shares one centroid.
set odd_rows {7 1234241D2314321 9 134123242D134212413 11 12324131432D14342124312}
proc matched_odd {devices count dummy} {
    global odd_rows
    set pattern [split [dict get $odd_rows $count] ""]
    set top {}
    foreach k $pattern {
        if {$k eq "D"} {lappend top $dummy} else {lappend top [lindex $devices [expr {$k - 1}]]}
    }
    set bottom {}
    foreach k [lreverse $pattern] {
        if {$k eq "D"} {lappend bottom $dummy} else {lappend bottom [lindex $devices [expr {($k + 1) % 4}]]}
    }
    return [lmap sequence [list $top $bottom] {concat [list $dummy] $sequence [list $dummy]}]
}

proc span {items} {
    global bounds
    set total 0.0
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            set total [expr {$total + 2.1}]
        } else {
            lassign $bounds([lindex $item 0]) x0 y0 x1 y1
            set total [expr {$total + $x1 - $x0 + 0.5}]
        }
    }
    return $total
}

# Taps at both ends and at symmetric places inside, so that no diffusion lies 15 um or
# more from a tap
proc with_taps {type net items} {
    set t [list tap $type $net]
    set n [llength $items]
    set inner [expr {int([span $items] / 14.0)}]
    set result [list $t]
    set next 1
    for {set i 0} {$i < $n} {incr i} {
        if {$next <= $inner && $i == round($n * $next / double($inner + 1))} {
            lappend result $t
            incr next
        }
        lappend result [lindex $items $i]
    }
    lappend result $t
    return $result
}

# A tap between every two cells, for rows of large multi-finger devices
proc tapped {type net items} {
    set t [list tap $type $net]
    set result [list $t]
    foreach item $items {lappend result $item $t}
    return $result
}

# WELLS
proc union {boxes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach b $boxes {
        lassign $b a c d e
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $c)}]
        set x1 [expr {max($x1, $d)}]; set y1 [expr {max($y1, $e)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc nwell_box {b} {
    lassign $b x0 y0 x1 y1
    rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 1.0}] [expr {$x1 + 0.5}] [expr {$y1 + 1.0}]
}

# Isolated p-well over deep n-well; the kit's ring generator draws the n-well ring and its
# taps, which join VDD through an m1 drop at the lower left corner. The drop registers its
# rail, which is drawn only as far as its drops reach.
proc isolated_well {b vdd_rail} {
    lassign $b x0 y0 x1 y1
    set px0 [expr {$x0 - 1.0}]; set py0 [expr {$y0 - 1.5}]
    set px1 [expr {$x1 + 0.5}]; set py1 [expr {$y1 + 1.5}]
    rect pwell $px0 $py0 $px1 $py1
    box values [expr {$px0 - 1.03}]um [expr {$py0 - 1.03}]um [expr {$px1 + 1.03}]um [expr {$py1 + 1.03}]um
    sky130::mvdeep_nwell_draw
    set xc [expr {$px0 + 0.3}]
    set yc [expr {$py0 - 1.06}]
    via 0 1 $xc $yc
    drop $xc $yc $vdd_rail
}

# TRANSCONDUCTOR
# Rows from the top: the NLS copies and the V_S loop's NMOS on the substrate, the V_S pairs in their tail
# wells, then one VDD n-well with the tails and cascode bias, the PMOS mirrors and their cascodes, and the
# quad's two rows in a p-well drawn tight around them, with the followers in their own wells at the bottom.
# The ports' devices sit next to the bottom edge, where their trunks leave. All rails are m2; every net's
# rails meet on an m3 trunk at the left. Only the rails of the quad's middle channel run over its p-well.
proc transconductor {name slices match joined} {
    global quad quad_split mirror mirror_split cascode sink sink_fingers follower follower_fingers
    global nls_copy nls_copy_fingers cascode_sink cascode_sink_fingers tail tail_fingers tail_out tail_out_fingers
    global pair pair_split loop_mirror loop_split replica triode zero_length
    global rails channel_bottom row_boxes bounds trunk_pitch rail_reach alias quiet ports port_x
    set rails {}
    array unset rail_reach
    array unset rail_vias
    set alias $joined
    set quiet [lsort -unique [dict values $joined]]

    # Trunks, ports last so that port rails stay short, quiet nets spaced like their rails
    set trunk_x {}
    set tx 1.0
    foreach net {D1 D4 S5 S6 S7 S8 PC PX PT T1 T2 Y DM VS VX VY VDD VSS NLS INN INP OUTN OUTP} {
        if {[dict exists $alias $net]} continue
        if {$net in $quiet} {set tx [expr {$tx + $trunk_pitch}]}
        dict set trunk_x $net $tx
        set tx [expr {$tx + $trunk_pitch}]
        if {$net in $quiet} {set tx [expr {$tx + $trunk_pitch}]}
    }
    set x [expr {$tx + 1.0}]

    set quad_unit [units n $quad $quad_split]
    set mirror_unit [units p $mirror $mirror_split]
    set cascode_unit [units p $cascode $mirror_split]
    set pair_unit [units p $pair $pair_split]
    set loop_unit [units n $loop_mirror $loop_split]
    set tail_cell [fingered p $tail $tail_fingers]
    set tail_out_cell [fingered p $tail_out $tail_out_fingers]
    set replica_cell [fingered p $replica 1]
    set triode_cell [fingered p $triode 1]
    set sink_cell [fingered n $sink $sink_fingers]
    set copy_cell [fingered n $nls_copy $nls_copy_fingers]
    set cascode_sink_cell [fingered n $cascode_sink $cascode_sink_fingers]
    set follower_cell [fingered n $follower $follower_fingers]

    # Cells are drawn before the transconductor is opened, since drawing one loads it.
    load $name

    # NLS copies
    set above [channel 0 {} {NLS}]
    set copies [concat \
        [lrepeat $match [list $copy_cell NLS VX VSS]] [lrepeat $match [list $copy_cell NLS VY VSS]] \
        [list [list $copy_cell NLS PT VSS] [list $cascode_sink_cell NLS PC VSS]]]
    set above [row $above [list [list $x [tapped p VSS $copies]]] {VX VY PT PC VSS} {DM Y}]
    set right [lindex [lindex $row_boxes 0] 2]

    # Loop mirror and V_S sinks
    set loop {}
    set a [list $loop_unit DM DM VSS]
    set b [list $loop_unit DM Y VSS]
    for {set i 0} {$i < $loop_split * $match / 2} {incr i} {lappend loop $a $b $b $a}
    for {set i 0} {$i < $slices} {incr i} {lappend loop [list $sink_cell Y VS VSS]}
    set above [row $above [list [list $x [with_taps p VSS $loop]]] {DM Y VS VSS} {}]
    set miller_y [dict get $above VS]
    set miller_top [dict get $above Y]
    set miller_vs [format %.3f $miller_y]
    set right [expr {max($right, [lindex [lindex $row_boxes 0] 2])}]
    set above [channel [expr {$channel_bottom - 3.0}] {} {VX VS VY}]

    # V_S pairs, each in its tail's n-well
    set a [list $pair_unit VX Y T1]
    set b [list $pair_unit VS DM T1]
    set first {}
    for {set i 0} {$i < $pair_split * $match / 2} {incr i} {lappend first $a $b $b $a}
    set a [list $pair_unit VS DM T2]
    set b [list $pair_unit VY Y T2]
    set second {}
    for {set i 0} {$i < $pair_split * $match / 2} {incr i} {lappend second $a $b $b $a}
    set first [with_taps n T1 $first]
    set second_x [expr {$x + [span $first] + 3.0}]
    set above [row $above [list [list $x $first] [list $second_x [with_taps n T2 $second]]] {Y DM T1 T2} {}]
    foreach b $row_boxes {nwell_box $b}
    set above [channel [expr {$channel_bottom - 3.0}] {} {PT PC}]

    # Tails and cascode bias, mirrors and cascodes
    set bias [concat [list [list $tail_cell PT PT VDD]] \
        [lrepeat $match [list $tail_out_cell PT T1 VDD]] [lrepeat $match [list $tail_out_cell PT T2 VDD]] \
        [list [list $replica_cell PC PC PX] [list $triode_cell PC PX VDD]]]
    set pmos_boxes {}
    set above [row $above [list [list $x [tapped n VDD $bias]]] {PT T1 T2 PC PX VDD} {D1 D4}]
    lappend pmos_boxes {*}$row_boxes
    set mirrors [matched [list \
        [list $mirror_unit D1 S5 VDD] [list $mirror_unit D1 S6 VDD] \
        [list $mirror_unit D4 S7 VDD] [list $mirror_unit D4 S8 VDD]] \
        [expr {$slices * $mirror_split}] 2 [list $mirror_unit dummy VDD]]
    set cascodes [matched [list \
        [list $cascode_unit PC D1 S5] [list $cascode_unit PC OUTP S6] \
        [list $cascode_unit PC D4 S7] [list $cascode_unit PC OUTN S8]] \
        [expr {$slices * $mirror_split}] 2 [list $cascode_unit dummy VDD]]
    set above [row $above [list [list $x [with_taps n VDD [lindex $mirrors 0]]]] {S5 S6 S7 S8 VDD} {D1 D4}]
    lappend pmos_boxes {*}$row_boxes
    set above [row $above [list [list $x [with_taps n VDD [lindex $mirrors 1]]]] {S5 S6 S7 S8 VDD} {PC}]
    lappend pmos_boxes {*}$row_boxes
    set above [row $above [list [list $x [with_taps n VDD [lindex $cascodes 0]]]] {D1 OUTP D4 OUTN S5 S6 S7 S8 VDD} {PC}]
    lappend pmos_boxes {*}$row_boxes
    # OUTP is the channel's lowest upper rail: G1's INN joins it, and the quad's gates rise to it from below
    # without crossing the cascodes' drops.
    set above [row $above [list [list $x [with_taps n VDD [lindex $cascodes 1]]]] {D1 D4 OUTN S5 S6 S7 S8 VDD OUTP} {INP INN}]
    lappend pmos_boxes {*}$row_boxes
    nwell_box [union $pmos_boxes]
    foreach b $pmos_boxes {set right [expr {max($right, [lindex $b 2])}]}

    # Quad, two rows in one tight p-well: only the middle channel lies inside it
    set devices [list \
        [list $quad_unit INP D1 VS] [list $quad_unit INN OUTP VS] \
        [list $quad_unit INP OUTN VS] [list $quad_unit INN D4 VS]]
    if {$slices % 2} {
        set quads [matched_odd $devices $slices [list $quad_unit dummy VS]]
    } else {
        set quads [matched $devices [expr {$slices * $quad_split}] 2 [list $quad_unit dummy VS]]
    }
    set quad_boxes {}
    set above [row $above [list [list $x [with_taps p VS [lindex $quads 0]]]] {D1 OUTP OUTN D4 VS} {INP INN}]
    lappend quad_boxes {*}$row_boxes
    set above [row $above [list [list $x [with_taps p VS [lindex $quads 1]]]] {D1 OUTP OUTN D4 VS VDD} {}]
    lappend quad_boxes {*}$row_boxes
    isolated_well [union $quad_boxes] [dict get $above VDD]
    foreach b $quad_boxes {set right [expr {max($right, [lindex $b 2])}]}

    # Followers, each in its own p-well, one deep n-well spacing below the quad's
    set above [channel [expr {$channel_bottom - 5.0}] {} {INP INN}]
    set first [tapped p VX [lrepeat $match [list $follower_cell INP VDD VX]]]
    set second_x [expr {$x + [span $first] + 12.0}]
    set second [tapped p VY [lrepeat $match [list $follower_cell INN VDD VY]]]
    set above [row $above [list [list $x $first] [list $second_x $second]] {VDD VX VY} {}]
    foreach b $row_boxes {isolated_well $b [dict get $above VDD]}
    set bottom [expr {$channel_bottom - 1.0}]

    # Miller capacitor to the right of the substrate rows, and its zero resistor in the gap before it, standing
    # above the channel: the lower head drops to the Y rail, the upper head rises to m4 and the top plate.
    set half [expr {[dict get $zero_length $match] / 2.0 + 1.0}]
    set rx [expr {$right + 3.0}]
    set ry [expr {$miller_top + 6.0 + $half}]
    place zero_$match $rx $ry
    vwire m1 $rx $miller_top [expr {$ry - $half}] 0.23
    via 1 2 $rx $miller_top
    via 1 4 $rx [expr {$ry + $half}]
    lassign $bounds(miller_$match) bx0 by0 bx1 by1
    set mx [expr {$rx + 3.0 - $bx0}]
    set my $miller_y
    place miller_$match $mx $my
    vwire m4 $rx [expr {$my + 2.5}] [expr {$ry + $half}] 0.6
    hwire m4 [expr {$my + 2.5}] [expr {$rx - 0.3}] [expr {$mx + $bx0 + 2.0}] 0.6
    hwire m3 $my [expr {$mx + $bx1 - 0.5}] [expr {$mx + $bx1 + 1.0}] 0.6
    via 2 3 [expr {$mx + $bx1 + 1.0}] $my
    set right [expr {$mx + $bx1 + 2.0}]

    # Rails and trunks; each rail runs from its trunk to its last drop.
    set rail_reach($miller_vs) $right
    set key [format %.3f $miller_top]
    set rail_reach($key) [expr {max($rail_reach($key), $rx)}]
    foreach {net y} $rails {
        set key [format %.3f $y]
        set x0 [expr {[dict get $trunk_x $net] - 0.3}]
        if {[info exists rail_reach($key)]} {hwire m2 $y $x0 [expr {$rail_reach($key) + 0.3}] 0.4}
    }
    dict for {net tx} $trunk_x {
        set ys {}
        foreach {n y} $rails {if {$n eq $net} {lappend ys $y; via 2 3 $tx $y}}
        if {$net in $ports} {
            lappend ys $bottom
            label_port $net m3 $tx $bottom [expr {[lsearch $ports $net] + 1}]
            dict set port_x $name $net $tx
        }
        if {[llength $ys] > 1} {vwire m3 $tx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4}
    }
    return $bottom
}

# CELLS
device cap_unit sky130_fd_pr__cap_mim_m3_1 [list w $cap_unit l $cap_unit]
device cap_trim sky130_fd_pr__cap_mim_m3_1 [list w $cap_trim l $cap_trim]
dict for {match side} $miller {device miller_$match sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]}
dict for {match length} $zero_length {device zero_$match sky130_fd_pr__res_high_po_0p35 [list l $length guard 0]}
set res_top_segment [expr {$res_top_length / double($res_segments)}]
set res_bottom_segment [expr {$res_bottom_length / double($res_segments)}]
device res_top sky130_fd_pr__res_high_po_1p41 \
    [list w $res_width l $res_top_segment nx [expr {3 * $res_segments}] hv_guard 1 viagl 100]
device res_bottom sky130_fd_pr__res_high_po_1p41 \
    [list w $res_width l $res_bottom_segment nx [expr {3 * $res_segments}] hv_guard 1 viagl 100]

# G1's INN and OUTP are both node A, so they share one quiet rail in each channel.
set ports {VDD VSS INP INN OUTP OUTN NLS}
set port_x {}
foreach {name slices match joined} {kolgmc_bota 7 1 {} kolgmc_bota1 11 2 {INN OUTP}} {
    set bottom($name) [transconductor $name $slices $match $joined]
    select top cell
    set b [box values]
    property FIXED_BBOX $b
    set bounds($name) [lmap v $b {expr {$v * 0.005}}]
    if {$only eq $name} {
        gds write [file dirname $output]/$name.gds
        quit -noprompt
    }
}

load kolgmc_biquad

# FLOORPLAN
# The capacitor array sits between the transconductors: G1 and G2, drawn mirrored so that their port
# trunks face it, on its left, G3 on its right, and the dummy loads beyond G3. A and B reach every port
# over short bus rails.
lassign $bounds(cap_unit) ux0 uy0 ux1 uy1
set columns 8
set rows 6
set array_right [expr {($columns - 1) * $cap_pitch_x}]
set array_top [expr {($rows - 1) * $cap_pitch_y}]
set g2_right [expr {$ux0 - 8.0}]
set g1_right [expr {$g2_right - ([lindex $bounds(kolgmc_bota) 2] - [lindex $bounds(kolgmc_bota) 0]) - 6.0}]
lassign $bounds(cap_trim) tx0 ty0 tx1 ty1
set trim_x [expr {$array_right + $ux1 + 1.5 - $tx0}]
set g3_left [expr {$trim_x + $tx1 + 8.0}]
set left [expr {$g1_right - ([lindex $bounds(kolgmc_bota1) 2] - [lindex $bounds(kolgmc_bota1) 0]) - 4.0}]

# BUS
# Horizontal m2 rails below the core, each only as long as its drops. A and B run between
# supply rails, so that no signal rail lies beside them, with an empty slot on each side. Their ports
# are labelled on their spines, so that they reach only their drops.
set bus_nets {VSS VDD DUM1 DUM2 DUM3 NLS VCM VSS_A {} A {} VDD_B {} B {} VSS_INS INS}
set bus_top -7.5
set bus_pitch 1.2
set bus {}
set reach {}
set index 0
foreach net $bus_nets {
    if {$net ne ""} {
        dict set bus $net [expr {$bus_top - $index * $bus_pitch}]
        if {$net in {A B}} {
            dict set reach $net {1e9 -1e9}
        } else {
            dict set reach $net [list [expr {$left - 3.5}] [expr {$left - 1.0}]]
        }
    }
    incr index
}
proc tap_bus {net x} {
    global reach
    lassign [dict get $reach $net] x0 x1
    dict set reach $net [list [expr {min($x0, $x - 0.5)}] [expr {max($x1, $x + 0.5)}]]
}

# CAPACITOR ARRAY
# Eight by six units: a checkerboard of twelve A and twelve B units in the middle six by four, so that both
# centroids fall on the array's centre, ringed by dummies whose plates both sit on VSS. Top plates reach m5
# lines that run in the gaps between rows, A above its units and B below, so no line crosses the other
# net's plate.
set line_offset 3.5
set line_width 1.8
set line_gap 7.2
set a_end 0
set b_start $array_right
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [expr {$column * $cap_pitch_x}]
        set y [expr {$row * $cap_pitch_y}]
        place cap_unit $x $y
        if {$column == 0 || $column == $columns - 1 || $row == 0 || $row == $rows - 1} {
            set edge [expr {$x + $cap_unit / 2}]
            rect m4 [expr {$edge - 1.1}] [expr {$y - 1.0}] [expr {$edge + 0.6}] [expr {$y + 1.0}]
            continue
        }
        if {($column + $row) % 2 == 0} {
            set yv [expr {$y + $line_offset}]
            set yl [expr {$y + $line_gap}]
            set a_end [expr {max($a_end, $x)}]
        } else {
            set yv [expr {$y - $line_offset}]
            set yl [expr {$y - $line_gap}]
            set b_start [expr {min($b_start, $x)}]
        }
        via 4 5 $x $yv
        vwire m5 $x $yv $yl $line_width
    }
}

# Bottom plates
rect m3 $ux0 $uy0 [expr {$array_right + $ux1}] [expr {$array_top + $uy1}]

# Lines and spines
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $cap_pitch_y}]
    hwire m5 [expr {$y + $line_gap}] [expr {-$line_width / 2}] [expr {$a_end + $line_width / 2}] $line_width
    hwire m5 [expr {$y - $line_gap}] [expr {$b_start - $line_width / 2}] [expr {$array_right + $line_width / 2}] $line_width
}
set a_rail [dict get $bus A]
set b_rail [dict get $bus B]
vwire m5 0 [expr {$a_rail - 1.0}] [expr {($rows - 2) * $cap_pitch_y + $line_gap + $line_width / 2}] $line_width
vwire m5 $array_right [expr {$b_rail - 1.0}] [expr {($rows - 2) * $cap_pitch_y - $line_gap + $line_width / 2}] $line_width
via 2 5 0 $a_rail
via 2 5 $array_right $b_rail
tap_bus A 0
tap_bus B $array_right

# Node B's trim beside the array, on B's spine, its bottom plate on the array's sheet
set trim_y $cap_pitch_y
place cap_trim $trim_x $trim_y
rect m3 [expr {$array_right + $ux1 - 0.5}] [expr {$trim_y + $ty0}] [expr {$trim_x + $tx1}] [expr {$trim_y + $ty1}]
via 4 5 [expr {$trim_x - 1.0}] $trim_y
hwire m5 $trim_y $array_right $trim_x $line_width

# VSS from the bus to the bottom plates, in the gap left of the array
set xv [expr {$ux0 - 4.0}]
via 2 3 $xv [dict get $bus VSS]
tap_bus VSS $xv
vwire m3 $xv [dict get $bus VSS] 0 1.0
hwire m3 0 $array_right $xv 2.0

# TRANSCONDUCTORS
# Port trunks leave a transconductor's bottom edge; a joined port has none.
proc place_transconductor {cell x nets orient} {
    global bounds bottom ports port_x bus
    lassign $bounds($cell) x0 y0 x1 y1
    set oy [expr {-6.0 - $bottom($cell)}]
    if {$orient eq "h"} {set ox [expr {$x + $x0}]} else {set ox [expr {$x - $x0}]}
    place $cell $ox $oy $orient
    foreach port $ports net $nets {
        if {![dict exists $port_x $cell $port]} continue
        set tx [dict get $port_x $cell $port]
        if {$orient eq "h"} {set tx [expr {$ox - $tx}]} else {set tx [expr {$ox + $tx}]}
        set yr [dict get $bus $net]
        vwire m3 $tx $yr -6.0 0.4
        via 2 3 $tx $yr
        tap_bus $net $tx
    }
    if {$orient eq "h"} {return [expr {$ox - $x1}]}
    return [expr {$ox + $x1}]
}
place_transconductor kolgmc_bota1 $g1_right {VDD VSS INS A A DUM1 NLS} h
place_transconductor kolgmc_bota $g2_right {VDD VSS A VCM B DUM2 NLS} h
set g3_right [place_transconductor kolgmc_bota $g3_left {VDD VSS B VCM DUM3 A NLS} 0]

# DUMMY LOADS
# Each resistor is two series bars of one generator row: bars 2k and 2k+1 join at the top,
# and their bottom ends drop to the bus.
set res_pitch 1.89
proc resistor_row {cell length x bottom nets} {
    global bounds res_pitch bus
    lassign $bounds($cell) x0 y0 x1 y1
    set y [expr {$bottom - $y0}]
    place $cell $x $y
    set pad [expr {$length / 2.0 + 1.0}]
    for {set bar 0} {$bar < 6} {incr bar} {
        set xb [expr {$x + ($bar - 2.5) * $res_pitch}]
        if {$bar % 2 == 0} {
            rect m1 $xb [expr {$y + $pad - 0.4}] [expr {$xb + $res_pitch}] [expr {$y + $pad + 0.4}]
        }
        set yr [dict get $bus [lindex $nets $bar]]
        vwire m1 $xb $yr [expr {$y - $pad}] 0.5
        via 1 2 $xb $yr
        tap_bus [lindex $nets $bar] $xb
    }
    # Guard ring, left side, to VSS
    set xg [expr {$x + $x0 + 0.25}]
    set yr [dict get $bus VSS]
    vwire m1 $xg $yr [expr {$y - $pad}] 0.4
    via 1 2 $xg $yr
    tap_bus VSS $xg
}

set res_x [expr {$g3_right + 10.0}]
resistor_row res_top $res_top_segment $res_x -6.0 {VDD DUM1 VDD DUM2 VDD DUM3}
resistor_row res_bottom $res_bottom_segment [expr {$res_x + 15.0}] -6.0 {DUM1 VSS DUM2 VSS DUM3 VSS}

# Shield rails join their supplies at the left end
foreach {shield net x} [list VSS_A VSS [expr {$left - 3.0}] VDD_B VDD [expr {$left - 2.0}] VSS_INS VSS [expr {$left - 3.0}]] {
    vwire m3 $x [dict get $bus $shield] [dict get $bus $net] 0.4
    via 2 3 $x [dict get $bus $shield]
    via 2 3 $x [dict get $bus $net]
    tap_bus $shield $x
    dict set reach $shield [list [expr {$left - 3.5}] [lindex [dict get $reach [string map {_A "" _B "" _INS ""} $shield]] 1]]
}
dict for {net yr} $bus {hwire m2 $yr {*}[dict get $reach $net] 0.5}

# PORTS
set index 1
foreach {net x} [list VDD [expr {$left - 1.5}] VSS [expr {$left - 1.5}] INS [expr {$left - 1.5}] \
        VCM [expr {$left - 1.5}] NLS [expr {$left - 1.5}] A 0 B $array_right] {
    label_port $net m2 $x [dict get $bus $net] $index
    incr index
}

# OUTPUT
select top cell
puts "kolgmc_biquad [expr {[box width] * 0.005}] um x [expr {[box height] * 0.005}] um"
gds write $output
quit -noprompt
