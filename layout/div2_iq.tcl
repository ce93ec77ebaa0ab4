# ----------------------------------------------------------------------------
# div2_iq.tcl  I/Q divide-by-two layout
# ----------------------------------------------------------------------------

set build build/layout

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Keep the kit's own layers in the read cells: the deck refuses Magic's npn,
# and Magic's rppd lacks the EXTBlock layer.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $build/devices.gds

load div2_iq
units microns

proc generate {params} {
    set before [cellname list allcells]
    box values 0 -400 0 -400
    magic::gencell sg13g2::sg13_hv_nmos scratch {*}$params
    set made [lindex [lmap name [cellname list allcells] {expr {$name in $before ? [continue] : $name}}] 0]
    select cell scratch
    delete
    return $made
}

set nmos_common {l 1 topc 0 botc 1 full_metal 1 guard 0 viagate 0}
set cell(tail)   [generate [list w 2 nf 28 {*}$nmos_common]]
set cell(mirror) [generate [list w 2 nf 2 {*}$nmos_common]]
set cell(sink)   [generate [list w 2 nf 1 {*}$nmos_common]]
load div2_iq

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
set flip 1
set shift 0.0
set side_shift -34.0

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::shift}]
    set x2 [expr {$x2 + $::shift}]
    set y1 [expr {$y1 * $::flip}]
    set y2 [expr {$y2 * $::flip}]
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack, 0.3 um cuts in 0.4 um pads
set metals {m1 m2 m3 m4 m5}
set vias   {via1 via2 via3 via4}

proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $::metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $::vias [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc place {name x y {orientation 0}} {
    set x [expr {$x + $::shift}]
    if {$::flip < 0} {
        set y [expr {-$y}]
        set orientation [dict get {0 v v 0 180 h h 180} $orientation]
    }
    box values $x $y $x $y
    if {$orientation eq "0"} {
        getcell $name child 0 0
    } else {
        getcell $name $orientation child 0 0
    }
}

proc mark {net layer x y} {
    set x [expr {$x + $::shift}]
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}

# substrate tie strip, joined to a Metal2 bus just above it
proc ties {x1 x2 y bus} {
    rect ptap $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ptapc [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$bus + 0.25}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 4.0}]} {
        rect via1 [expr {$x - 0.15}] [expr {$bus - 0.15}] [expr {$x + 0.15}] [expr {$bus + 0.15}]
    }
}

# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------
set pitch 6.7
set pattern {a b b a a b b a}

# npn13G2 terminals relative to the cell origin
set base_y      -1.14
set collector_y  1.13

# channel tracks, counted up from the axis
array set track {
    clock   1.4
    sense   5.9  hold    7.4  dp  9.7  dn 12.0
    mid_qp 16.2  mid_qn 18.8
}
set row_clock  3.5
set row_data  13.8
set row_hold  21.25
set row_load  26.0
set row_tail  33.0

# Spines of the cross-coupled outputs, and the hold and tail drops, stand in
# the gaps between columns, so each sees one A and one B column.
array set spine {in -20.1 qp -6.7 ip 6.7 qn 20.1}
set vss_x -32.45
set tail_x {-26.8 13.4}
set hold_x {0.0 -13.4}
set ibias_x 30.5
set link_y [expr {$row_hold + 2.75}]
set vcc_rail [expr {$row_load + 2.7}]
set rail     [expr {$row_tail + 16.0}]

# The tracks of each pair change places at x = 0, so both nets of a pair
# have the same neighbours and the same mix of short and long stubs.
proc level {name x} {
    global track
    set swap {dp dn dn dp mid_qp mid_qn mid_qn mid_qp}
    if {$x > 0 && [dict exists $swap $name]} {
        set name [dict get $swap $name]
    }
    return $track($name)
}

# two tracks crossed over at x = 0, the lower one jumping on Metal2
proc crossed {low high left right} {
    hwire m3 $low $left 0.6
    vwire m3 0.6 $low $high
    hwire m3 $high 0.6 $right
    hwire m3 $high $left -0.6
    stack -0.6 $high 2 3
    vwire m2 -0.6 $high $low
    hwire m2 $low -0.6 1.4
    stack 1.4 $low 2 3
    hwire m3 $low 1.4 $right
}

# one npn13G2 row, each stub on to its own track
proc pair_row {y kinds base_dx collector_dx tapvar} {
    global pitch pattern track base_y collector_y
    upvar $tapvar taps
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {($j - 3.5) * $pitch}]
        lassign [dict get $kinds [lindex $pattern $j]] base collector
        place npn13G2 $x $y
        set down [expr {$x + $base_dx}]
        vwire m1 $down [expr {$y + $base_y}] [level $base $x]
        stack $down [level $base $x] 1 3
        lappend taps($base) $down
        if {$collector ne {}} {
            set up [expr {$x + $collector_dx}]
            vwire m1 $up [expr {$y + $collector_y}] [level $collector $x]
            stack $up [level $collector $x] 1 3
            lappend taps($collector) $up
        }
    }
    set half [expr {3.5 * $pitch + 0.925}]
    rect m2 -$half [expr {$y - 0.5}] $half [expr {$y + 0.5}]
}

proc latch {side global} {
    global pitch pattern track row_clock row_data row_hold row_load row_tail base_y collector_y spine cell
    set ::flip $side
    array set net $global
    array set taps {}

    # clock pair: A to sense on ckp, B to hold on ckn
    # A stubs stop at the near clock track and B stubs cross the axis to the far
    # one, so ckp and ckn each get four short and four long stubs. The B stubs
    # of the two latches are offset by 1.6 um so that they pass each other.
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {($j - 3.5) * $pitch}]
        set kind [lindex $pattern $j]
        place npn13G2 $x $row_clock
        set down [expr {$x + ($kind eq "b" ? 0.8 * $side : 0.0)}]
        set clock_y [expr {$kind eq "a" ? $track(clock) : -$track(clock)}]
        vwire m1 $down [expr {$row_clock + $base_y}] $clock_y
        stack $down $clock_y 1 3
        set up [expr {$x + 0.6}]
        set name [dict get {a sense b hold} $kind]
        vwire m1 $up [expr {$row_clock + $collector_y}] $track($name)
        stack $up $track($name) 1 3
        lappend taps($name) $up
    }
    set half [expr {3.5 * $pitch + 0.925}]
    rect m2 [expr {[lindex $::tail_x 0] - 0.3}] [expr {$row_clock - 0.5}] $half [expr {$row_clock + 0.5}]

    # data pair, emitters dropped to sense on Metal2
    pair_row $row_data {a {dp mid_qn} b {dn mid_qp}} -0.7 -0.6 taps
    set drop [expr {2 * $pitch}]
    vwire m2 $drop [expr {$row_data - 0.5}] $track(sense) 0.6
    rect m3 [expr {$drop - 0.3}] [expr {$track(sense) - 0.2}] [expr {$drop + 0.3}] [expr {$track(sense) + 0.2}]
    rect via2 [expr {$drop - 0.15}] [expr {$track(sense) - 0.15}] [expr {$drop + 0.15}] [expr {$track(sense) + 0.15}]
    lappend taps(sense) $drop

    # hold pair, emitters dropped to hold on Metal4 across the data pair
    pair_row $row_hold {a {mid_qp {}} b {mid_qn {}}} 0.7 0.0 taps
    foreach x $::hold_x {
        stack $x $row_hold 2 4
        vwire m4 $x $row_hold $track(hold)
        stack $x $track(hold) 3 4
        lappend taps(hold) $x
    }

    # loads over the hold pair, each on the collector below it, which a
    # Metal4 link takes down to the mid track of the same output
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {($j - 3.5) * $pitch}]
        set name [dict get {a mid_qn b mid_qp} [lindex $pattern $j]]
        set link [expr {$x - 0.55}]
        place load [expr {$x - 1.05}] $row_load
        vwire m1 $link [expr {$row_hold + $collector_y}] [expr {$row_load - 0.28}]
        stack $link $::link_y 1 4
        vwire m4 $link $::link_y [level $name $x]
        stack $link [level $name $x] 3 4
        lappend taps($name) $link
    }
    hwire m1 $::vcc_rail [expr {-3.5 * $pitch - 1.5}] 28.0
    stack 28.0 $::vcc_rail 1 3

    # channel tracks, the outputs joined on the spines
    foreach name {sense hold} {
        hwire m3 $track($name) [tcl::mathfunc::min {*}$taps($name)] [tcl::mathfunc::max {*}$taps($name)]
    }
    foreach {low high} {dp dn mid_qp mid_qn} {
        set left [tcl::mathfunc::min {*}$taps($low) {*}$taps($high)]
        set right [tcl::mathfunc::max {*}$taps($low) {*}$taps($high)]
        crossed $track($low) $track($high) $left $right
    }
    foreach {name local} {dp dp dn dn mid_qp qp mid_qn qn} {
        set x $spine($net($local))
        stack $x [level $name $x] 3 4
    }

    # tail: four rows, each two sharing a tail bus
    set y $row_tail
    set first [expr {$y + 1.8}]
    set second [expr {$y + 10.2}]
    foreach {centre orientation bus} [list $y 0 $first [expr {$y + 4.2}] v $first [expr {$y + 8.4}] 0 $second [expr {$y + 12.6}] v $second] {
        place $cell(tail) 0 $centre $orientation
        set sign [expr {$orientation eq "0" ? 1 : -1}]
        for {set k 0} {$k <= 28} {incr k} {
            set strip [expr {-19.32 + 1.38 * $k}]
            if {$k % 2 == 0} {
                vwire m2 $strip [expr {$centre + 1.0 * $sign}] $bus 0.2
            } else {
                vwire m2 $strip [expr {$centre - 0.8 * $sign}] [expr {$centre - 2.1 * $sign}] 0.2
            }
        }
        hwire m1 [expr {$centre - 1.125 * $sign}] -20.2 $::ibias_x 0.16
        stack $::ibias_x [expr {$centre - 1.125 * $sign}] 1 4
    }
    foreach bus [list $first $second] {
        hwire m2 $bus [lindex $::tail_x 0] 20.5 0.6
        foreach x $::tail_x {
            stack $x $bus 2 4
        }
    }
    foreach bus [list [expr {$y - 2.1}] [expr {$y + 6.3}] [expr {$y + 14.7}]] {
        hwire m2 $bus $::vss_x 20.5 0.6
        stack $::vss_x $bus 2 4
    }
    ties -20.5 20.5 [expr {$y - 3.0}] [expr {$y - 2.1}]
    foreach x $::tail_x {
        stack $x $row_clock 2 4
        vwire m4 $x $row_clock [expr {$y + 10.2}]
    }
}

latch 1  {dp qn dn qp qp ip qn in}
latch -1 {dp ip dn in qp qp qn qn}
set flip 1

# ----------------------------------------------------------------------------
# Joins between the latches
# ----------------------------------------------------------------------------
# Every spine spans the same height, so the four outputs carry equal lengths.
foreach {name sign} {ip 1 in 1 qp -1 qn -1} {
    set low [expr {-$sign * $track(dn)}]
    set high [expr {$sign * $track(mid_qn)}]
    vwire m4 $spine($name) $low $high
    mark $name m4 $spine($name) $high
}
vwire m4 $ibias_x [expr {-$row_tail - 13.8}] $rail
vwire m4 $vss_x -$rail [expr {$row_tail + 14.7}]
stack $ibias_x $rail 3 4
stack $vss_x -$rail 3 4

# clock tracks, ckp above the axis and ckn below, fed from the right
set joint [expr {3.5 * $pitch + 1.5}]
foreach sign {1 -1} {
    hwire m3 [expr {$sign * $track(clock)}] [expr {-3.5 * $pitch - 0.5}] $joint
    vwire m3 $joint [expr {$sign * $track(clock)}] [expr {$sign * 2.92}]
    hwire m3 [expr {$sign * 2.92}] $joint [expr {62.0 + $side_shift}]
}

# ----------------------------------------------------------------------------
# Clock coupling and bias
# ----------------------------------------------------------------------------
# The x values of the side parts are in their own frame, which is shifted by
# side_shift onto the latches' right edge.
set shift $side_shift
foreach side {1 -1} {
    set flip $side
    set clock 62.0

    # coupling capacitors, the clock on the bottom plate
    # The capacitors stand 0.65 um apart, so their bottom plates merge into one
    # and the clock carries less plate edge. The top plates are joined by
    # straps rather than a sheet, which would face the bottom plate.
    foreach {x y} {67 4 74.95 4 67 11.95 74.95 11.95} {
        place couple $x $y
    }
    rect m5 67.6 2.6 68.4 3.4
    hwire m3 2.92 $clock 68.0
    stack 68.0 2.92 3 5
    rect metal6 73.8 6.75 75.45 8.55
    rect metal6 73.8 14.7 75.45 16.5
    rect metal6 70.0 10.8 71.8 12.45

    # clock bias resistors beyond the capacitors, fed through the bottom plate
    foreach x {85 87 89 91} {
        place clockres $x 3.2
    }
    rect m5 82.4 2.6 84.4 3.4
    stack 84.0 2.92 1 5
    hwire m1 2.92 84.0 91.5
    hwire m1 42.24 85 93.7
    stack 93.5 42.24 1 4

    # decoupling: ibias above the axis, vclk below, vss on the bottom plates
    foreach {x y} {99 4 111 4 99 16 111 16} {
        place decap $x $y
    }
    rect m5 97.2 3.4 121.6 26.6
    rect metal6 98.96 3.96 121.04 26.04
    stack 97.5 15.0 4 5
    rect metal6 109.0 26.0 111.0 30.2
    rect m5 109.0 27.6 111.0 30.0
    rect via5 109.55 28.85 110.45 29.75
    stack 110.0 28.0 4 5
}
set flip 1
vwire m4 93.5 -45.0 42.24
vwire m4 97.5 -$rail 15.0
stack 97.5 -$rail 3 4
vwire m4 110.0 28.0 $rail
stack 110.0 $rail 3 4
vwire m4 110.0 -45.0 -28.0
mark clkp metal6 74.6 7.65
mark clkn metal6 74.6 -7.65

# replica resistors, vcc on top and vrep below
foreach x {124 126 128 130} {
    place replica $x -20.0
}
hwire m1 -20.28 124 131.7
stack 131.5 -20.28 1 4
hwire m1 6.28 124 133.7
stack 133.5 6.28 1 4

# replica emitter followers
foreach x {137 144.4 151.8 159.2} {
    place npn13G2 $x 12.0
    vwire m1 $x [expr {12.0 + $base_y}] 8.5
    vwire m1 $x [expr {12.0 + $collector_y}] 15.5
}
hwire m1 8.5 131.3 159.5
stack 131.5 8.5 1 4
hwire m1 15.5 133.3 159.5
stack 133.5 15.5 1 4
rect m2 136.075 11.215 160.9 12.77
vwire m2 160.75 12.0 -4.0
stack 160.75 -4.0 2 3

# bias row: reference, replica sinks and follower sinks
set bias_y -8.0
for {set k 0} {$k < 12} {incr k} {
    set x [expr {136.0 + 4.5 * $k}]
    set kind [lindex {mirror mirror mirror mirror sink sink sink sink mirror mirror mirror mirror} $k]
    set name [lindex {ibias vrep vclk} [expr {$k / 4}]]
    place $cell($kind) $x $bias_y
    set strips [expr {$kind eq "mirror" ? {-1.38 d 0 s 1.38 d} : {-0.69 d 0.69 s}}]
    foreach {offset role} $strips {
        set strip [expr {$x + $offset}]
        if {$role eq "d"} {
            set y [dict get {ibias -5.6 vrep -4.8 vclk -4.0} $name]
            vwire m2 $strip [expr {$bias_y + 1.0}] $y 0.2
            stack $strip $y 2 3
        } else {
            vwire m2 $strip [expr {$bias_y - 0.8}] [expr {$bias_y - 2.1}] 0.2
        }
    }
}
hwire m1 [expr {$bias_y - 1.125}] 132.5 187.0 0.16
stack 132.5 [expr {$bias_y - 1.125}] 1 4
hwire m2 [expr {$bias_y - 2.1}] 133.5 188.0 0.6
ties 133.5 187.0 [expr {$bias_y - 3.0}] [expr {$bias_y - 2.1}]
stack 188.0 [expr {$bias_y - 2.1}] 2 4
vwire m4 188.0 [expr {$bias_y - 2.1}] -$rail
stack 188.0 -$rail 3 4

hwire m3 -5.6 132.5 187.5
hwire m3 -4.8 131.5 187.5
hwire m3 -4.0 134.5 187.5
stack 132.5 -5.6 3 4
stack 131.5 -4.8 3 4
vwire m4 131.5 -20.28 8.5
vwire m4 132.5 [expr {$bias_y - 1.125}] $rail
stack 132.5 $rail 3 4
vwire m4 133.5 -$vcc_rail $vcc_rail
stack 133.5 $vcc_rail 3 4
stack 133.5 -$vcc_rail 3 4

# supplies and bias across the block
hwire m3 $vcc_rail [expr {28.0 - $shift}] 133.5
hwire m3 -$vcc_rail [expr {28.0 - $shift}] 133.5
hwire m3 $rail [expr {$ibias_x - $shift}] 132.5
hwire m3 -$rail [expr {$vss_x - $shift}] 188.0

# vclk passes below the block, away from the clock plates
hwire m3 -45.0 93.5 134.5
foreach x {93.5 110.0 134.5} {
    stack $x -45.0 3 4
}
vwire m4 134.5 -45.0 -4.0
stack 134.5 -4.0 3 4
mark vcc m3 [expr {28.0 - $shift + 1.0}] $vcc_rail
mark ibias m3 [expr {$ibias_x - $shift + 1.0}] $rail
mark vss m3 60.0 -$rail
set shift 0.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) at [lindex $boxes 0]"
}
gds write $build/div2_iq.gds
quit -noprompt
