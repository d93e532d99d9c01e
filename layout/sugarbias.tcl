drc off

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a cut of any size, with both metals 0.1 um past it
proc via {cut lower upper x1 y1 x2 y2} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc via2 {x y} {
    via via2 m2 m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    via via3 m3 m4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# wires by their centre line
proc across {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc along {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# children
# The three builds name their generated devices independently, so one name can stand
# for two different devices. Each child is read from its own build folder and its
# devices are renamed at once, which keeps them apart whatever Magic makes of a clash.
set build [file dirname [pwd]]
foreach child {sugarbias_core sugarbias_sinks sugarbias_sources} {
    path search [file join $build $child]
    load $child
    foreach cell [cellname list children $child] {
        cellname rename $cell ${cell}_[string range $child 10 end]
    }
}

load sugarbias

proc place {cell name orientation x y} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# floorplan, in um
# The sink bank sits under the core and the source bank over it, both turned so that
# their outputs face away from the core. The bias lines run on metal4 and the supply
# trunks on metal3 in the two gaps.
set supply 2.0
set bias 0.4
set core_width 163.71
set core_height 73.57
set core_depth 17.5
set sinks_x [expr {$core_width - 79.925}]
set sinks_top 27.58
set core_bottom 33.6
set core_y [expr {$core_bottom + $core_depth}]
set core_top [expr {$core_y + $core_height}]
set sources_x 2.0
set sources_y 157.3
set top [expr {$sources_y + 6.775}]
set left -11.5

place sugarbias_sinks xsinks v $sinks_x $sinks_top
place sugarbias_core xcore 0 0 $core_y
place sugarbias_sources xsources v $sources_x $sources_y

# pins of the children, in the top cell
set sink_bias_x [expr {$sinks_x + 8}]
set sink_vss_x [expr {$sinks_x + 72}]
set sinks_bottom [expr {$sinks_top - 25.38}]
set core_vss_x 2.2
set core_vcn_x 97.5
set core_vbn_x 99.045
set core_vbp_x 116.0
set core_vdd_x {0.9 54.57 109.14 162.8}
set core_trim_x {34.555 35.355 36.155 36.955}
set core_pd_y [expr {$core_y + 18.75}]
set source_vbp_y [expr {$sources_y - 28.2}]
set source_vss_x [expr {$sources_x + 8.3}]
set source_vss_y [expr {$sources_y + 5.6}]
set source_edges [list [expr {$sources_x - 8.02}] [expr {$sources_x + 139.42}]]
set source_straps [list [expr {$sources_y - 21.1}] [expr {$sources_y - 18.6}] \
    [expr {$sources_y - 9.5}] [expr {$sources_y - 7.0}]]

# vss trunk under the core
set vss_y 30.6
across m3 $vss_y $left [expr {$sink_vss_x + 0.5}] $supply
along m4 $core_vss_x [expr {$vss_y - 1}] $core_bottom $supply
along m4 $core_vss_x $core_bottom [expr {$core_bottom + 0.6}] $bias
via via3 m3 m4 [expr {$core_vss_x - 0.8}] [expr {$vss_y - 0.8}] \
    [expr {$core_vss_x + 0.8}] [expr {$vss_y + 0.8}]
along m2 $sink_vss_x [expr {$sinks_top - 0.6}] [expr {$vss_y + 1}] 0.3
via via2 m2 m3 [expr {$sink_vss_x - 0.15}] [expr {$vss_y - 0.8}] \
    [expr {$sink_vss_x + 0.15}] [expr {$vss_y + 0.8}]

# vss spur to the source bank, whose substrate tap and cascode gates lie along its outer edge
set spur_x [expr {$left + $supply / 2}]
along m4 $spur_x [expr {$vss_y - 1}] [expr {$source_vss_y + 0.5}] $supply
via via3 m3 m4 [expr {$left + 0.2}] [expr {$vss_y - 0.8}] [expr {$left + 1.8}] [expr {$vss_y + 0.8}]
across m4 $source_vss_y $spur_x [expr {$source_vss_x + 0.5}] 1.0
via3 $source_vss_x $source_vss_y

# vdd trunk over the core
set vdd_y [expr {$core_top + 1.6}]
across m3 $vdd_y [expr {[lindex $source_edges 0] - 1.5}] $core_width $supply
foreach x $core_vdd_x {
    along m4 $x [expr {$core_top - 0.3}] $core_top $bias
    along m4 $x $core_top [expr {$vdd_y + 1}] 1.0
    via via3 m3 m4 [expr {$x - 0.3}] [expr {$vdd_y - 0.8}] [expr {$x + 0.3}] [expr {$vdd_y + 0.8}]
}

# vdd up both sides of the source bank to the straps of its unit rows
foreach edge $source_edges side {-1 1} {
    set x [expr {$edge + $side * 1.0}]
    along m3 $x [expr {$vdd_y - 1}] [lindex $source_straps 3] 1.0
    foreach {low high} $source_straps {
        rect m2 [expr {$edge - $side * 0.3}] $low [expr {$x + $side * 0.5}] $high
        via via2 m2 m3 [expr {$x - 0.3}] [expr {$low + 0.3}] [expr {$x + 0.3}] [expr {$high - 0.3}]
    }
}

# vbn and vcn
# vbn jogs just over the sink bank. vcn leaves the bank on its output edge, so it
# turns round the bank's left end and crosses to the core above the vss trunk.
set vbn_y [expr {$sinks_top + 1.0}]
along m2 $sink_bias_x [expr {$sinks_top - 0.6}] $vbn_y 0.3
via2 $sink_bias_x $vbn_y
via3 $sink_bias_x $vbn_y
across m4 $vbn_y $sink_bias_x $core_vbn_x $bias
along m4 $core_vbn_x [expr {$vbn_y - 0.2}] [expr {$core_bottom + 0.6}] $bias

set under_y 0.8
set turn_x [expr {$sinks_x - 1.3}]
set vcn_y [expr {$vss_y + 2.0}]
along m2 $sink_bias_x $under_y [expr {$sinks_bottom + 0.6}] 0.3
via2 $sink_bias_x $under_y
via3 $sink_bias_x $under_y
across m4 $under_y $turn_x $sink_bias_x $bias
along m4 $turn_x [expr {$under_y - 0.2}] [expr {$vcn_y + 0.2}] $bias
across m4 $vcn_y $turn_x $core_vcn_x $bias
along m4 $core_vcn_x [expr {$vcn_y - 0.2}] [expr {$core_bottom + 0.6}] $bias

# vbp straight up from the top of the core
along m4 $core_vbp_x [expr {$core_top - 0.8}] [expr {$source_vbp_y + 0.2}] $bias
via3 $core_vbp_x $source_vbp_y

# labels for the benches' probes
pin VBN 0 m4 [expr {$core_vbn_x - 0.2}] [expr {$vbn_y + 1.0}] [expr {$core_vbn_x + 0.2}] [expr {$vbn_y + 1.6}]
pin VCN 0 m4 [expr {$turn_x - 0.2}] 10.0 [expr {$turn_x + 0.2}] 10.6
pin VBP 0 m4 [expr {$core_vbp_x - 0.2}] [expr {$vdd_y + 1.2}] [expr {$core_vbp_x + 0.2}] [expr {$vdd_y + 1.8}]

# ports
pin VDD 1 m3 [expr {$core_width - 0.6}] [expr {$vdd_y - 1}] $core_width [expr {$vdd_y + 1}]
pin VSS 2 m3 $left [expr {$vss_y - 1}] [expr {$left + 0.6}] [expr {$vss_y + 1}]
pin PD 3 m3 [expr {$core_width - 0.6}] [expr {$core_pd_y - 0.2}] $core_width [expr {$core_pd_y + 0.2}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$sinks_x + 12 + 8 * $k}]
    along m2 $x 0 [expr {$sinks_bottom + 0.6}] 0.3
    pin ISNK$k [expr {$k + 4}] m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$sources_x + 17.4 + 14.6 * $k}]
    along m3 $x [expr {$sources_y + 5.0}] $top 0.4
    pin ISRC$k [expr {$k + 12}] m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] $top
}

# trim inputs straight down from the core to the lower edge
foreach x $core_trim_x k {0 1 2 3} {
    along m4 $x 0 [expr {$core_bottom + 0.6}] $bias
    pin TRIM$k [expr {$k + 20}] m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
}

# only the gds is written, since the renamed devices have no .mag of their own
cellname delete (UNNAMED)
select top cell
gds write sugarbias.gds
quit -noprompt
