# Flat extraction with capacitance, parallel devices merged, for the whole-circuit benches.
# Run from build/layout with CELL set; writes CELL.spice with the schematic's ports.

set cell $env(CELL)
set root [file normalize [file join [file dirname [info script]] ..]]

# PORTS FROM THE SCHEMATIC
set ports {}
set schematic [open [file join $root spice $cell.spice]]
while {[gets $schematic line] >= 0} {
    if {[string match -nocase ".subckt $cell *" $line]} {
        set ports [lrange $line 2 end]
        break
    }
}
close $schematic
if {$ports eq {}} {
    puts stderr "no .subckt $cell in spice/$cell.spice"
    exit 1
}

# EXTRACTION
gds read $cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ${cell}_flat.spice

# Magic writes large areas with a scale suffix (as=2.07751k).
proc number {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set suffix [string tolower [string index $value end]]
    if {[dict exists $scale $suffix]} {
        return [expr {[string range $value 0 end-1] * [dict get $scale $suffix]}]
    }
    return $value
}

# NETLIST
# Magic gives the flattened cell no ports, so the schematic's port list heads the body. Devices
# with the same terminals and size are merged here rather than by Magic, whose merge keeps the
# first finger's junction areas: a merged device takes the mean areas, and mult as well as m, so
# the kit scales its mismatch as for that many fingers. MIM units of one size between the same
# plates are merged likewise, with mf for their mismatch.
set order {}
set plates {}
set flat [open ${cell}_flat.spice]
set out [open $cell.spice w]
puts $out "* $cell, extracted by layout/extract.tcl (generated, parallel devices merged)"
puts $out ".subckt $cell $ports"
while {[gets $flat line] >= 0} {
    if {[regexp -nocase {^\.(subckt|ends)} $line] || [regexp {^\*} $line] || $line eq ""} {
        continue
    }
    if {[regexp {^X\S* (\S+) (\S+) (sky130_fd_pr__cap_mim\S*) (.*)$} $line -> top bottom model sizes]} {
        set key [list $top $bottom $model [lsort $sizes]]
        if {![info exists units($key)]} {
            lappend plates $key
            set units($key) 0
        }
        incr units($key)
        continue
    }
    if {![regexp {^X\S* (\S+) (\S+) (\S+) (\S+) (\S+ ad=.*)$} $line -> drain gate source body rest]} {
        puts $out $line
        continue
    }
    set sizes {}
    set areas [dict create ad 0 as 0 pd 0 ps 0]
    foreach word [lrange $rest 1 end] {
        lassign [split $word =] name value
        if {[dict exists $areas $name]} {
            dict set areas $name [number $value]
        } else {
            lappend sizes $word
        }
    }
    set terminals [lsort [list $drain $source]]
    set key [list $terminals $gate $body [lindex $rest 0] $sizes]
    if {![info exists count($key)]} {
        lappend order $key
        set count($key) 0
        set total($key) [dict create ad 0 as 0 pd 0 ps 0]
    }
    incr count($key)

    # areas follow the net, since fingers alternate drain and source
    if {$drain eq [lindex $terminals 0]} {
        set first {ad pd}
        set second {as ps}
    } else {
        set first {as ps}
        set second {ad pd}
    }
    foreach to {ad pd as ps} from [concat $first $second] {
        dict set total($key) $to [expr {[dict get $total($key) $to] + [dict get $areas $from]}]
    }
}
set index 0
foreach key $order {
    lassign $key terminals gate body model sizes
    set n $count($key)
    set line "XM$index [lindex $terminals 0] $gate [lindex $terminals 1] $body $model"
    foreach name {ad as pd ps} {
        append line [format " %s=%.6g" $name [expr {[dict get $total($key) $name] / $n}]]
    }
    append line " [join $sizes]"
    if {$n > 1} {
        append line " m=$n mult=$n"
    }
    puts $out $line
    incr index
}
set index 0
foreach key $plates {
    lassign $key top bottom model sizes
    set n $units($key)
    set line "XC$index $top $bottom $model [join $sizes]"
    if {$n > 1} {
        append line " m=$n mf=$n"
    }
    puts $out $line
    incr index
}
puts $out ".ends $cell"
close $flat
close $out
quit -noprompt
