drc off

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 widens metal1 only along the strip or bar under it, because the strips of
# the shortest devices are only 0.44 um apart
proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] \
        [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# a metal3 pad under a lone via3 is sized for the area rule
proc stack {x y top {along v}} {
    via1 $x $y $along
    via2 $x $y
    if {$top == 4} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
        via3 $x $y
    }
}

# two via1 and via2 side by side on a wide metal1 bar, for a path that carries current
proc pair {x y} {
    foreach dx {-0.2 0.2} {
        stack [expr {$x + $dx}] $y 3 h
    }
    rect m2 [expr {$x - 0.34}] [expr {$y - 0.19}] [expr {$x + 0.34}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.39}] [expr {$y - 0.19}] [expr {$x + 0.39}] [expr {$y + 0.19}]
}

proc wire2 {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

proc wire3 {y x1 x2 {height 0.4}} {
    rect m3 [expr {min($x1, $x2)}] [expr {$y - $height / 2}] \
        [expr {max($x1, $x2)}] [expr {$y + $height / 2}]
}

proc wire4 {x y1 y2} {
    rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc bar {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# metal2 from a terminal to the channel track of its net
proc riser {net x y {along v}} {
    global track landings
    via1 $x $y $along
    wire2 $x $y $track($net)
    via2 $x $track($net)
    lappend landings($net) $x
}

# metal4 from a terminal to its track, so that it never meets the metal2 risers
proc shaft {net x y {along v}} {
    global track landings
    stack $x $y 4 $along
    rect m4 [expr {$x - 0.15}] [expr {min($y, $track($net)) - 0.165}] [expr {$x + 0.15}] \
        [expr {max($y, $track($net)) + 0.165}]
    via3 $x $track($net)
    lappend landings($net) $x
}

# metal2 from a terminal to a metal1 rail
proc tie {x y rail {along v}} {
    via1 $x $y $along
    wire2 $x $y $rail
    via1 $x $rail h
}

proc device {type w l nf args} {
    global devices
    set key [list $type $w $l $nf {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf $nf guard 1 {*}$args]
    }
    return $devices($key)
}

proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# offsets within a generated transistor with its guard ring
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc gate_offset {type w} {
    return [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
}

proc ring_offset {type w} {
    return [expr {$w / 2.0 + ($type eq "pfet" ? 0.83 : 0.785)}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

load sugarbias_core

# floorplan, in um
# The nfets and the resistor fill the bottom band up to the vss rail, and the pfet
# cascodes and the MOS capacitors hang from the mirror block above. The channel has
# one metal3 track for each net of the small devices and runs over the lower ends of
# the cascodes and the bleed resistor, which use no metal3 there. The trim switches
# and inverters take a band below y = 0 under the resistor, and the clamp and filter
# resistors the rest of that band. The trim input filters fill a band of their own
# along the lower edge.
set width 163.71
set filter_top -8.67
set bottom -17.5
set vss_rail 12.755
set vdd_rail 20.365
set mirror_bottom 33.7
set cascode_source [expr {$mirror_bottom - 2.5}]
set cascode_drain [expr {$mirror_bottom - 5.0}]
set vbn_x 99.045
set vcn_x 97.5
set vcr_x 104.5
set unit_gate_x 86.0
set channel {VBN VCN VCR VBP PDI SU PDB PD PDF}
foreach net $channel {
    set track($net) [expr {13.5 + 0.75 * [lsearch $channel $net]}]
}

# mirror block
# Nine pfets W111 L5 nf10 in a common-centroid square: each half of M3 and of M4
# diagonal to its twin, M5 above and below M6, the dummies at the ends of the
# middle row. Every row has a supply track and one track for each drain in it.
set mirror_rows {
    {M4_2 P4 M5_2 P5 M3_2 P3}
    {MDP1 VDD M6 P6 MDP2 VDD}
    {M3_1 P3 M5_1 P5 M4_1 P4}
}
set mirror_tracks {
    {VDD 3.6 P4 1.2 P5 -1.2 P3 -3.6}
    {VDD 3.6 P6 -1.2}
    {VDD 3.6 P3 1.2 P5 -1.2 P4 -3.6}
}
set mirror_guards {{viagb 100} {} {viagt 100}}
set pitch_x 54.57
set pitch_y 13.29
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$mirror_bottom + $pitch_y / 2 + $row * $pitch_y}]
    set y_row($row) $y
    set cell [device pfet 11.1 5 10 {*}[lindex $mirror_guards $row]]
    foreach {net offset} [lindex $mirror_tracks $row] {
        set row_track($row,$net) [expr {$y + $offset}]
        wire3 $row_track($row,$net) 0.6 [expr {$width - 0.6}] [expr {$net eq "VDD" ? 1.0 : 0.5}]
    }
    set column 0
    foreach {name drain} [lindex $mirror_rows $row] {
        set x [expr {$pitch_x / 2 + $column * $pitch_x}]
        place $cell $name $x $y
        for {set k 0} {$k <= 10} {incr k} {
            stack [strip $x 5 10 $k] $row_track($row,[expr {$k % 2 ? $drain : "VDD"}]) 3
        }

        # a dummy ties its gates to its first strip
        if {$drain eq "VDD"} {
            foreach sign {1 -1} {
                bar [expr {$y + $sign * 5.87}] [expr {$x - 26.285}] [expr {$x + 26.285}]
                rect m1 [expr {$x - 26.565}] [expr {$y + $sign * 5.4}] \
                    [expr {$x - 26.2}] [expr {$y + $sign * 5.985}]
            }
        }
        incr column
    }
}

# vbp gates, full width in the outer rows and over M6 alone in the middle
set vbp_x 116.0
set m6_x 100.5
foreach row {0 2} {
    foreach sign {1 -1} {
        bar [expr {$y_row($row) + $sign * 5.87}] 0.995 [expr {$width - 0.995}]
        stack $vbp_x [expr {$y_row($row) + $sign * 5.87}] 4 h
    }
}
foreach sign {1 -1} {
    bar [expr {$y_row(1) + $sign * 5.87}] [expr {1.5 * $pitch_x - 26.285}] \
        [expr {1.5 * $pitch_x + 26.285}]
    stack $m6_x [expr {$y_row(1) + $sign * 5.87}] 4 h
}
stack $m6_x [expr {$y_row(0) + 5.87}] 4 h
wire4 $m6_x [expr {$y_row(0) + 5.87}] [expr {$y_row(1) + 5.87}]

# vdd rails on the outer guard rings
set top_rail [expr {$y_row(2) + 6.38}]
set bottom_rail [expr {$mirror_bottom + 0.265}]
set top [expr {$top_rail + 0.265}]
rect m1 0.35 [expr {$top_rail - 0.115}] [expr {$width - 0.35}] [expr {$top_rail + 0.115}]
rect m1 0.35 [expr {$mirror_bottom - 0.38}] [expr {$width - 0.35}] [expr {$mirror_bottom + 0.38}]
foreach x {0.9 54.57 109.14 162.8} {
    stack $x $top_rail 4 h
    stack $x $bottom_rail 4 h
    foreach row {0 1 2} {
        via3 $x $row_track($row,VDD)
    }
    wire4 $x $bottom_rail $top_rail
}

# drains down to the cascode sources
foreach {net x} {P3 105.0 P4 121.0 P5 87.435 P6 91.895} {
    foreach row {0 1 2} {
        if {[info exists row_track($row,$net)]} {
            via3 $x $row_track($row,$net)
            set high $row_track($row,$net)
        }
    }
    wire4 $x $cascode_source $high
    via3 $x $cascode_source
}

# pfet cascodes, gates down to the vss rail
set cascodes {
    M5C 88.83 12.5 1
    M6C 93.29 6 1
    M3C 103.33 10 5
    M4C 118.95 10 5
}
foreach {name x w nf} $cascodes {
    set y [expr {$mirror_bottom - 0.265 - [ring_offset pfet $w]}]
    place [device pfet $w 2.5 $nf viagt 100] $name $x $y
    set metal [expr {$nf == 1 ? 4 : 3}]
    for {set k 0} {$k <= $nf} {incr k} {
        stack [strip $x 2.5 $nf $k] [expr {$k % 2 ? $cascode_drain : $cascode_source}] $metal
    }
    set first [strip $x 2.5 $nf 0]
    set last [strip $x 2.5 $nf $nf]
    set gate [expr {$y - [gate_offset pfet $w]}]
    if {$nf > 1} {
        wire3 $cascode_source [expr {$first - 0.3}] [expr {$last + 0.3}] 0.5
        wire3 $cascode_drain [expr {[strip $x 2.5 $nf 1] - 0.3}] [expr {$last + 0.3}] 0.5
        bar $gate [expr {$first + 0.165}] [expr {$last - 0.165}]
    }
    tie $x $gate $vss_rail h
}

# bleed resistor
# Turned to lie along the channel. RB1 is the lowest segment with vcn at its right
# end, and vss leaves from the right end of the top segment beside the guard ring.
set bleed [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 80 nx 8 guard 1 viagt 100]
set bleed_x 43.21
set bleed_y 17.32
place $bleed RB $bleed_x $bleed_y 90
for {set k 0} {$k < 8} {incr k} {
    set segment($k) [expr {$bleed_y - ($k - 3.5) * 0.83}]
}
for {set k 7} {$k > 0} {incr k -1} {
    set end [expr {$k % 2 ? -1 : 1}]
    rect m1 [expr {$bleed_x + min($end * 39.945, $end * 42.05)}] \
        [expr {$segment([expr {$k - 1}]) - 0.125}] \
        [expr {$bleed_x + max($end * 39.945, $end * 42.05)}] [expr {$segment($k) + 0.125}]
}
rect m1 [expr {$bleed_x + 41.5}] [expr {$segment(0) - 0.125}] \
    [expr {$bleed_x + 42.76}] [expr {$segment(0) + 0.125}]
riser VCN [expr {$bleed_x + 40.5}] $segment(7) h
stack [expr {$bleed_x + 41.3}] $segment(0) 4 h
stack [expr {$bleed_x + 41.3}] $vss_rail 4 h
wire4 [expr {$bleed_x + 41.3}] $vss_rail $segment(0)

# capacitors to vdd
# They hang from the mirror's lower rail, which takes their sources, drains and
# bodies. The gates of P3 to P6 rise on metal4 to their tracks in the mirror, and
# those of VCN and VCR drop to the channel.
set cap_y [expr {$mirror_bottom - 0.265 - [ring_offset pfet 10]}]
set cap_top [expr {$cap_y + [gate_offset pfet 10]}]
set cap_bottom [expr {$cap_y - [gate_offset pfet 10]}]
set x 1.2
foreach {name net} {MCP3 P3 MCP4 P4 MCP5 P5 MCP6 P6 MCVN VCN} {
    set x [expr {$x + 5.98}]
    place [device pfet 10 10 1 viagt 100] $name $x $cap_y
    foreach k {0 1} {
        tie [strip $x 10 1 $k] [expr {$cap_y + 4.0}] $mirror_bottom
    }
    if {[info exists track($net)]} {
        bar $cap_bottom [expr {$x - 4.98}] [expr {$x + 4.98}]
        shaft $net $x $cap_bottom h
    } else {
        set row [expr {$net eq "P6" ? 1 : 0}]
        stack $x $cap_top 4 h
        wire4 $x $cap_top $row_track($row,$net)
        via3 $x $row_track($row,$net)
    }
    set x [expr {$x + 5.98}]
}

# MCVR is turned so that its width of 20 um lies along the row, which puts its
# source and drain strips above and below the gate and its gate contacts at the ends
set x [expr {$x + 11.095}]
set y [expr {$mirror_bottom - 5.98}]
place [device pfet 20 10 1 viagl 100] MCVR $x $y 90
foreach strip {-5.145 5.145} dx {2.0 6.0} {
    foreach sign {-1 1} {
        tie [expr {$x + $sign * $dx}] [expr {$y + $strip}] $mirror_bottom h
    }
}
shaft VCR [expr {$x - 10.32}] $y

# unit row
# The two halves of M1 in the middle, four of M2 each side and a dummy at each end,
# all with the drain on the left
set unit_x 3.98
set unit_y 9.72
set unit_pitch 7.96
set units {MD1 M2_1 M2_2 M2_3 M2_4 M1_1 M1_2 M2_5 M2_6 M2_7 M2_8 MD2}
set straps {N1 11.22 N2 10.22 VR 9.22 VSS 8.22}
set unit_rail [expr {$unit_y - 3.035}]
set unit [device nfet 4.5 6 1 viagt 100 viagb 100]
foreach {net x1 x2} {N1 40.3 101.6 N2 8.5 122.0 VR 3.1 87.0 VSS 0.5 95.0} {
    wire3 [dict get $straps $net] $x1 $x2 0.5
}
foreach name $units {
    set x [expr {$unit_x + [lsearch $units $name] * $unit_pitch}]
    place $unit $name $x $unit_y
    switch -glob $name {
        MD* {set nets {VSS VSS}}
        M1* {set nets {N1 VSS}}
        M2* {set nets {N2 VR}}
    }
    stack [expr {$x - 3.145}] [dict get $straps [lindex $nets 0]] 3
    stack [expr {$x + 3.145}] [dict get $straps [lindex $nets 1]] 3
    if {[string match MD* $name]} {
        rect m1 [expr {$x - 0.5}] [expr {$unit_y + 2.525}] [expr {$x + 0.5}] $vss_rail
        rect m1 [expr {$x - 0.5}] $unit_rail [expr {$x + 0.5}] [expr {$unit_y - 2.525}]
    }
}
foreach y [list [expr {$unit_y + 2.525}] [expr {$unit_y - 2.525}]] {
    bar $y [expr {$unit_x + $unit_pitch - 2.98}] [expr {$unit_x + 10 * $unit_pitch + 2.98}]
    stack $unit_gate_x $y 4 h
}
rect m1 0.35 [expr {$unit_rail - 0.115}] 95.17 [expr {$unit_rail + 0.115}]
rect m1 0.35 [expr {$vss_rail - 0.115}] [expr {$width - 0.35}] [expr {$vss_rail + 0.115}]

# resistor
# RD1 and R1 to R19 at L 0.6, then the trim sections RT3A to RT0B and RD2 at L 1.48, all
# at one pitch in one guard ring. The string turns at alternate ends from vr at the top
# of R1, so TR3, TR2 and TR1 fall on lower links and TR0 on an upper one. The two arrays
# are flattened, because implants drawn in two cells would leave a gap between them.
set resistor_y 2.77
set resistor_pitch 1.89
set segments 30
for {set k 0} {$k < $segments} {incr k} {
    set resistor_x($k) [expr {1.535 + $k * $resistor_pitch}]
}
foreach {name l first count} {RFIXED 0.6 0 20 RTRIM 1.48 20 10} {
    set array [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        w 1.41 l $l nx $count guard 0]
    place $array $name [expr {$resistor_x($first) + ($count - 1) * $resistor_pitch / 2}] $resistor_y
    select cell $name
    flatten -doinplace
    select clear
}

set ring_height 6.77
set ring_bottom [expr {$resistor_y - $ring_height / 2}]
set ring_rules [dict merge $sky130::ruleset [dict create plus_diff_type psd \
    plus_contact_type psc sub_type psub guard_sub_surround [dict get $sky130::ruleset sub_surround] \
    viagt 100 viagb 100]]
set ring_x [expr {($resistor_x(0) + $resistor_x([expr {$segments - 1}])) / 2}]
box values [um $ring_x] [um $resistor_y] [um $ring_x] [um $resistor_y]
sky130::guard_ring [expr {($segments - 1) * $resistor_pitch + 1.41 + 1.13}] $ring_height $ring_rules

# links, 1 um of metal1 across both head lengths
set link_low 1.29
set link_high 4.25
for {set k 1} {$k < 27} {incr k} {
    set y [expr {$k % 2 ? $link_low : $link_high}]
    set last [expr {$k == 26 ? 28 : $k + 1}]
    rect m1 [expr {$resistor_x($k) - 0.655}] [expr {$y - 0.5}] \
        [expr {$resistor_x($last) + 0.655}] [expr {$y + 0.5}]
}
rect m1 [expr {$resistor_x(27) - 0.655}] [expr {$link_low - 0.5}] \
    [expr {$resistor_x(29) + 0.655}] [expr {$link_low + 0.5}]
foreach k [list 0 [expr {$segments - 1}]] {
    rect m1 [expr {$resistor_x($k) - 0.35}] [expr {$ring_bottom - 0.115}] \
        [expr {$resistor_x($k) + 0.35}] [expr {$ring_bottom + $ring_height + 0.115}]
}
via1 $resistor_x(1) $link_high
wire2 $resistor_x(1) $link_high [dict get $straps VR]
via2 $resistor_x(1) [dict get $straps VR]
foreach x {10.5 30.5 50.5} {
    rect m1 [expr {$x - 0.5}] 6.04 [expr {$x + 0.5}] [expr {$unit_rail + 0.115}]
}

# trim switches and their inverters
# A band under the resistor. The switches stand under the sections, MS3 on the left,
# and the inverters of TRIM0 to TRIM3 stand in columns to their left, nfets hanging
# from a vss rail under the resistor's ring and pfets on a vdd rail below them. The
# taps come down on metal3 to two metal2 straps across the switches, and each switch
# gate track runs on metal3 under the straps.
set trim_vss [expr {$ring_bottom - 0.53}]
set trim_vdd -6.655
set switch_y [expr {$trim_vss - [ring_offset nfet 5]}]
set switch_pitch 7.88
set switch_gate 3.94
set switch_x(3) 39.2
for {set k 2} {$k >= 0} {incr k -1} {
    set switch_x($k) [expr {$switch_x([expr {$k + 1}]) + $switch_pitch}]
}
set levels [list [expr {$switch_y + 0.96}] [expr {$switch_y + 1.86}]]
set jumper_y [expr {$switch_y + 1.36}]
set input_y [expr {$switch_y + 0.56}]
for {set k 0} {$k < 4} {incr k} {
    set gate_track($k) [expr {$switch_y - 0.24 - 0.7 * $k}]
}
rect m1 0.35 [expr {$trim_vss - 0.115}] [expr {$switch_x(0) + 3.4}] [expr {$ring_bottom + 0.115}]
rect m1 0.6 [expr {$trim_vdd - 0.115}] 34.6 [expr {$trim_vdd + 0.115}]
stack 2.2 $trim_vss 4 h
stack 0.9 $trim_vdd 4 h
wire4 0.9 $trim_vdd $bottom_rail

# inverter columns
# Each stage has its gate on a metal1 vertical from the nfet's lower contact to the
# pfet's upper one, and its output on a metal2 vertical between the drains.
set stages {
    0.42 0.42 1    0
    1    0.5  0.5  2.71
    1    0.5  0.5  5.17
}
set bit_pitch 7.88
for {set k 0} {$k < 4} {incr k} {
    set base [expr {4.48 + $k * $bit_pitch}]
    set stage 0
    foreach {wp wn l offset} $stages {
        incr stage
        set x [expr {$base + $offset}]
        set half [expr {($l + 0.29) / 2}]
        set y_n [expr {$trim_vss - [ring_offset nfet $wn]}]
        set y_p [expr {$trim_vdd + [ring_offset pfet $wp]}]
        place [device nfet $wn $l 1 viagt 100] MN${stage}_$k $x $y_n
        place [device pfet $wp $l 1 viagb 100] MP${stage}_$k $x $y_p
        set drain [expr {$x + $half}]
        set source [expr {$x - $half}]
        tie $source $y_n $trim_vss
        tie $source $y_p $trim_vdd
        via1 $drain $y_n
        via1 $drain $y_p
        wire2 $drain $y_n $y_p

        set low [expr {$y_p + [gate_offset pfet $wp]}]
        set high [expr {$y_n - [gate_offset nfet $wn]}]
        set gate $x
        if {$l <= 0.5} {
            set gate [expr {$source - 0.5}]
            foreach y [list $low $high] {
                bar $y [expr {$gate - 0.13}] [expr {$x + 0.13}]
            }
        }
        if {$l < 0.5} {
            bar [expr {$y_n + [gate_offset nfet $wn]}] [expr {$x - 0.2}] [expr {$x + 0.2}]
            bar [expr {$y_p - [gate_offset pfet $wp]}] [expr {$x - 0.2}] [expr {$x + 0.2}]
        }
        rect m1 [expr {$gate - 0.13}] $low [expr {$gate + 0.13}] $high
        set input($stage) $gate
        set output($stage) $drain
    }

    # filtered input from below, and each output on to the next gate
    set trim_x($k) $input(1)
    set trimb_x($k) $output(1)
    stack $input(1) $input_y 4
    foreach from {1 2} {
        set to [expr {$from + 1}]
        via2 $output($from) $jumper_y
        stack $input($to) $jumper_y 3
        wire3 $jumper_y [expr {$output($from) - 0.14}] [expr {$input($to) + 0.3}]
    }

    # the switch gate leaves the last drain on a jog clear of its source tie
    set y_p [expr {$trim_vdd + [ring_offset pfet 1]}]
    set leg [expr {$output(3) + 0.5}]
    rect m2 [expr {$output(3) - 0.13}] [expr {$y_p - 0.13}] [expr {$leg + 0.13}] [expr {$y_p + 0.13}]
    wire2 $leg $y_p $gate_track($k)
    via2 $leg $gate_track($k)
    wire3 $gate_track($k) [expr {$leg - 0.19}] [expr {$switch_x($k) - $switch_gate + 0.3}]
}

# switches
# Odd strips are drains and even strips sources. The contacts of the twelve gates
# alternate between the upper and lower ends, so two bars join outside the ring on
# the left.
foreach k {3 2 1 0} {
    set x $switch_x($k)
    place [device nfet 5 0.15 12 viagt 100] MS$k $x $switch_y
    for {set strip 0} {$strip <= 12} {incr strip} {
        set xs [expr {$x + ($strip - 6) * 0.48}]
        set net [expr {$strip % 2 ? $k : $k - 1}]
        if {$net < 0} {
            tie $xs [expr {$switch_y + 2.16}] $trim_vss
        } else {
            via1 $xs [lindex $levels [expr {$net % 2}]]
            lappend strap($net) $xs
        }
    }
    set gate [expr {$x - $switch_gate}]
    set upper [expr {$switch_y + [gate_offset nfet 5]}]
    set lower [expr {$switch_y - [gate_offset nfet 5]}]
    bar $upper [expr {$gate - 0.13}] [expr {$x + 2.785}]
    bar $lower [expr {$gate - 0.13}] [expr {$x + 2.305}]
    rect m1 [expr {$gate - 0.13}] $lower [expr {$gate + 0.13}] $upper
    stack $gate $gate_track($k) 3
}

# taps
# Two vias at each end, since a tap is in series with its switch when it is on.
# TR0 comes down from its upper link over the dummy RD2.
set tap(3) $switch_x(3)
set tap(2) $resistor_x(23)
set tap(1) $resistor_x(25)
set tap(0) $resistor_x(29)
set tap_top(0) $link_high
foreach k {3 2 1} {
    set tap_top($k) $link_low
}
pair $resistor_x(28) $link_high
wire3 $link_high [expr {$resistor_x(28) - 0.5}] [expr {$tap(0) + 0.35}] 0.7
foreach k {3 2 1 0} {
    set level [lindex $levels [expr {$k % 2}]]
    if {$k > 0} {
        pair $tap($k) $link_low
    }
    foreach dx {-0.2 0.2} {
        via2 [expr {$tap($k) + $dx}] $level
    }
    rect m3 [expr {$tap($k) - 0.39}] [expr {$level - 0.19}] [expr {$tap($k) + 0.39}] \
        [expr {$tap_top($k) + 0.19}]
    lappend strap($k) [expr {$tap($k) - 0.2}] [expr {$tap($k) + 0.2}]
    set span [lsort -real $strap($k)]
    rect m2 [expr {[lindex $span 0] - 0.14}] [expr {$level - 0.2}] \
        [expr {[lindex $span end] + 0.14}] [expr {$level + 0.2}]
}

# cascode bias diodes, each drain jogging on metal3 to the vertical of its net
foreach {name w l x y vertical} [list \
    MDN 2 5 90.0 3.2 $vcn_x \
    MDR 1 3 82.0 2.5 $vcr_x \
] {
    set half [expr {($l + 0.29) / 2}]
    place [device nfet $w $l 1 viagt 100] $name $x $y
    set drain [expr {$x - $half}]
    rect m1 [expr {$drain - 0.115}] [expr {$y + $w / 2 - 0.2}] \
        [expr {$drain + 0.245}] [expr {$y + [gate_offset nfet $w] + 0.115}]
    stack $drain $y 3
    wire3 $y [expr {$drain - 0.3}] [expr {$vertical + 0.3}]
    tie [expr {$x + $half}] $y $unit_rail
    rect m1 [expr {$x - 0.5}] [expr {$y + [ring_offset nfet $w] - 0.115}] \
        [expr {$x + 0.5}] [expr {$unit_rail + 0.115}]
}

# nfet cascodes
set cascode_y 6.51
set gates [list [expr {$cascode_y + 5.275}] [expr {$cascode_y - 5.275}]]
place [device nfet 10 2 2 viagt 100] M1C $vbn_x $cascode_y
foreach x {96.755 101.335} {
    stack $x [dict get $straps N1] 3
}
stack $vbn_x 4.0 4
foreach y $gates {
    bar $y 96.92 101.17
}
stack $vcn_x [lindex $gates 1] 4 h
rect m1 96.0 12.18 102.1 $vss_rail
place [device nfet 10 2 8 viagt 100] M2C 112.565 $cascode_y
for {set k 0} {$k <= 8} {incr k} {
    stack [strip 112.565 2 8 $k] [expr {$k % 2 ? 4.0 : [dict get $straps N2]}] 3
}
wire3 4.0 105.4 119.73 0.5
foreach y $gates {
    bar $y 103.57 121.56
}
stack $vcr_x [lindex $gates 1] 4 h
rect m1 102.6 12.18 122.5 $vss_rail

# start-up and power-down devices
# Each row lists name, w, l, drain, gate, source and the side of the drain strip.
# The nfets hang from the vss rail below the channel and the pfets stand on the vdd
# rail above it. A source on a rail ties to it, and every other terminal goes to
# its track, on metal2 where the track lies above the device and on metal4 where
# it lies below a pfet. N1 and N2 land on their straps under the lower row, and LS
# on a track of its own over the upper row.
set track(N1) [dict get $straps N1]
set track(N2) [dict get $straps N2]
set track(LS) [expr {$mirror_bottom - 5.2}]
set lower_row {
    MCN2 0.42 0.5  N2   PDI VSS  left
    MCN1 0.42 0.5  N1   PDI VSS  left
    MSN  1    6    SC   VBN VSS  right
    MSNC 1    1    SU   VCN SC   right
    MINJ 0.5  2    VBP  SU  VSS  left
    MCL  0.42 0.5  SU   PDI VSS  left
    MN1  0.42 1    PDB  PDF VSS  left
    MN2  0.5  0.15 PDI  PDB VSS  left
    MCBN 0.42 0.5  BNS  PDI VSS  left
    MCCN 0.42 0.5  CNS  PDI VSS  left
    MCCR 0.42 0.5  CRS  PDI VSS  left
}
set upper_row {
    MSW  0.42 0.5  SU   PDI  LS   left
    MP1  0.42 1    PDB  PDF  VDD  left
    MP2  1    0.15 PDI  PDB  VDD  left
    MCBP 2    0.5  VBP  PDB  VDD  left
    MCLS 3    3    VDD  LS   VDD  left
}
foreach {rows type start gap rail} [list $lower_row nfet 123.2 0.3 $vss_rail \
        $upper_row pfet 131.22 0.0 $vdd_rail] {
    set side [expr {$type eq "nfet" ? -1 : 1}]
    set guard [expr {$type eq "nfet" ? "viagt" : "viagb"}]
    set connect [expr {$type eq "nfet" ? "riser" : "shaft"}]
    set cursor $start
    foreach {name w l drain gate source drain_side} $rows {
        set half [expr {($l + 0.29) / 2}]
        set x [expr {$cursor + $half + 0.835}]
        set cursor [expr {$cursor + 2 * $half + 1.67 + $gap}]
        set y [expr {$rail + $side * [ring_offset $type $w]}]
        place [device $type $w $l 1 $guard 100] $name $x $y
        set x_drain [expr {$drain_side eq "left" ? $x - $half : $x + $half}]
        set x_source [expr {2 * $x - $x_drain}]
        set terminal($name) [list $x_drain $x_source $y]
        foreach net [list $drain $source] xs [list $x_drain $x_source] {
            if {$net eq "VDD" || $net eq "VSS"} {
                tie $xs $y $rail
            } elseif {[info exists track($net)] && $track($net) > $y} {
                riser $net $xs $y
            } elseif {[info exists track($net)]} {
                $connect $net $xs $y
            }
        }

        # the gate of a short device is taken out past its source strip, and so is
        # that of a narrow pfet, whose gate and drain pads on metal3 would meet. A
        # gate whose track lies beyond the device leaves from the far contact.
        set y_gate [expr {$y - $side * [gate_offset $type $w]}]
        if {($track($gate) - $y) * $side > 0} {
            set y_gate [expr {2 * $y - $y_gate}]
        }
        set x_gate $x
        if {$half < 0.6 || ($type eq "pfet" && $w < 0.8)} {
            set x_gate [expr {$x_source + ($x_source > $x ? 0.5 : -0.5)}]
            bar $y_gate [expr {min($x, $x_gate) - 0.13}] [expr {max($x, $x_gate) + 0.13}]
        }
        $connect $gate $x_gate $y_gate h

        # the unused gate contact of L 0.15 is too small on its own for metal1
        if {$l < 0.5} {
            bar [expr {$y + $side * [gate_offset $type $w]}] [expr {$x - 0.2}] [expr {$x + 0.2}]
        }
    }
}

# the vdd tap keeps clear of the leaker's vcn shaft at x = 147
set vdd_tap 149.5
rect m1 [expr {$start + 0.08}] [expr {$vdd_rail - 0.115}] [expr {$vdd_tap + 0.3}] \
    [expr {$vdd_rail + 0.115}]
lassign $terminal(MSN) drain source y
rect m1 [expr {$drain - 0.115}] [expr {$y - 0.115}] \
    [expr {[lindex $terminal(MSNC) 1] + 0.115}] [expr {$y + 0.115}]
foreach {net x} {N1 101.6 N2 122.0} {
    wire3 $track($net) $x [expr {[lindex [lsort -real $landings($net)] end] + 0.3}] 0.5
}

# leaker over the upper row
set leak_x 145.0
set leak_y [expr {$mirror_bottom - 1.305}]
place [device pfet 0.42 20 1 viagt 100] MLK $leak_x $leak_y
tie [expr {$leak_x - 10.145}] $leak_y $mirror_bottom
riser LS [expr {$leak_x + 10.145}] $leak_y
shaft VCN 147.0 [expr {$leak_y - 0.53}] h
set span [lsort -real $landings(LS)]
wire3 $track(LS) [expr {[lindex $span 0] - 0.3}] [expr {[lindex $span end] + 0.3}]

# clamp and filter resistors
# One array of nine segments in the band under the cascode nfets, turned like the
# bleed, with RBN lowest and RIN1 highest, above the trim filter band. Each string
# turns at the left end, and its nets leave the right end on metal3 to metal4
# verticals. Only RBN also leaves its left end, for the vbn vertical. PD takes the
# top segment, because next to CNS its edge kicked that node below VSS.
set clamp_x 109.8
set clamp_y [expr {$filter_top + 4.27}]
place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 80 nx 9 guard 1 viagl 100] RC $clamp_x $clamp_y 90
for {set k 0} {$k < 9} {incr k} {
    set clamp_segment($k) [expr {$clamp_y + ($k - 4) * 0.83}]
}
foreach {end low high} {-1 1 2 -1 3 4 -1 5 6 -1 7 8 1 4 5} {
    rect m1 [expr {$clamp_x + min($end * 39.945, $end * 42.05)}] \
        [expr {$clamp_segment($low) - 0.125}] \
        [expr {$clamp_x + max($end * 39.945, $end * 42.05)}] [expr {$clamp_segment($high) + 0.125}]
}
stack [expr {$clamp_x - 41.3}] $clamp_segment(0) 3 h
wire3 $clamp_segment(0) [expr {$clamp_x - 41.6}] [expr {$vbn_x + 0.3}]
via3 $vbn_x $clamp_segment(0)
set bns_x [lindex $terminal(MCBN) 0]
set crs_x [lindex $terminal(MCCR) 0]
set cns_x [lindex $terminal(MCCN) 0]
set clamp_drain [lindex $terminal(MCCN) 2]
foreach {k net x} [list 0 BNS $bns_x 1 CRS $crs_x 2 VCR 160.7 3 VCN 161.45 6 CNS $cns_x \
        7 PDF 162.2 8 PD 162.95] {
    set y $clamp_segment($k)
    stack [expr {$clamp_x + 41.3}] $y 3 h
    wire3 $y [expr {$clamp_x + 41.0}] [expr {$x + 0.3}]
    via3 $x $y
    if {[info exists track($net)]} {
        wire4 $x $y $track($net)
        via3 $x $track($net)
        lappend landings($net) $x
    } else {
        stack $x $clamp_drain 4
        wire4 $x $y $clamp_drain
    }
}

# capacitors of su, pdb and pdf, standing on the array's upper ring
# MQN and MFN are turned, which keeps their width of 8 um along the row and under
# the lower row of the start-up devices. Their gates leave the contacts that clear
# the shafts coming down from the upper row. MFN takes the right end, so the bns
# vertical beside it passes the slow pdf and not su.
set clamp_rail [expr {$clamp_segment(8) + 0.74}]
set cap_rail [expr {$clamp_rail + 0.53}]
set half [expr {(7 + 1.85) / 2}]
set x [expr {123.3 + $half}]
set y [expr {$cap_rail + [ring_offset nfet 7]}]
place [device nfet 7 7 1 viagb 100] MCK $x $y
foreach sign {-1 1} {
    tie [expr {$x + $sign * (7 + 0.29) / 2}] $y $cap_rail
}
shaft SU [expr {$x + 2.5}] [expr {$y + [gate_offset nfet 7]}] h
set x [expr {$x + $half + 0.3}]
foreach {name w l net side} {MQN 8 4 PDB 1 MFN 8 4 PDF -1} {
    set half [expr {$w / 2 + 1.05}]
    set x [expr {$x + $half}]
    set y [expr {$cap_rail + $l / 2 + 0.715}]
    place [device nfet $w $l 1 viagr 100] $name $x $y 90
    foreach sign {-1 1} {
        tie [expr {$x + $sign * 2.0}] [expr {$y + $sign * ($l + 0.29) / 2}] $cap_rail h
    }
    shaft $net [expr {$x + $side * [gate_offset nfet $w]}] $y
    set x [expr {$x + $half + 0.3}]
}
rect m1 123.3 [expr {$clamp_rail - 0.115}] $x [expr {$clamp_rail + 0.645}]
stack 122.9 $clamp_rail 4 h
stack 122.9 $vss_rail 4 h
wire4 122.9 $clamp_rail $vss_rail

# trim input filters
# The four RIN segments share one ring in the middle of the band, with TRIM at the
# left end and TRIMF at the right. MQN_0 to MQN_3 stand under their inverter columns,
# and MFN_0 to MFN_3, turned, beyond the right end. TRIMF goes back to the inverters
# on a metal3 channel over the ring, and the TRIM exits stay below that channel.
# Every TRIMF track has a vss track on either side: unshielded, 12 fF between
# neighbours pulled a low TRIMF 43 mV below VSS when the other bits fell, which put
# 2.02 V across the first pfet at fast.
set filter_rail [expr {$bottom + 0.265}]
set filter_y [expr {$bottom + 2.25}]
set filter_x [expr {$trimb_x(3) + 2.98 + 0.3 + 42.91}]
set filter_left [expr {$filter_x - 41.3}]
set filter_right [expr {$filter_x + 41.3}]
set drain_y [expr {$trim_vdd + [ring_offset pfet 0.42]}]
place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 80 nx 4 guard 1 viagr 100] RIN $filter_x $filter_y 90
for {set k 0} {$k < 4} {incr k} {
    set filter_segment($k) [expr {$filter_y + (1.5 - $k) * 0.83}]
    set filter_track($k) [expr {$bottom + 4.2 + 1.4 * $k}]
    set shield_track($k) [expr {$bottom + 4.9 + 1.4 * $k}]
    set pin_x($k) [expr {$filter_left + 0.9 + 0.8 * $k}]
    set riser_x($k) [expr {$filter_right - 0.7 - 1.4 * $k}]
}

# output capacitors on trimb
for {set k 0} {$k < 4} {incr k} {
    set x $trimb_x($k)
    set y [expr {$filter_rail + [ring_offset nfet 4]}]
    place [device nfet 4 4 1 viagb 100] MQN_$k $x $y
    foreach sign {-1 1} {
        tie [expr {$x + $sign * 2.145}] $y $filter_rail
    }
    set gate [expr {$y + [gate_offset nfet 4]}]
    via1 $x $gate h
    wire2 $x $gate $drain_y
}

# input capacitors on trimf
set x [expr {$filter_x + 42.91 + 0.3}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x + 5.05}]
    set y [expr {$filter_rail + 2.715}]
    place [device nfet 8 4 1 viagr 100] MFN_$k $x $y 90
    foreach sign {-1 1} {
        tie [expr {$x + $sign * 2.0}] [expr {$y + $sign * 2.145}] $filter_rail h
    }
    set gate_x($k) [expr {$x - 4.275}]
    set cap_y $y
    set x [expr {$x + 5.05 + 0.3}]
}
rect m1 0.35 [expr {$filter_rail - 0.115}] $x [expr {$filter_rail + 0.115}]
stack 2.2 $filter_rail 4 h

# each trim input leaves the left end on metal2 for its pin
foreach k {0 1 2 3} {
    set y $filter_segment($k)
    via1 $filter_left $y h
    rect m2 [expr {$filter_left - 0.13}] [expr {$y - 0.14}] [expr {$pin_x($k) + 0.14}] \
        [expr {$y + 0.14}]
    via2 $pin_x($k) $y
    rect m3 [expr {$pin_x($k) - 0.3}] [expr {$y - 0.21}] [expr {$pin_x($k) + 0.3}] [expr {$y + 0.21}]
    via3 $pin_x($k) $y
    wire4 $pin_x($k) [expr {$bottom + 0.2}] $y
}

# each filtered input leaves the right end on metal2 and climbs to its channel
# track, which runs back to the first inverter and on to its own capacitor. TRIMF0
# takes the top segment and the lowest track, so no track passes over the gate of
# another bit's capacitor.
foreach k {0 1 2 3} {
    set y $filter_segment($k)
    via1 $filter_right $y h
    rect m2 [expr {$riser_x($k) - 0.14}] [expr {$y - 0.14}] [expr {$filter_right + 0.13}] \
        [expr {$y + 0.14}]
    via2 $riser_x($k) $y
    rect m3 [expr {$riser_x($k) - 0.3}] [expr {$y - 0.21}] [expr {$riser_x($k) + 0.3}] \
        [expr {$y + 0.21}]
    via3 $riser_x($k) $y
    wire4 $riser_x($k) $y $filter_track($k)
    via3 $riser_x($k) $filter_track($k)
    wire3 $filter_track($k) [expr {$trim_x($k) - 0.3}] [expr {$gate_x($k) + 0.3}] 0.3
    via3 $trim_x($k) $filter_track($k)
    wire4 $trim_x($k) $filter_track($k) $input_y
    via3 $gate_x($k) $filter_track($k)
    wire4 $gate_x($k) $cap_y $filter_track($k)
    stack $gate_x($k) $cap_y 4
}

# shields, tied to the vss vertical at the left edge
foreach k {0 1 2 3} {
    wire3 $shield_track($k) 2.0 [expr {$gate_x(3) + 0.6}] 0.3
    via3 2.2 $shield_track($k)
}

# bias verticals on metal4, with the levels where they meet metal3
foreach {net x low high levels} [list \
    VBN $vbn_x [expr {$bottom + 0.2}] $cascode_drain [list $cascode_drain $track(VBN)] \
    VBN $unit_gate_x [expr {$unit_y - 2.525}] $track(VBN) [list $track(VBN)] \
    VCN $vcn_x [expr {$bottom + 0.2}] $track(VCN) [list $track(VCN) 3.2] \
    VCN 90.225 $track(VCN) $cascode_drain [list $track(VCN)] \
    VCR 94.685 $track(VCR) $cascode_drain [list $track(VCR)] \
    VCR $vcr_x [lindex $gates 1] $track(VCR) [list $track(VCR) 2.5] \
    VBP $vbp_x 4.0 [expr {$top - 0.2}] [list $cascode_drain $track(VBP) 4.0] \
] {
    wire4 $x $low $high
    foreach y $levels {
        via3 $x $y
    }
    lappend landings($net) $x
}

# vss down the left edge, vdd down to the start-up pfets
wire4 2.2 [expr {$bottom + 0.2}] $vss_rail
stack 2.2 $vss_rail 4 h
stack 2.2 $unit_rail 4 h
via3 2.2 [dict get $straps VSS]
wire4 $vdd_tap $vdd_rail $bottom_rail
stack $vdd_tap $vdd_rail 4 h
stack $vdd_tap $bottom_rail 4 h

# channel tracks
lappend landings(PD) [expr {$width - 0.3}]
foreach net $channel {
    set span [lsort -real $landings($net)]
    wire3 $track($net) [expr {[lindex $span 0] - 0.3}] [expr {[lindex $span end] + 0.3}]
}

# ports
rect m4 0.7 [expr {$top - 0.6}] 1.1 $top
pin VDD 1 m4 0.7 [expr {$top - 0.6}] 1.1 $top
pin VSS 2 m4 2.0 $bottom 2.4 [expr {$bottom + 0.6}]
pin PD 3 m3 [expr {$width - 0.6}] [expr {$track(PD) - 0.2}] $width [expr {$track(PD) + 0.2}]
pin VBN 4 m4 [expr {$vbn_x - 0.2}] $bottom [expr {$vbn_x + 0.2}] [expr {$bottom + 0.6}]
pin VCN 5 m4 [expr {$vcn_x - 0.2}] $bottom [expr {$vcn_x + 0.2}] [expr {$bottom + 0.6}]
pin VBP 6 m4 [expr {$vbp_x - 0.2}] [expr {$top - 0.6}] [expr {$vbp_x + 0.2}] $top
for {set k 0} {$k < 4} {incr k} {
    pin TRIM$k [expr {7 + $k}] m4 [expr {$pin_x($k) - 0.2}] $bottom [expr {$pin_x($k) + 0.2}] \
        [expr {$bottom + 0.6}]
}

# magic starts with an empty cell that writeall can't name
cellname delete (UNNAMED)
select top cell
writeall force
gds write sugarbias_core.gds
quit -noprompt
