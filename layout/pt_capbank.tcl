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
# One MIM from X to the floating node F, switched to VSS by ten devices of 34 fingers.
# The stack is centred on x = 0 with its lowest guard ring at y = 0. Both cells are created
# empty before loading, so that a .mag left in the build folder is never read back.
cellname create pt_capbank_unit
load pt_capbank_unit -silent

# The generator calls the odd stripes sources. Their metal 1 covers only the top 40 % and
# that of the even stripes the bottom 40 %, which takes about 15 fF a device off F to VSS.
set pitch 0.79
for {set j 0} {$j < 10} {incr j} {
    set y [expr {3.465 + 6.93 * $j}]
    place sky130_fd_pr__nfet_g5v0d10v5 0 $y w 5 l 0.5 nf 34 viasrc -40 viadrn +40 viagl 100

    # gate bars to the gate spine
    foreach side {1 -1} {
        set bar [expr {$y + $side * 2.775}]
        rect metal1 -13.265 [expr {$bar - 0.115}] 15.35 [expr {$bar + 0.115}]
        rect metal1 14.55 [expr {$bar - 0.16}] 15.35 [expr {$bar + 0.16}]
        rect via1 14.82 [expr {$bar - 0.13}] 15.08 [expr {$bar + 0.13}]
    }

    # odd stripes are F, even stripes VSS
    for {set k 0} {$k <= 34} {incr k} {
        set x [expr {($k - 17) * $pitch}]
        if {$k % 2} {set low [expr {$y + 0.3}]} else {set low [expr {$y - 2.3}]}
        rect metal1 [expr {$x - 0.145}] $low [expr {$x + 0.145}] [expr {$low + 2.0}]
        rect via1 [expr {$x - 0.13}] [expr {$low + 0.05}] [expr {$x + 0.13}] [expr {$low + 1.95}]
    }
    rect metal2 -12.8 [expr {$y + 0.3}] 12.8 [expr {$y + 2.3}]
    rect via2 -5.8 [expr {$y + 0.45}] 5.8 [expr {$y + 2.15}]
    rect metal2 -19 [expr {$y - 2.3}] 13.6 [expr {$y - 0.3}]
    rect via2 -18.8 [expr {$y - 2.15}] -6.8 [expr {$y - 0.45}]

    # source bar to the guard ring
    rect metal1 -14.4 [expr {$y - 2.3}] -13.95 [expr {$y - 0.3}]
    rect via1 -14.305 [expr {$y - 2.25}] -14.045 [expr {$y - 0.35}]
}

# spines, and the guard ring metal joined across the shared rings
# The F spine and the VSS plates beside it are wide because the bank current runs the
# length of the stack. Only capacitance is extracted, so their resistance is estimated
# by hand in the level above.
rect metal1 -14.215 0.025 -13.985 69.275
rect metal2 -19 -4 -14 69.3
rect via2 -18.8 -3.8 -14.2 69.1
rect metal3 -19 -4 -6.6 69.3
rect metal4 -19 -4 -6.6 69.3
rect via3 -18.8 -0.5 -6.8 69.1
rect metal2 14.6 0.5 15.3 68.9
rect metal3 -6 3.765 6 71.6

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
place sky130_fd_pr__cap_mim_m3_1 0 82.35 w 21.7 l 21.7
rect metal4 -11.385 92.9 9.925 94.5

# TOP CELL
cellname create pt_capbank
load pt_capbank -silent

# bus lines, centres of the gate lines by bit
# X and VSS carry the whole bank current along the row, so each is wide and on two metals.
set gate_lines {-17.0 -19.0 -21.0}
set vdd_line -14.75
set right_end 320
pin VSS metal3 -1.5 -13 $right_end -1
rect metal4 -1.5 -13 $right_end -1
rect via3 -1.3 -12.8 [expr {$right_end - 0.2}] -1.2
pin VDD metal3 -1.5 [expr {$vdd_line - 0.75}] $right_end [expr {$vdd_line + 0.75}]
foreach line $gate_lines {
    rect metal3 -1.5 [expr {$line - 0.5}] $right_end [expr {$line + 0.5}]
}
pin X metal4 8 94 $right_end 110
rect metal5 8 94 $right_end 110
rect via4 8.5 94.5 [expr {$right_end - 0.5}] 109.5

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
place sky130_fd_pr__cap_mim_m3_1 20 82.35 w 21.7 l 21.7
rect metal4 8.615 92.9 29.925 94.5
rect metal3 10 -4 30 71.5

# CODE BUFFERS
# Two inverters a bit, P above N, each device with its own guard ring. The rows are placed
# relative to the N row centre.
set row -30.0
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
