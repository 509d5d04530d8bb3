drc off
snap internal

# HELPERS
# Every coordinate is in um on the 5 nm grid.
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# Places a kit device with its own origin at (x, y). Each parameter set is generated once
# and instanced with getcell, because a second gencell call with the same parameters
# dropped an instance.
proc place {device x y args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    getcell $generated($key) child 0 0 parent ${x}um ${y}um
    select clear
}

# UNIT CELL
# One MIM from X to the floating node F, switched to VSS by two devices of 34 fingers of
# 25 um. The stack is centred on x = 0 with its lowest guard ring at y = 0. Both cells are
# created empty before loading, so that a .mag left in the build folder is never read back.
cellname create pt_capbank_unit
load pt_capbank_unit -silent

set pitch 0.79
set finger 25
set devices 2
set device_pitch [expr {$finger + 1.93}]
set stack_top [expr {$devices * $device_pitch}]
set cap_y [expr {$stack_top + 13.05}]

# Every source and drain stripe is taken up to metal 2 in bands of 2.5 um that alternate
# between F and VSS. A stripe has metal 1 only in the bands of its own net, so F and VSS
# metal 1 never run side by side, and the local interconnect carries current at most
# 2.5 um.
set band 2.5
set bands [expr {int($finger / $band)}]
for {set j 0} {$j < $devices} {incr j} {
    set y [expr {$device_pitch / 2 + $device_pitch * $j}]
    place sky130_fd_pr__nfet_g5v0d10v5 0 $y w $finger l 0.5 nf 34 viasrc 0 viadrn 0 viagl 100

    # gate bars to the gate spine
    foreach side {1 -1} {
        set bar [expr {$y + $side * ($finger / 2.0 + 0.275)}]
        rect metal1 -13.265 [expr {$bar - 0.115}] 15.35 [expr {$bar + 0.115}]
        rect metal1 14.55 [expr {$bar - 0.16}] 15.35 [expr {$bar + 0.16}]
        rect via1 14.82 [expr {$bar - 0.13}] 15.08 [expr {$bar + 0.13}]
    }

    # bands from the bottom, VSS first, odd stripes F
    for {set b 0} {$b < $bands} {incr b} {
        set low [expr {$y - $finger / 2.0 + $band * $b + 0.1}]
        set high [expr {$low + $band - 0.2}]
        set net [expr {$b % 2}]
        for {set k $net} {$k <= 34} {incr k 2} {
            set x [expr {($k - 17) * $pitch}]
            rect metal1 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
            rect mcon [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}]
            rect via1 [expr {$x - 0.13}] [expr {$low + 0.05}] [expr {$x + 0.13}] [expr {$high - 0.05}]
        }
        if {$net} {
            rect metal2 -12.8 $low 12.8 $high
            rect via2 -5.8 [expr {$low + 0.15}] 5.8 [expr {$high - 0.15}]
        } else {
            rect metal2 -19 $low 13.6 $high
            rect via2 -18.8 [expr {$low + 0.15}] -6.8 [expr {$high - 0.15}]

            # band to the guard ring
            rect metal1 -14.4 $low -13.95 $high
            rect via1 -14.305 [expr {$low + 0.05}] -14.045 [expr {$high - 0.05}]
        }
    }
}

# spines, and the guard ring metal joined across the shared ring
# Only capacitance is extracted, so the resistance of these spines is estimated by hand
# and kept in the level above.
rect metal1 -14.215 0.025 -13.985 [expr {$stack_top - 0.025}]
rect metal2 -19 -4 -14 $stack_top
rect via2 -18.8 -3.8 -14.2 [expr {$stack_top - 0.2}]
rect metal3 -19 -4 -6.6 $stack_top
rect metal4 -19 -4 -6.6 $stack_top
rect via3 -18.8 -0.5 -6.8 [expr {$stack_top - 0.2}]
rect metal5 -19 -4 -7.6 $stack_top
rect via4 -18.5 -0.5 -8.1 [expr {$stack_top - 0.5}]
rect metal2 14.6 0.5 15.3 [expr {$stack_top - 0.4}]
rect metal3 -6 0.5 6 [expr {$cap_y - 10.75}]
rect metal4 -6 0.5 6 [expr {$stack_top - 0.5}]
rect via3 -5.8 0.7 5.8 [expr {$stack_top - 0.7}]
rect metal5 -6 1.0 6 [expr {$stack_top - 0.5}]
rect via4 -5.5 1.5 5.5 [expr {$stack_top - 1.0}]

# gate and bias resistors
place sky130_fd_pr__res_high_po_0p35 16.5 18.65 l 30
place sky130_fd_pr__res_high_po_0p35 18.5 18.65 l 30
rect metal1 16.33 34.75 16.67 35.35
rect via1 16.37 34.92 16.63 35.18
rect metal2 14.6 34.75 16.75 35.35
rect metal1 18.33 33.8 18.67 34.4
rect via1 18.37 33.97 18.63 34.23
rect metal2 18.2 33.7 18.8 35.7
rect via2 18.36 35.1 18.64 35.38
rect metal3 3.5 34.9 18.85 35.6
foreach x {16.5 18.5} {
    rect metal1 [expr {$x - 0.17}] 2.0 [expr {$x + 0.17}] 2.6
    rect via1 [expr {$x - 0.13}] 2.17 [expr {$x + 0.13}] 2.43
    rect metal2 [expr {$x - 0.3}] -0.5 [expr {$x + 0.3}] 2.8
}

# capacitor, top plate taken up to the X bus
place sky130_fd_pr__cap_mim_m3_1 0 $cap_y w 21.7 l 21.7
rect metal4 -11.385 [expr {$cap_y + 10.55}] 9.925 [expr {$cap_y + 12.15}]

# TOP CELL
cellname create pt_capbank
load pt_capbank -silent

# bus lines, centres of the gate lines by bit
# X and VSS carry the whole bank current along the row, so each is tall and on two or three
# metals. Both are fed at the middle of the row, between the fourth and fifth loads, where
# the pins are.
set gate_lines {-55.0 -57.0 -59.0}
set vdd_line -52.75
set right_end 320
set vss_low -51
set x_low [expr {$cap_y + 11.65}]
set x_high [expr {$x_low + 60}]
rect metal3 -1.5 $vss_low $right_end -1
rect metal4 -1.5 $vss_low $right_end -1
rect metal5 -1.5 $vss_low $right_end -1
rect via3 -1.3 [expr {$vss_low + 0.2}] [expr {$right_end - 0.2}] -1.2
rect via4 -1 [expr {$vss_low + 0.5}] [expr {$right_end - 0.5}] -1.5
pin VSS metal5 137 $vss_low 157 -1
pin VDD metal3 -1.5 [expr {$vdd_line - 0.75}] $right_end [expr {$vdd_line + 0.75}]
foreach line $gate_lines {
    rect metal3 -1.5 [expr {$line - 0.5}] $right_end [expr {$line + 0.5}]
}
rect metal4 8 $x_low $right_end $x_high
rect metal5 8 $x_low $right_end $x_high
rect via4 8.5 [expr {$x_low + 0.5}] [expr {$right_end - 0.5}] [expr {$x_high - 0.5}]
pin X metal5 150 $x_low 170 $x_high

# bank cells 0, 1A-1B, 2A-2D
set column 0
foreach {bit node} {0 F0 1 F1A 1 F1B 2 F2A 2 F2B 2 F2C 2 F2D} {
    set x [expr {60 + 40 * $column}]
    getcell pt_capbank_unit child 0 0 parent ${x}um 0um
    select clear
    pin $node metal3 [expr {$x - 1}] 50 [expr {$x + 1}] 51

    set line [lindex $gate_lines $bit]
    rect metal2 [expr {$x + 16.2}] [expr {$line - 0.35}] [expr {$x + 16.8}] 0
    rect via2 [expr {$x + 16.36}] [expr {$line - 0.14}] [expr {$x + 16.64}] [expr {$line + 0.14}]
    rect metal2 [expr {$x + 18.2}] [expr {$vdd_line - 0.35}] [expr {$x + 18.8}] 0
    rect via2 [expr {$x + 18.36}] [expr {$vdd_line - 0.14}] [expr {$x + 18.64}] [expr {$vdd_line + 0.14}]
    incr column
}

# fixed capacitor, bottom plate to VSS
# Its strap is as wide as the gap to cell 0, because at code 7 it carries an eighth of the
# bank current.
place sky130_fd_pr__cap_mim_m3_1 20 $cap_y w 21.7 l 21.7
rect metal4 8.615 [expr {$cap_y + 10.55}] 29.925 $x_low
rect metal3 2 -4 41 [expr {$cap_y - 10.85}]
rect metal4 2 -4 41 $stack_top
rect via3 2.2 -0.5 40.8 [expr {$stack_top - 0.2}]

# CODE BUFFERS
# Two inverters a bit, P above N, each device with its own guard ring. The rows are placed
# relative to the N row centre.
set row -68.0
set vss_rail [expr {$row - 1.65}]
set vdd_rail [expr {$row + 5.3}]
rect metal1 -1.3 [expr {$vss_rail - 0.25}] 20 [expr {$vss_rail + 0.25}]
rect metal1 0.5 [expr {$vdd_rail - 0.2}] 20 [expr {$vdd_rail + 0.2}]
rect nwell 1.945 [expr {$row + 1.885}] 18.555 [expr {$row + 4.915}]

foreach bit {0 1 2} {
    set line [lindex $gate_lines $bit]
    set first [expr {3 + 6 * $bit}]
    set second [expr {$first + 2.5}]
    foreach x [list $first $second] {
        place sky130_fd_pr__nfet_01v8 $x $row w 0.42 l 0.15 viagl 100
        place sky130_fd_pr__pfet_01v8 $x [expr {$row + 3.4}] w 0.84 l 0.15 viagl 100
        rect metal1 [expr {$x - 0.145}] [expr {$row + 0.37}] [expr {$x + 0.145}] [expr {$row + 2.775}]
        rect metal1 [expr {$x + 0.105}] [expr {$row - 0.115}] [expr {$x + 0.72}] [expr {$row + 0.115}]
        rect metal1 [expr {$x + 0.48}] [expr {$row - 0.115}] [expr {$x + 0.72}] [expr {$row + 3.515}]
        rect metal1 [expr {$x + 0.105}] [expr {$row + 3.285}] [expr {$x + 0.72}] [expr {$row + 3.515}]
        rect metal1 [expr {$x - 0.905}] [expr {$row - 0.115}] [expr {$x - 0.105}] [expr {$row + 0.115}]
        rect metal1 [expr {$x - 0.905}] [expr {$row + 3.285}] [expr {$x - 0.105}] [expr {$row + 3.515}]
        rect metal1 [expr {$x - 0.905}] [expr {$vss_rail - 0.2}] [expr {$x - 0.675}] [expr {$row - 0.9}]
        rect metal1 [expr {$x - 0.905}] [expr {$row + 4.6}] [expr {$x - 0.675}] [expr {$vdd_rail + 0.2}]

        # the unused gate contacts are grown to the metal 1 minimum area
        rect metal1 [expr {$x - 0.145}] [expr {$row - 0.66}] [expr {$x + 0.145}] [expr {$row - 0.37}]
        rect metal1 [expr {$x - 0.145}] [expr {$row + 4.025}] [expr {$x + 0.145}] [expr {$row + 4.315}]
    }
    pin C$bit metal1 [expr {$first - 0.145}] [expr {$row + 1.0}] [expr {$first + 0.145}] [expr {$row + 1.3}]
    rect metal1 [expr {$first + 0.48}] [expr {$row + 1.45}] [expr {$second + 0.145}] [expr {$row + 1.7}]

    # output to a gate line
    rect metal1 [expr {$second + 0.44}] [expr {$row + 2.05}] [expr {$second + 0.76}] [expr {$row + 2.41}]
    rect via1 [expr {$second + 0.47}] [expr {$row + 2.1}] [expr {$second + 0.73}] [expr {$row + 2.36}]
    rect metal2 [expr {$second + 0.3}] [expr {$row + 2.05}] [expr {$second + 0.9}] [expr {$line + 0.35}]
    rect via2 [expr {$second + 0.46}] [expr {$line - 0.14}] [expr {$second + 0.74}] [expr {$line + 0.14}]
}

# supply stubs to the bus lines
rect metal2 -1.3 [expr {$vss_rail - 0.25}] -0.7 -1.5
rect via1 -1.13 [expr {$vss_rail - 0.13}] -0.87 [expr {$vss_rail + 0.13}]
rect via2 -1.14 -3.64 -0.86 -3.36
rect metal2 0.5 [expr {$vdd_rail - 0.2}] 1.1 [expr {$vdd_line + 0.35}]
rect via1 0.67 [expr {$vdd_rail - 0.13}] 0.93 [expr {$vdd_rail + 0.13}]
rect via2 0.66 [expr {$vdd_line - 0.14}] 0.94 [expr {$vdd_line + 0.14}]

# OUTPUT
select top cell
gds write pt_capbank.gds
quit -noprompt
