set cell sugarbias_sources
set outputs 8
load $cell
box values 0 0 0 0

# grid
set pitch 14.6
set row_pitch 11.6
set columns [expr {$outputs + 2}]
set upper [expr {2 * $row_pitch}]
set lower $row_pitch
set cascode 0.0

# strips of a device, relative to its origin
set drains {-6.975 -1.395 4.185}
set sources {-4.185 1.395 6.975}
set strips {-6.975 -4.185 -1.395 1.395 4.185 6.975}

# vertical metal3 tracks inside a column
set inner_x -5.6
set jog_x 0.0
set output_x 2.8
set bias_x -2.8

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 gets metal1 0.03 um past both ends, which a strip narrower than the via lacks
proc via {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    if {$layer eq "via1"} {
        rect m1 [expr {$x - $dx}] [expr {$y - $dy - 0.03}] [expr {$x + $dx}] [expr {$y + $dy + 0.03}]
    }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# an n tap in the well, or with psd and psc a p tap in the substrate
proc tap {x1 y1 x2 y2 {implant nsd} {contact nsc}} {
    rect $implant [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect $contact $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc column_x {column} {
    global pitch
    return [expr {$column * $pitch}]
}

# devices
set device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 10 l 2.5 nf 5 guard 0 topc 1 botc 0 full_metal 1]

proc place {name column y} {
    global device
    box values 0 0 0 0
    getcell $device child 0 0 parent [um [column_x $column]] [um $y]
    identify $name
}

set dummy 0
foreach {row y} [list upper $upper lower $lower cascode $cascode] {
    for {set column 0} {$column < $columns} {incr column} {
        if {$column == 0 || $column == $columns - 1} {
            place Mdummy$dummy $column $y
            incr dummy
        } elseif {$row eq "upper"} {
            place Munit[expr {$column - 1}]a $column $y
        } elseif {$row eq "lower"} {
            place Munit[expr {$outputs - $column}]b $column $y
        } else {
            place Mcascode[expr {$column - 1}] $column $y
        }
    }
}

# well and taps
# a tap strip above every row keeps all pdiff within the 15 um of LU.3, and gives
# both unit rows the same surroundings
set left [expr {[column_x 0] - 7.72}]
set right [expr {[column_x [expr {$columns - 1}]] + 7.72}]
set bottom [expr {$cascode - 5.6}]
set top [expr {$upper + 6.3}]
rect nwell [expr {$left - 0.45}] $bottom [expr {$right + 0.45}] $top
foreach x [list $left $right] {
    tap [expr {$x - 0.085}] [expr {$bottom + 0.5}] [expr {$x + 0.085}] [expr {$upper + 5.885}]
}
foreach y [list $upper $lower $cascode] {
    tap [expr {$left - 0.085}] [expr {$y + 5.715}] [expr {$right + 0.085}] [expr {$y + 5.885}]
}

# substrate tap below the well, up to the cascode gate bar on vss
set substrate [expr {$bottom - 0.8}]
tap $left [expr {$substrate - 0.085}] $right [expr {$substrate + 0.085}] psd psc
set x [expr {[column_x 1] - 6.3}]
via via1 $x [expr {$cascode + 5.2125}] 0.26 0.26
via via1 $x $substrate 0.26 0.26
foreach y [list [expr {$cascode + 5.2125}] $substrate] {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 $x $y 0.28 0.28
}
rect m3 [expr {$x - 0.2}] [expr {$substrate - 0.3}] [expr {$x + 0.2}] [expr {$cascode + 5.5}]

# gate bars
set first [expr {[column_x 1] - 6.81}]
set last [expr {[column_x $outputs] + 6.81}]
foreach y [list $upper $lower $cascode] {
    rect m1 $first [expr {$y + 5.025}] $last [expr {$y + 5.4}]
    foreach column [list 0 [expr {$columns - 1}]] {
        set x [column_x $column]
        rect m1 [expr {$x - 7.09}] [expr {$y + 5.025}] [expr {$x + 7.09}] [expr {$y + 5.4}]
    }
}

# supply straps
# the dummies tie their gates to their own strips in metal1
foreach y [list $upper $lower $cascode] row {unit unit cascode} {
    rect m2 [expr {$left - 0.3}] [expr {$y - 4.6}] [expr {$right + 0.3}] [expr {$y - 2.1}]
    foreach x [list $left $right] {
        via via1 $x [expr {$y - 3.35}] 0.26 2.0
    }
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [column_x $column]
        if {$column == 0 || $column == $columns - 1} {
            foreach strip $strips {
                set x [expr {$x0 + $strip}]
                via via1 $x [expr {$y - 3.35}] 0.26 2.0
                rect m1 [expr {$x - 0.115}] [expr {$y + 4.7}] [expr {$x + 0.115}] [expr {$y + 5.1}]
            }
        } elseif {$row eq "unit"} {
            foreach strip $sources {
                via via1 [expr {$x0 + $strip}] [expr {$y - 3.35}] 0.26 2.0
            }
        }
    }
}

# unit drains
for {set column 1} {$column <= $outputs} {incr column} {
    set x0 [column_x $column]
    foreach {y centre} [list $upper 2.4 $lower 3.8] {
        set strap [expr {$y + $centre}]
        rect m2 [expr {$x0 - 7.15}] [expr {$strap - 0.4}] [expr {$x0 + 4.4}] [expr {$strap + 0.4}]
        foreach strip $drains {
            via via1 [expr {$x0 + $strip}] $strap 0.26 0.6
        }
    }
}

# cascode sources and drains
for {set column 1} {$column <= $outputs} {incr column} {
    set x0 [column_x $column]
    set strap [expr {$cascode + 3.8}]
    rect m2 [expr {$x0 - 5.9}] [expr {$strap - 0.4}] [expr {$x0 + 7.15}] [expr {$strap + 0.4}]
    foreach strip $sources {
        via via1 [expr {$x0 + $strip}] $strap 0.26 0.6
    }
    set strap [expr {$cascode + 1.0}]
    rect m2 [expr {$x0 - 7.15}] [expr {$strap - 0.4}] [expr {$x0 + 4.4}] [expr {$strap + 0.4}]
    foreach strip $drains {
        via via1 [expr {$x0 + $strip}] $strap 0.26 0.6
    }
}

# inner nets
# half a runs straight down its column to the cascode. Half b joins it on a metal4 track
# over the lower row, so only the b runs differ in length.
for {set k 0} {$k < $outputs} {incr k} {
    set x [expr {[column_x [expr {$k + 1}]] + $inner_x}]
    rect m3 [expr {$x - 0.2}] [expr {$cascode + 3.4}] [expr {$x + 0.2}] [expr {$upper + 2.8}]
    via via2 $x [expr {$upper + 2.4}] 0.28 0.28
    via via2 $x [expr {$cascode + 3.8}] 0.28 0.28

    set track [expr {$lower - 4.3 + $k}]
    set jog [expr {[column_x [expr {$outputs - $k}]] + $jog_x}]
    rect m3 [expr {$jog - 0.2}] [expr {$track - 0.3}] [expr {$jog + 0.2}] [expr {$lower + 4.2}]
    via via2 $jog [expr {$lower + 3.8}] 0.28 0.28
    via via3 $jog $track 0.32 0.32
    via via3 $x $track 0.32 0.32
    set x1 [expr {min($x, $jog) - 0.2}]
    set x2 [expr {max($x, $jog) + 0.2}]
    rect m4 $x1 [expr {$track - 0.25}] $x2 [expr {$track + 0.25}]
}

# bias between the unit rows
foreach column [list 1 $outputs] {
    set x [expr {[column_x $column] + $bias_x}]
    rect m3 [expr {$x - 0.2}] [expr {$lower + 4.9}] [expr {$x + 0.2}] [expr {$upper + 5.5}]
    foreach y [list $lower $upper] {
        via via1 $x [expr {$y + 5.2}] 0.26 0.26
        rect m2 [expr {$x - 0.3}] [expr {$y + 4.9}] [expr {$x + 0.3}] [expr {$y + 5.5}]
        via via2 $x [expr {$y + 5.2}] 0.28 0.28
    }
}

# outputs to the lower edge
for {set k 0} {$k < $outputs} {incr k} {
    set x [expr {[column_x [expr {$k + 1}]] + $output_x}]
    rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$cascode + 1.4}]
    via via2 $x [expr {$cascode + 1.0}] 0.28 0.28
}

# ports
pin VDD metal2 [expr {$left - 0.3}] [expr {$upper - 4.6}] [expr {$left + 2.0}] [expr {$upper - 2.1}] 1
set x [expr {[column_x 1] + $bias_x}]
pin VBP metal3 [expr {$x - 0.2}] [expr {$lower + 6.0}] [expr {$x + 0.2}] [expr {$upper + 4.0}] 2
pin VSS metal1 $first [expr {$cascode + 5.025}] [expr {$first + 2.0}] [expr {$cascode + 5.4}] 3
for {set k 0} {$k < $outputs} {incr k} {
    set x [expr {[column_x [expr {$k + 1}]] + $output_x}]
    pin ISRC$k metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.6}] [expr {$k + 4}]
}

select top cell
writeall force
gds write $cell.gds
quit -noprompt
