units microns
snap internal
drc off
cellname create pt_final
load pt_final -silent

# HELPERS
# Every coordinate is in um. A device is placed with the lower left corner of
# its guard ring centreline at (x, y).
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set count 0
proc device {model x y args} {
    global count
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$model device[incr count] {*}$args
    select clear
}

# ring size and finger pitch of a generated MOS device
proc ring {type w l nf} {
    if {$l == 0.15 && $nf > 1} {
        set pitch 0.48
    } else {
        set pitch [expr {$l + 0.29}]
    }
    set width [expr {$pitch * $nf + 1.14}]
    set height [expr {$w + ($type eq "n" ? 1.57 : 1.66)}]
    return [list $width $height $pitch]
}

proc model {type} {
    return [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
}

# mcon, metal 1 and via 1 on the guard ring
proc ring_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ARRAY OF MIM UNITS
# Ten rows of eight units of 30 x 30 um. The lower five rows are the VDD
# damping capacitor (top plates DAMP), the upper five the VDDG decoupling.
# Every bottom plate is VSS, on one metal 3 sheet.
set unit_x 31.86
set unit_y 31.2
set columns 8
set array_right [expr {$columns * $unit_x}]
set array_top [expr {10 * $unit_y}]
for {set r 0} {$r < 10} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set ux [expr {$c * $unit_x}]
        set uy [expr {$r * $unit_y}]
        device sky130_fd_pr__cap_mim_m3_1 $ux $uy w 30 l 30
        rect via4 [expr {$ux + 1.0}] [expr {$uy + 1.5}] [expr {$ux + 29.4}] [expr {$uy + 29.0}]
    }
}
rect metal3 0 0 $array_right $array_top
set damp_top [expr {4 * $unit_y + 30.6}]
set vddg_bottom [expr {$damp_top + 1.6}]
rect metal5 0 0 $array_right $damp_top

# MOS DECOUPLING
# Under each VDDG unit three devices of ten 5 um fingers at l = 2, so 1200 in
# all. Sources, drains and rings go up to metal 2 and reach the bottom plates
# by via 2 in the gap between units, since via 2 may not sit under the MIM.
# The gates take a metal 2 line along each row of units out to the west end.
lassign [ring n 5 2 10] cap_width cap_height cap_pitch
for {set r 5} {$r < 10} {incr r} {
    set uy [expr {$r * $unit_y}]
    for {set c 0} {$c < $columns} {incr c} {
        set ux [expr {$c * $unit_x}]
        set x [expr {$ux + 2.5}]
        for {set j 0} {$j < 3} {incr j} {
            set y [expr {$uy + 4.0 + $j * $cap_height}]
            device sky130_fd_pr__nfet_01v8 $x $y w 5 l 2 nf 10
            rect metal1 [expr {$x - 0.8}] [expr {$y + 0.395}] [expr {$x + $cap_width - 0.5}] [expr {$y + 0.625}]
            rect metal1 [expr {$x - 0.8}] [expr {$y + $cap_height - 0.625}] [expr {$x + $cap_width - 0.5}] [expr {$y + $cap_height - 0.395}]
            for {set k 0} {$k <= 10} {incr k} {
                set xs [expr {$x + 0.57 + $cap_pitch * $k}]
                rect via1 [expr {$xs - 0.13}] [expr {$y + 1.085}] [expr {$xs + 0.13}] [expr {$y + $cap_height - 1.085}]
            }
            ring_tap [expr {$x + $cap_width}] [expr {$y + $cap_height / 2.0}]
            rect metal2 [expr {$x + 0.3}] [expr {$y + 1.0}] [expr {$ux + 31.7}] [expr {$y + $cap_height - 1.0}]
            rect via2 [expr {$ux + 30.4}] [expr {$y + 1.1}] [expr {$ux + 31.65}] [expr {$y + $cap_height - 1.1}]
        }
        rect metal1 [expr {$x - 0.8}] [expr {$uy + 1.5}] [expr {$x - 0.5}] [expr {$uy + 4.0 + 3 * $cap_height - 0.395}]
        rect via1 [expr {$x - 0.78}] [expr {$uy + 1.87}] [expr {$x - 0.52}] [expr {$uy + 2.13}]
    }
    rect metal2 -3.0 [expr {$uy + 1.5}] [expr {$array_right - 1.0}] [expr {$uy + 2.5}]
    rect via2 -2.9 [expr {$uy + 1.6}] -1.6 [expr {$uy + 2.4}]
    rect metal3 -3.0 [expr {$uy + 1.0}] -1.5 [expr {$uy + 3.0}]
    rect metal4 -3.0 [expr {$uy + 1.0}] -1.5 [expr {$uy + 3.0}]
    rect via3 -2.9 [expr {$uy + 1.1}] -1.6 [expr {$uy + 2.9}]
    rect via4 -2.9 [expr {$uy + 1.1}] -1.6 [expr {$uy + 2.9}]
}

# RAILS
# Vertical rails between the array and the drivers. VSS leaves every row on
# metal 3 into the array's bottom plates, VDD on metal 4.
set vss_x [expr {$array_right - 0.8}]
set vdd_left 256.5
set vdd_right 259.5
set hold_rail {260.1 260.7}
set link_first 261.3
set link_pitch 1.2
set links {RUN LOW DET DET_B PBIAS END RUN_B SENSE SENSE_B LOW_B DAMP VDDG HG}
foreach net $links {
    set link_x($net) [expr {$link_first + $link_pitch * [lsearch $links $net] + 0.3}]
}
set link_x(HOLD) 260.4
set hg_rail [list [expr {$link_x(HG) - 0.3}] [expr {$link_x(HG) + 0.3}]]
set q_rail {277.0 278.0}
set b_rail {279.0 281.0}
set column_x 282.0
set g_rail {300.2 304.2}
rect metal4 $vdd_left 0 $vdd_right 300

# DRIVER ROWS
# One multi-finger device a row, fingers vertical. Gate bars run west to
# the gate rail. Sources have metal 1 and via 1 only in the lower half of
# each finger and drains only in the upper half, each onto its own metal 2
# band. The generator's metal 1 along every finger put G beside VDDG and VSS
# for the whole finger and gave about 230 fF from G to VDDG. The guard ring
# is tied to the source band at its west side.
proc driver {type x y w nf gate_rail drain source} {
    global vss_x vdd_left
    lassign [ring $type $w 0.15 $nf] width height pitch
    device [model $type] $x $y w $w l 0.15 nf $nf viasrc 0 viadrn 0
    set right [expr {$x + $width}]
    set low [expr {($height - $w) / 2.0}]
    set source_low [expr {$y + $low + 0.2}]
    set source_high [expr {$y + $height / 2.0 - 0.25}]
    set drain_low [expr {$y + $height / 2.0 + 0.25}]
    set drain_high [expr {$y + $height - $low - 0.2}]
    lassign $gate_rail gate_left gate_right
    foreach bar [list [expr {$y + 0.51}] [expr {$y + $height - 0.51}]] {
        rect metal1 [expr {$gate_left - 0.2}] [expr {$bar - 0.115}] [expr {$right - 0.5}] [expr {$bar + 0.115}]
        rect metal1 [expr {$gate_left - 0.2}] [expr {$bar - 0.17}] [expr {$gate_right + 0.2}] [expr {$bar + 0.17}]
        rect via1 $gate_left [expr {$bar - 0.13}] $gate_right [expr {$bar + 0.13}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + 0.57 + $pitch * $k}]
        if {$k % 2 == 0} {
            finger_tap $xs $source_low $source_high
        } else {
            finger_tap $xs $drain_low $drain_high
        }
    }
    ring_tap $x [expr {($source_low + $source_high) / 2.0}]
    rect metal2 [expr {$x - 0.3}] $source_low [expr {$right - 0.3}] $source_high

    # drain band to a rail, or up to the VDDG sheet
    if {$drain eq "vddg"} {
        rect metal2 [expr {$x + 0.3}] $drain_low [expr {$right - 0.3}] $drain_high
        stack [expr {$x + 0.3}] $drain_low [expr {$right - 0.3}] $drain_high
    } else {
        lassign $drain rail_left rail_right
        rect metal2 [expr {min($rail_left, $x + 0.3)}] $drain_low [expr {max($rail_right, $right - 0.3)}] $drain_high
    }

    rect via2 [expr {$x - 0.2}] [expr {$source_low + 0.1}] [expr {$right - 0.4}] [expr {$source_high - 0.1}]
    switch $source {
        VSS {
            rect metal3 $vss_x $source_low [expr {$right - 0.3}] $source_high
        }
        VDD {
            rect metal3 [expr {$x - 0.3}] $source_low [expr {$right - 0.3}] $source_high
            rect via3 [expr {$x - 0.2}] [expr {$source_low + 0.1}] [expr {$right - 0.4}] [expr {$source_high - 0.1}]
            rect metal4 $vdd_left $source_low [expr {$right - 0.3}] $source_high
        }
        VDDG {
            stack [expr {$x - 0.3}] $source_low [expr {$right - 0.3}] $source_high
        }
    }
    return [expr {$y + $height}]
}

proc finger_tap {x low high} {
    rect metal1 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
    rect mcon [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}]
    rect via1 [expr {$x - 0.13}] [expr {$low + 0.05}] [expr {$x + 0.13}] [expr {$high - 0.05}]
}

# metal 2 band stacked up to metal 4, or to the VDDG sheet on metal 5
proc stack {x1 y1 x2 y2 {top 5}} {
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal3 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal4 $x1 $y1 $x2 $y2
    if {$top == 5} {
        rect via4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
        rect metal5 $x1 $y1 $x2 $y2
    }
}

# STAGES 7 AND 8 AND CLAMP
# Stacked in one column with G on the east side. Rows of the same well and
# finger count share their guard rings. The clamp keeps 1 um apart, because
# a ring shared with N8 put the two rows' ring contacts too close.
set y 168.0
set y [expr {[driver n $column_x $y 5 4 $hold_rail $g_rail VSS] + 1.0}]
set g_low 168.0
set b_low [expr {$y + 0.2}]
for {set k 0} {$k < 2} {incr k} {
    set y [driver n $column_x $y 7.5 26 $b_rail $g_rail VSS]
}
set y [expr {$y + 1.5}]
for {set k 0} {$k < 4} {incr k} {
    set y [driver p $column_x $y 7.5 34 $b_rail $g_rail VDDG]
}
set g_high $y
set y [expr {$y + 1.5}]
set n7_low $y
set y [driver n $column_x $y 7.5 32 $q_rail $b_rail VSS]
set y [expr {$y + 1.5}]
for {set k 0} {$k < 2} {incr k} {
    set y [driver p $column_x $y 7.5 30 $q_rail $b_rail VDD]
}
set column_top $y

rect metal2 [lindex $b_rail 0] $b_low [lindex $b_rail 1] [expr {$column_top - 0.3}]
rect metal2 [lindex $q_rail 0] $n7_low [lindex $q_rail 1] [expr {$column_top + 3.0}]

# G leaves on metal 2 to 4 along the east side, toward the switch's gate.
lassign $g_rail g_left g_right
rect metal2 $g_left $g_low $g_right $g_high
stack $g_left $g_low $g_right $g_high 4

# HEADER
# Twelve devices of forty 6.25 um fingers, three to a row. Sources go west on
# metal 4 to VDD, drains up to the VDDG sheet, and the gates west to HG.
set header_x 278.0
lassign [ring p 6.25 0.15 40] header_width header_height
set right [expr {$header_x + 3 * $header_width}]
set start [expr {$header_x + $header_width - 0.3}]
for {set j 0} {$j < 4} {incr j} {
    set y [expr {128.0 + $j * $header_height}]
    set source_low [expr {$y + 1.03}]
    set source_high [expr {$y + $header_height / 2.0 - 0.25}]
    set drain_low [expr {$y + $header_height / 2.0 + 0.25}]
    set drain_high [expr {$y + $header_height - 1.03}]
    driver p $header_x $y 6.25 40 $hg_rail vddg VDD
    foreach bar [list [expr {$y + 0.51}] [expr {$y + $header_height - 0.51}]] {
        rect metal1 $header_x [expr {$bar - 0.115}] [expr {$right - 0.5}] [expr {$bar + 0.115}]
    }
    for {set d 1} {$d < 3} {incr d} {
        set x [expr {$header_x + $d * $header_width}]
        device sky130_fd_pr__pfet_01v8 $x $y w 6.25 l 0.15 nf 40 viasrc 0 viadrn 0
        for {set k 0} {$k <= 40} {incr k} {
            set xs [expr {$x + 0.57 + 0.48 * $k}]
            if {$k % 2 == 0} {
                finger_tap $xs $source_low $source_high
            } else {
                finger_tap $xs $drain_low $drain_high
            }
        }
    }
    rect metal2 $start $source_low [expr {$right - 0.3}] $source_high
    rect via2 $start [expr {$source_low + 0.1}] [expr {$right - 0.4}] [expr {$source_high - 0.1}]
    rect metal3 $start $source_low [expr {$right - 0.3}] $source_high
    rect via3 $start [expr {$source_low + 0.1}] [expr {$right - 0.4}] [expr {$source_high - 0.1}]
    rect metal4 $start $source_low [expr {$right - 0.3}] $source_high
    rect metal2 $start $drain_low [expr {$right - 0.3}] $drain_high
    stack $start $drain_low [expr {$right - 0.3}] $drain_high
}

# RAMP CAPACITORS
# Four units of 22.35 um, bottom plates HG on one metal 3 sheet, top plates
# up to the VDDG sheet.
set ramp_pitch [expr {22.35 + 1.86}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$header_x + $k * $ramp_pitch}]
    device sky130_fd_pr__cap_mim_m3_1 $x 96.0 w 22.35 l 22.35
    rect via4 [expr {$x + 1.0}] 97.0 [expr {$x + 21.7}] 117.7
}
lassign $hg_rail hg_left hg_right
rect metal3 [expr {$hg_left - 0.1}] 100.0 [expr {$header_x + 0.1}] 103.0
rect via2 [expr {$hg_left + 0.02}] 100.2 [expr {$hg_right - 0.02}] 102.8
rect metal2 $hg_left 91.6 $hg_right 160.0
lassign $hold_rail hold_left hold_right
rect metal2 $hold_left 91.6 $hold_right 174.4

# VDDG SHEET
rect metal5 -3.2 $vddg_bottom 299.5 $array_top

# named for the benches' probes, not a port
box 0um [format %.3fum $vddg_bottom] 2um [format %.3fum [expr {$vddg_bottom + 2.0}]]
label VDDG c metal5
rect metal5 257.0 89.5 376.0 165.0

# SMALL DEVICES
# Two rows, each over a channel of metal 3 tracks, one track a net. Every
# source, drain and ring drops to its track on metal 2, and the gate bars
# are joined west of the device and drop on metal 1. Nets met in both
# channels, and the ports, are joined by metal 4 links west of the rows.
set track_pitch 0.9
proc track_y {channel net} {
    global tracks base track_pitch
    return [expr {$base($channel) - 1.2 - $track_pitch * [lsearch $tracks($channel) $net]}]
}

proc reach {channel net x} {
    global span
    lappend span($channel,$net) $x
}

proc drop {channel net x via} {
    set yt [track_y $channel $net]
    rect metal2 [expr {$x - 0.14}] [expr {$yt - 0.2}] [expr {$x + 0.14}] [expr {$via + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    reach $channel $net $x
}

proc gate_drop {channel net x top} {
    set yt [track_y $channel $net]
    rect metal1 [expr {$x - 0.145}] [expr {$yt - 0.2}] [expr {$x + 0.145}] $top
    rect metal2 [expr {$x - 0.14}] [expr {$yt - 0.2}] [expr {$x + 0.14}] [expr {$yt + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    reach $channel $net $x
}

proc small {channel type x w l nf drain gate source} {
    global base
    set y $base($channel)
    lassign [ring $type $w $l $nf] width height pitch
    device [model $type] $x $y w $w l $l nf $nf
    set xg [expr {$x - 0.585}]
    foreach bar [list [expr {$y + 0.51}] [expr {$y + $height - 0.51}]] {
        rect metal1 [expr {$x - 0.7}] [expr {$bar - 0.115}] [expr {$x + $width - 0.5}] [expr {$bar + 0.115}]
    }
    rect metal1 [expr {$x - 0.7}] [expr {$y + 0.395}] [expr {$x - 0.47}] [expr {$y + $height - 0.395}]
    gate_drop $channel $gate $xg [expr {$y + 0.6}]
    set middle [expr {$y + $height / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + 0.57 + $pitch * $k}]
        rect metal1 [expr {$xs - 0.13}] [expr {$middle - 0.16}] [expr {$xs + 0.13}] [expr {$middle + 0.16}]
        rect via1 [expr {$xs - 0.13}] [expr {$middle - 0.13}] [expr {$xs + 0.13}] [expr {$middle + 0.13}]
        drop $channel [expr {$k % 2 ? $drain : $source}] $xs $middle
    }
    ring_tap [expr {$x + $width}] $y
    drop $channel [expr {$type eq "n" ? "VSS" : "VDD"}] [expr {$x + $width}] $y
    return [expr {$x + $width + 1.6}]
}

set tracks(n) {VSS VDD REF DN_TAIL HG RUN FAST_TAIL FAST_MID DET_B DET PBIAS END SNAP_MID RUN_B VDDG SENSE SENSE_B LOW HOLD LOW_B DAMP}
set tracks(p) {VDD VSS DET HG DET_B PBIAS UP_TAIL RUN END RUN_B SENSE SENSE_B LOW HOLD_MID HOLD LOW_B}
set base(n) 34.0
set base(p) 75.5
set row_start 280.0

# N row, reference resistor first
set x $row_start
device sky130_fd_pr__res_high_po_0p35 $x $base(n) l 20
set y $base(n)
rect metal1 [expr {$x + 0.61}] [expr {$y + 1.47}] [expr {$x + 0.87}] [expr {$y + 1.79}]
rect via1 [expr {$x + 0.61}] [expr {$y + 1.5}] [expr {$x + 0.87}] [expr {$y + 1.76}]
drop n VDD [expr {$x + 0.74}] [expr {$y + 1.63}]
rect metal1 [expr {$x - 0.7}] [expr {$y + 23.5}] [expr {$x + 0.865}] [expr {$y + 23.8}]
gate_drop n REF [expr {$x - 0.585}] [expr {$y + 23.8}]
ring_tap [expr {$x + 1.48}] $y
drop n VSS [expr {$x + 1.48}] $y
set x [expr {$x + 1.48 + 1.6}]

foreach {w l nf drain gate source} {
    2 1 1 REF REF VSS
    2 1 8 DN_TAIL REF VSS
    4 0.15 1 HG RUN DN_TAIL
    6 1 8 FAST_TAIL REF VSS
    8 0.15 1 HG RUN FAST_MID
    8 0.15 1 FAST_MID DET_B FAST_TAIL
    0.84 4 1 DET REF VSS
    0.42 0.15 1 DET_B DET VSS
    2 1 1 PBIAS REF VSS
    0.42 0.15 1 END HG VSS
    8 0.15 2 HG RUN SNAP_MID
    8 0.15 2 SNAP_MID END VSS
    4 0.15 1 RUN_B RUN VSS
    5 0.15 32 VDDG RUN_B VSS
    0.42 0.15 1 SENSE_B SENSE VSS
    0.42 0.15 1 LOW SENSE_B VSS
    0.42 0.15 1 HOLD RUN VSS
    0.42 0.15 1 HOLD LOW_B VSS
    0.42 0.15 1 LOW_B LOW VSS
} {
    set x [small n n $x $w $l $nf $drain $gate $source]
}

# the sense device is the only low-threshold one
set y $base(n)
lassign [ring n 8 0.5 1] width height
box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt device[incr count] w 8 l 0.5
foreach bar [list [expr {$y + 0.51}] [expr {$y + $height - 0.51}]] {
    rect metal1 [expr {$x - 0.7}] [expr {$bar - 0.115}] [expr {$x + $width - 0.5}] [expr {$bar + 0.115}]
}
rect metal1 [expr {$x - 0.7}] [expr {$y + 0.395}] [expr {$x - 0.47}] [expr {$y + $height - 0.395}]
gate_drop n VDDG [expr {$x - 0.585}] [expr {$y + 0.6}]
foreach xs [list [expr {$x + 0.57}] [expr {$x + 1.36}]] net {VSS SENSE} {
    rect metal1 [expr {$xs - 0.13}] [expr {$y + $height / 2.0 - 0.16}] [expr {$xs + 0.13}] [expr {$y + $height / 2.0 + 0.16}]
    rect via1 [expr {$xs - 0.13}] [expr {$y + $height / 2.0 - 0.13}] [expr {$xs + 0.13}] [expr {$y + $height / 2.0 + 0.13}]
    drop n $net $xs [expr {$y + $height / 2.0}]
}
ring_tap [expr {$x + $width}] $y
drop n VSS [expr {$x + $width}] $y
set x [expr {$x + $width + 1.6}]

# damping resistor, no guard ring
device sky130_fd_pr__res_generic_po $x $y w 26.5 l 1.65 guard 0
rect via1 [expr {$x + 0.87}] [expr {$y + 0.87}] [expr {$x + 1.13}] [expr {$y + 1.13}]
drop n VDD [expr {$x + 1.0}] [expr {$y + 1.0}]
rect metal1 [expr {$x - 0.7}] [expr {$y + 4.5}] [expr {$x + 0.5}] [expr {$y + 5.0}]
gate_drop n DAMP [expr {$x - 0.585}] [expr {$y + 5.0}]

# reference capacitor, its plates taken down to the REF and VSS tracks on metal 4
set x [expr {$x + 28.5}]
set y [expr {$base(n) + 0.5}]
device sky130_fd_pr__cap_mim_m3_1 $x $y w 10 l 10
foreach net {REF VSS} strap [list [expr {$x + 2.0}] [expr {$x + 11.6}]] {
    set yt [track_y n $net]
    rect metal4 [expr {$strap - 0.3}] [expr {$yt - 0.3}] [expr {$strap + 0.3}] [expr {$y + 3.0}]
    rect via3 [expr {$strap - 0.16}] [expr {$yt - 0.16}] [expr {$strap + 0.16}] [expr {$yt + 0.16}]
    reach n $net $strap
}

# P row
set x $row_start
foreach {w l nf drain gate source} {
    5 0.15 2 DET HG VDD
    0.84 0.15 1 DET_B DET VDD
    4 1 1 PBIAS PBIAS VDD
    4 1 12 UP_TAIL PBIAS VDD
    4 1 12 UP_TAIL PBIAS VDD
    4 1 12 UP_TAIL PBIAS VDD
    4 1 12 UP_TAIL PBIAS VDD
    8 0.15 1 HG RUN UP_TAIL
    0.42 0.5 1 END HG VDD
    8 0.15 1 RUN_B RUN VDD
    1 0.5 1 SENSE VSS VDD
    0.84 0.15 1 SENSE_B SENSE VDD
    0.84 0.15 1 LOW SENSE_B VDD
    1.68 0.15 1 HOLD_MID RUN VDD
    1.68 0.15 1 HOLD LOW_B HOLD_MID
    0.84 0.15 1 LOW_B LOW VDD
} {
    set x [small p p $x $w $l $nf $drain $gate $source]
}
rect nwell [expr {$row_start - 0.3}] [expr {$base(p) - 0.3}] [expr {$x - 1.3}] [expr {$base(p) + 10.0}]

# TRACKS AND LINKS
set link_top 91.5
foreach channel {n p} {
    foreach net $tracks($channel) {
        if {![info exists span($channel,$net)]} {
            continue
        }
        set xs $span($channel,$net)
        set yt [track_y $channel $net]
        if {$net eq "VSS"} {
            lappend xs $vss_x
        } elseif {$net eq "VDD"} {
            lappend xs [expr {$vdd_left + 0.3}]
            rect via3 [expr {$vdd_left + 0.2}] [expr {$yt - 0.16}] [expr {$vdd_right - 0.2}] [expr {$yt + 0.16}]
        } elseif {[info exists link_x($net)]} {
            lappend xs $link_x($net)
            rect via3 [expr {$link_x($net) - 0.16}] [expr {$yt - 0.16}] [expr {$link_x($net) + 0.16}] [expr {$yt + 0.16}]
            lappend reached($net) $yt
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.25}]
    }
}
foreach net [array names reached] {
    set low [expr {[lindex [lsort -real $reached($net)] 0] - 0.3}]
    set high $link_top
    if {$net in {RUN LOW DAMP}} {
        set low 0.5
    }
    if {$net in {HG HOLD}} {
        set high 92.0
    }
    rect metal4 [expr {$link_x($net) - 0.3}] $low [expr {$link_x($net) + 0.3}] $high
}

# link ends
foreach net {HG HOLD} {
    set x $link_x($net)
    rect via3 [expr {$x - 0.16}] 91.6 [expr {$x + 0.16}] 91.92
    rect metal3 [expr {$x - 0.3}] 91.5 [expr {$x + 0.3}] 92.0
    rect via2 [expr {$x - 0.14}] 91.62 [expr {$x + 0.14}] 91.9
}
set x $link_x(VDDG)
rect metal4 [expr {$x - 0.3}] $link_top [expr {$x + 0.3}] 92.3
rect metal4 [expr {$x - 1.5}] 92.3 [expr {$x + 0.3}] 94.1
rect via4 [expr {$x - 1.3}] 92.5 [expr {$x + 0.1}] 93.9
set x $link_x(DAMP)
rect metal4 [expr {$x - 0.8}] 0.5 [expr {$x + 0.8}] 3.0
rect via4 [expr {$x - 0.6}] 0.7 [expr {$x + 0.6}] 2.8
rect metal5 [expr {$array_right - 2.0}] 0.5 [expr {$x + 0.8}] 3.0

# PINS
pin G metal4 $g_left [expr {($g_low + $g_high) / 2.0 - 2.0}] $g_right [expr {($g_low + $g_high) / 2.0 + 2.0}]
pin Q metal2 [lindex $q_rail 0] [expr {$column_top + 2.0}] [lindex $q_rail 1] [expr {$column_top + 3.0}]
pin RUN metal4 [expr {$link_x(RUN) - 0.3}] 0.5 [expr {$link_x(RUN) + 0.3}] 1.5
pin LOW metal4 [expr {$link_x(LOW) - 0.3}] 0.5 [expr {$link_x(LOW) + 0.3}] 1.5
pin VDD metal4 $vdd_left 0 $vdd_right 2.0
pin VSS metal3 [expr {$array_right - 6.0}] 0 [expr {$array_right - 2.0}] 2.0

# The generator names its cells with a random suffix. Fixed names keep the
# GDS the same from run to run and apart from the other blocks' cells.
set index 0
foreach cell [cellname list children pt_final] {
    cellname rename $cell pt_final_device[incr index]
}

select top cell
gds write pt_final.gds
quit -noprompt
