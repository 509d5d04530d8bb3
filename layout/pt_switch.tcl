# ARRAY SIZE
set fingers 36                   ;# per row
set rows 2
set finger_width 22.5
set tap_pitch 1.2                ;# drain taps along each drain strip
set source_run 1.0               ;# via run at each end of a source strip
set drain_height 3.0             ;# drain strap across the middle of each row
set sw_width 4.0                 ;# coil pin
set sw_bus_width 8.0             ;# drain bus toward the coil

# GENERATOR GEOMETRY
# Offsets from the lower left corner of the guard ring centreline, as drawn
# by the kit's generator for nfet_g5v0d10v5 at l = 0.5.
set pitch 0.79
set first_strip 0.67
set ring_x [expr {$pitch * $fingers + 1.34}]
set ring_y [expr {$finger_width + 1.93}]
set strip_end 0.965
set pad_low 0.575
set pad_high 0.805
set gate_end [expr {$pitch * $fingers + 0.505}]
set top [expr {$rows * $ring_y}]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc strip {k} {
    global pitch first_strip
    return [expr {$first_strip + $pitch * $k}]
}

units microns
snap internal
drc off
load pt_switch -silent

# DEVICES
# One generated row of fingers per guard ring, with the rows stacked so that
# their rings overlap. Even strips are sources, so every drain strip is shared.
# The drain strips are drawn without the generator's metal 1 and are tapped
# instead, because metal 1 along every drain strip, beside the source strips,
# gave about 60 fF more C_ds than the taps.
for {set r 0} {$r < $rows} {incr r} {
    set y [format %.3fum [expr {$r * $ring_y}]]
    box 0um $y 0um $y
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 row$r \
        w $finger_width l 0.5 nf $fingers viagt 100 viagb 100 viasrc 0
}

# The generator names its cell with a random suffix. A fixed name keeps the GDS
# the same from run to run and apart from the other blocks' generated cells.
set count 0
foreach cell [cellname list children pt_switch] {
    cellname rename $cell pt_switch_row[incr count]
}

# GATE
set gate_left -2.0
set gate_right -0.6
for {set r 0} {$r < $rows} {incr r} {
    set base [expr {$r * $ring_y}]
    rect metal1 $gate_left [expr {$base + $pad_low}] $gate_end [expr {$base + $pad_high}]
    rect metal1 $gate_left [expr {$base + $ring_y - $pad_high}] $gate_end [expr {$base + $ring_y - $pad_low}]
}
rect metal1 $gate_left $pad_low $gate_right [expr {$top - $pad_low}]

# SOURCE STRAPS
# A strap on metal 2 to 5 runs along every guard ring, above and below each
# row, and picks up the ring and the ends of the source strips. Buses at both
# sides join them, and the left one carries the pin. Metal 3 on the straps
# stays under 3 um wide, so the drain lines may end 0.365 um from it. The outer
# straps reach 2 um past the end rings on every layer but metal 3. Only metal 4
# and 5 of the left bus cover the gate spine, because metal 2 and 3 there added
# about 6 fF to G.
set vss_left_outer -6.6
set vss_left_inner -2.6
set upper_left_inner -0.6
set vss_right_inner [expr {$ring_x + 0.6}]
set vss_right_outer [expr {$ring_x + 2.0}]
set strap_half [expr {$strip_end + $source_run + 0.035}]
set outer_strap 2.0              ;# extra width outside the end rings
set m5_right [expr {$vss_right_outer - 1.0}]   ;# 1.6 um from the coil bus
set bus_low [expr {-0.4 - $outer_strap}]
set bus_high [expr {$top + 0.4 + $outer_strap}]
for {set j 0} {$j <= $rows} {incr j} {
    set y [expr {$j * $ring_y}]
    set low [expr {$j == 0 ? $y - 0.4 : $y - $strap_half}]
    set high [expr {$j == $rows ? $y + 0.4 : $y + $strap_half}]
    set low3 [expr {$high - $low > 2.9 ? $y - 1.45 : $low}]
    set high3 [expr {$high - $low > 2.9 ? $y + 1.45 : $high}]
    if {$j == 0} {set low [expr {$low - $outer_strap}]}
    if {$j == $rows} {set high [expr {$high + $outer_strap}]}
    rect metal2 $vss_left_outer $low $vss_right_outer $high
    rect metal3 $vss_left_outer $low3 $vss_right_outer $high3
    rect metal4 $vss_left_outer $low $vss_right_outer $high
    rect metal5 $vss_left_outer $low $m5_right $high
    rect via2 [expr {$vss_left_outer + 0.1}] [expr {$low3 + 0.1}] [expr {$vss_right_outer - 0.1}] [expr {$high3 - 0.1}]
    rect via3 [expr {$vss_left_outer + 0.1}] [expr {$low3 + 0.1}] [expr {$vss_right_outer - 0.1}] [expr {$high3 - 0.1}]
    rect via4 [expr {$vss_left_outer + 0.3}] [expr {$low + 0.3}] [expr {$m5_right - 0.3}] [expr {$high - 0.3}]
    rect via1 0.4 [expr {$y - 0.13}] [expr {$ring_x - 0.4}] [expr {$y + 0.13}]
}
for {set r 0} {$r < $rows} {incr r} {
    set base [expr {$r * $ring_y}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        set x [strip $k]
        rect via1 [expr {$x - 0.13}] [expr {$base + $strip_end}] \
            [expr {$x + 0.13}] [expr {$base + $strip_end + $source_run}]
        rect via1 [expr {$x - 0.13}] [expr {$base + $ring_y - $strip_end - $source_run}] \
            [expr {$x + 0.13}] [expr {$base + $ring_y - $strip_end}]
    }
}
foreach layer {metal2 metal3} {
    rect $layer $vss_left_outer $bus_low $vss_left_inner $bus_high
}
foreach layer {metal4 metal5} {
    rect $layer $vss_left_outer $bus_low $upper_left_inner $bus_high
}
foreach via {via2 via3} {
    rect $via [expr {$vss_left_outer + 0.1}] [expr {$bus_low + 0.1}] [expr {$vss_left_inner - 0.1}] [expr {$bus_high - 0.1}]
}
rect via4 [expr {$vss_left_outer + 0.3}] [expr {$bus_low + 0.3}] [expr {$upper_left_inner - 0.3}] [expr {$bus_high - 0.3}]
rect metal2 $vss_right_inner -0.4 $vss_right_outer [expr {$top + 0.4}]

# DRAIN TAPS
# Each drain strip is tapped every tap_pitch by a stacked contact up to a
# metal 3 line over the strip.
for {set r 0} {$r < $rows} {incr r} {
    set base [expr {$r * $ring_y}]
    set first [expr {$base + $strip_end + $source_run + 0.4}]
    set last [expr {$base + $ring_y - $strip_end - $source_run - 0.4}]
    for {set k 1} {$k < $fingers} {incr k 2} {
        set x [strip $k]
        for {set y $first} {$y + 0.37 <= $last} {set y [expr {$y + $tap_pitch}]} {
            rect metal1 [expr {$x - 0.13}] [expr {$y + 0.015}] [expr {$x + 0.13}] [expr {$y + 0.355}]
            rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$y + 0.37}]
            rect mcon [expr {$x - 0.085}] [expr {$y + 0.1}] [expr {$x + 0.085}] [expr {$y + 0.27}]
            rect via1 [expr {$x - 0.13}] [expr {$y + 0.055}] [expr {$x + 0.13}] [expr {$y + 0.315}]
            rect via2 [expr {$x - 0.14}] [expr {$y + 0.045}] [expr {$x + 0.14}] [expr {$y + 0.325}]
        }
        rect metal3 [expr {$x - 0.165}] $first [expr {$x + 0.165}] $last
    }
}

# DRAIN STRAP
# Metal 4 and 5 cross the middle of each row, take every metal 3 line, and run
# over the right source bus to the bus for the coil. That bus is wider than
# its pin, on the side away from the array.
set drain_left [expr {[strip 1] - 0.4}]
set sw_left [expr {$vss_right_outer + 0.6}]
set sw_right [expr {$sw_left + $sw_bus_width}]
for {set r 0} {$r < $rows} {incr r} {
    set middle [expr {$r * $ring_y + $ring_y / 2.0}]
    set low [expr {$middle - $drain_height / 2.0}]
    set high [expr {$middle + $drain_height / 2.0}]
    for {set k 1} {$k < $fingers} {incr k 2} {
        set x [strip $k]
        rect via3 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    }
    rect metal4 $drain_left $low $sw_right $high
    rect metal5 $drain_left $low $sw_right $high
    rect via4 [expr {$drain_left + 0.3}] [expr {$low + 0.3}] [expr {$sw_right - 0.3}] [expr {$high - 0.3}]
}
set sw_low [expr {$ring_y / 2.0 - $drain_height / 2.0}]
set sw_high [expr {$top - $ring_y / 2.0 + $drain_height / 2.0}]
rect metal4 $sw_left $sw_low $sw_right $sw_high
rect metal5 $sw_left $sw_low $sw_right $sw_high
rect via4 [expr {$sw_left + 0.3}] [expr {$sw_low + 0.3}] [expr {$sw_right - 0.3}] [expr {$sw_high - 0.3}]

# PINS
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
pin G metal1 $gate_left [expr {$top / 2.0 - 0.5}] $gate_right [expr {$top / 2.0 + 0.5}]
pin VSS metal2 $vss_left_outer [expr {$top / 2.0 - 0.5}] $vss_left_inner [expr {$top / 2.0 + 0.5}]
pin SW metal5 $sw_left [expr {$top / 2.0 - 0.5}] [expr {$sw_left + $sw_width}] [expr {$top / 2.0 + 0.5}]

gds write pt_switch.gds
quit -noprompt
