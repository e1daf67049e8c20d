# ------------------------------------------------------------------
# komid8_array.tcl    types out the KOMID8 unit-source array
# ------------------------------------------------------------------
#
# usage: tclsh spice/komid8_array.tcl ?OUTPUT?

source [file join [file dirname [info script]] komid8_map.tcl]

set output [expr {$argc > 0 ? [lindex $argv 0] : "spice/komid8_array.spice"}]
set file [open $output w]
puts $file "* ------------------------------------------------------------------"
puts $file "* komid8_array.spice    KOMID8 source array, typed out by komid8_array.tcl"
puts $file "* ------------------------------------------------------------------"
puts $file "* Generated file: edit spice/komid8_map.tcl or spice/komid8_array.tcl"
puts $file "* and rerun. Source devices $source alone, KOMID's slice"
puts $file "* source. Their cascodes sit beside the switches (komid8_cascode), so"
puts $file "* each element's drains join on a source net: S1 to S15 hold 32"
puts $file "* slices each, SBb holds 2^(b+1). The two core dummies have every"
puts $file "* terminal at VDD. VSS is for the drawn array's substrate ring, and"
puts $file "* holds the wire-load estimates until the array is drawn."

# source net of an element: C1 -> S1, B0 -> SB0
proc source_net {element} {
    return [string map {C S B SB} $element]
}

set nets {}
foreach element $elements {
    lappend nets [source_net $element]
}

puts $file ""
puts $file ".subckt komid8_array VDD VSS VBP [join $nets]"

for {set row 0} {$row < $rows} {incr row} {
    puts $file ""
    puts $file "* row $row"
    for {set column 0} {$column < $columns} {incr column} {
        set name r${row}c${column}
        set element $place($row,$column)
        if {$element eq "dummy"} {
            puts $file "XS$name VDD VDD VDD VDD sg13_hv_pmos $source"
        } else {
            puts $file "XS$name [source_net $element] VBP VDD VDD sg13_hv_pmos $source"
        }
    }
}

# ------------------------------------------------------------------
# Estimated wire loads until drawn
# ------------------------------------------------------------------

# KOMID's extracted array holds 396 fF of bit-net wiring for 126 slices,
# 3.1 fF a slice. A source net follows VDD, so its tracks run over VDD
# metal and beside VDD or other source nets, and all of that goes to
# VDD. Only the crossing of the substrate ring at the array's edge and
# the fringe to the VSS ring beside the last column are left to VSS.
set wire_vdd 3.1
set wire_vss 1.0

# KOMID's array holds 2.0 fF from VBP to VSS; the KOMID8 core is four
# times its area, with four times the line length
set wire_vbp 8

puts $file ""
puts $file "* estimated wire loads, from KOMID's extracted array"
puts $file "* each source net: $wire_vdd fF a slice to VDD, $wire_vss fF to VSS at the ring"
foreach element $elements {
    set net [source_net $element]
    set slices [dict get $count $element]
    set to_vdd [format %.1f [expr {$slices * $wire_vdd}]]
    puts $file "XW${net}D $net VDD cparasitic c=${to_vdd}f"
    puts $file "XW${net}S $net VSS cparasitic c=${wire_vss}f"
}
puts $file "* gate line to VSS at four times KOMID's array, whose line runs over VDD"
puts $file "XWVBP VBP VSS cparasitic c=${wire_vbp}f"

puts $file ""
puts $file ".ends komid8_array"
close $file
