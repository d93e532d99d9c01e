drc off

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# vertical metal2 of 0.3 um between two heights
proc wire2 {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# a metal2 riser from a pin to the track of its inner net
proc land {net x y} {
    global track landings
    wire2 $x $y $track($net)
    via2 $x $track($net)
    lappend landings($net) $x
}

proc place {def name x y} {
    box position [um $x] [um $y]
    getcell $def child 0 0
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

load sugarbias_sinks

# device cells, made once and placed by their centres
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4.5 l 6 nf 1 guard 1 viagb 100]
set cascode [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 2 nf 2 guard 1 viagt 100]

# the box is left in the last generated cell until the top is selected again
select top cell
box values 0 0 0 0

# floorplan, in um from the device centres
# A unit has its drain contact 3.145 left of centre and its source as far right. A cascode
# has its drain in the middle and its two sources 2.29 either side.
set outputs 8
set pitch 8.0
set lower 3.3
set upper 9.94
set cascodes 19.33
set top [expr {$cascodes + 6.05}]
set left_tie [expr {$pitch}]
set right_tie [expr {9 * $pitch}]
for {set column 0} {$column < 10} {incr column} {
    set x($column) [expr {$pitch / 2 + $column * $pitch}]
}

# one track per inner net, over the lower half of the cascodes
for {set k 0} {$k < $outputs} {incr k} {
    set track($k) [expr {$cascodes - 5.3 + 0.7 * $k}]
}

# unit rows, halves a and b of each output mirrored through the centre
place $unit Mdummy2 $x(0) $upper
place $unit Mdummy3 $x(9) $upper
place $unit Mdummy4 $x(0) $lower
place $unit Mdummy5 $x(9) $lower
for {set k 0} {$k < $outputs} {incr k} {
    place $unit Munit${k}a $x([expr {$k + 1}]) $upper
    place $unit Munit${k}b $x([expr {8 - $k}]) $lower
}

# cascode row
place $cascode Mdummy0 $x(0) $cascodes
place $cascode Mdummy1 $x(9) $cascodes
for {set k 0} {$k < $outputs} {incr k} {
    place $cascode Mcascode$k $x([expr {$k + 1}]) $cascodes
}

# vss rails on the guard rings
foreach y [list $lower $upper] {
    rect m1 [expr {$x(0) - 3.69}] [expr {$y - 3.15}] [expr {$x(9) + 3.69}] [expr {$y - 2.92}]
}
rect m1 [expr {$x(0) - 2.835}] [expr {$cascodes + 5.67}] \
    [expr {$x(9) + 2.835}] [expr {$cascodes + 5.9}]

# unit sources and every dummy terminal down to the rail
foreach y [list $lower $upper] {
    for {set column 0} {$column < 10} {incr column} {
        set ends [list [expr {$x($column) + 3.145}]]
        if {$column == 0 || $column == 9} {
            lappend ends [expr {$x($column) - 3.145}]
            rect m1 [expr {$x($column) - 0.5}] [expr {$y - 2.92}] \
                [expr {$x($column) + 0.5}] [expr {$y - 2.41}]
        }
        foreach xs $ends {
            via1 $xs $y
            wire2 $xs $y [expr {$y - 3.035}]
            via1 $xs [expr {$y - 3.035}]
        }
    }
}

# cascode dummies up to the rail
foreach column {0 9} {
    foreach dx {-2.29 0 2.29} {
        set xs [expr {$x($column) + $dx}]
        via1 $xs [expr {$cascodes + 4.6}]
        wire2 $xs [expr {$cascodes + 4.6}] [expr {$cascodes + 5.785}]
        via1 $xs [expr {$cascodes + 5.785}]
    }
    rect m1 [expr {$x($column) - 2.125}] [expr {$cascodes + 5.16}] \
        [expr {$x($column) + 2.125}] [expr {$cascodes + 5.39}]
    rect m1 [expr {$x($column) - 1.3}] [expr {$cascodes + 5.39}] \
        [expr {$x($column) - 0.9}] [expr {$cascodes + 5.67}]
}

# vbn along the lower gate contacts of both unit rows
foreach y [list $lower $upper] {
    rect m1 [expr {$left_tie - 0.18}] [expr {$y - 2.64}] [expr {$x(8) + 2.98}] [expr {$y - 2.41}]
    via1 $left_tie [expr {$y - 2.525}]
}
wire2 $left_tie 0.15 [expr {$upper - 2.525}]

# vcn along the upper gate contacts of the cascodes
rect m1 [expr {$left_tie - 0.18}] [expr {$cascodes + 5.16}] \
    [expr {$x(8) + 2.125}] [expr {$cascodes + 5.39}]
via1 $left_tie [expr {$cascodes + 5.275}]
wire2 $left_tie [expr {$cascodes + 5.275}] [expr {$top - 0.15}]

# vss strap joining the three rails
wire2 $right_tie 0.15 [expr {$cascodes + 5.785}]
foreach y [list [expr {$lower - 3.035}] [expr {$upper - 3.035}] [expr {$cascodes + 5.785}]] {
    via1 $right_tie $y
}

# inner nets: both unit halves and the two cascode sources of an output meet on one track
for {set k 0} {$k < $outputs} {incr k} {
    set half_a [expr {$x([expr {$k + 1}]) - 3.145}]
    via1 $half_a $upper
    land $k $half_a $upper

    # the lower drain steps right so that it clears the upper drain of its column
    set drain [expr {$x([expr {8 - $k}]) - 3.145}]
    set half_b [expr {$x([expr {8 - $k}]) - 1.2}]
    via1 $drain [expr {$lower + 1.5}]
    rect m2 [expr {$drain - 0.15}] [expr {$lower + 1.35}] [expr {$half_b + 0.15}] [expr {$lower + 1.65}]
    land $k $half_b [expr {$lower + 1.5}]

    foreach dx {-2.29 2.29} {
        set xs [expr {$x([expr {$k + 1}]) + $dx}]
        via1 $xs [expr {$cascodes - 4.6}]
        land $k $xs [expr {$cascodes - 4.6}]
    }
}
for {set k 0} {$k < $outputs} {incr k} {
    set span [lsort -real $landings($k)]
    rect m3 [expr {[lindex $span 0] - 0.19}] [expr {$track($k) - 0.17}] \
        [expr {[lindex $span end] + 0.19}] [expr {$track($k) + 0.17}]
}

# outputs straight up to the top edge, all of one length
for {set k 0} {$k < $outputs} {incr k} {
    set xs $x([expr {$k + 1}])
    via1 $xs [expr {$cascodes + 4.6}]
    wire2 $xs [expr {$cascodes + 4.6}] [expr {$top - 0.15}]
}

# ports
pin VBN 1 m2 [expr {$left_tie - 0.15}] 0 [expr {$left_tie + 0.15}] 0.6
pin VCN 2 m2 [expr {$left_tie - 0.15}] [expr {$top - 0.6}] [expr {$left_tie + 0.15}] $top
pin VSS 3 m2 [expr {$right_tie - 0.15}] 0 [expr {$right_tie + 0.15}] 0.6
for {set k 0} {$k < $outputs} {incr k} {
    set xs $x([expr {$k + 1}])
    pin ISNK$k [expr {$k + 4}] m2 [expr {$xs - 0.15}] [expr {$top - 0.6}] [expr {$xs + 0.15}] $top
}

# magic starts with an empty cell that writeall can't name
cellname delete (UNNAMED)

select clear
writeall force
gds write sugarbias_sinks.gds
quit -noprompt
