# ------------------------------------------------------------------
# komid8_array.tcl    types out the KOMID8 unit-source array
# ------------------------------------------------------------------
#
# usage: tclsh spice/komid8_array.tcl ?OUTPUT?

source [file join [file dirname [info script]] komid8_map.tcl]

set output [expr {$argc > 0 ? [lindex $argv 0] : "spice/komid8_array.spice"}]
set file [open $output w]
puts $file "* ------------------------------------------------------------------"
puts $file "* komid8_array.spice    KOMID8 array, typed out by komid8_array.tcl"
puts $file "* ------------------------------------------------------------------"
puts $file "* Generated file: edit spice/komid8_map.tcl or spice/komid8_array.tcl"
puts $file "* and rerun. Slice source $source and cascode $cascode,"
puts $file "* KOMID's slice. Segment nets C1 to C15 hold 32 slices each, bit net"
puts $file "* Bb holds 2^(b+1). The two core dummies have every terminal at VDD."
puts $file "* VSS is for the drawn array's substrate ring and bit-track shield,"
puts $file "* and holds the wire-load estimates until the array is drawn."
puts $file ""
puts $file ".subckt komid8_array VDD VSS VBP VCP [join $elements]"

for {set row 0} {$row < $rows} {incr row} {
    puts $file ""
    puts $file "* row $row"
    for {set column 0} {$column < $columns} {incr column} {
        set name r${row}c${column}
        set element $place($row,$column)
        if {$element eq "dummy"} {
            puts $file "XS$name VDD VDD VDD VDD sg13_hv_pmos $source"
            puts $file "XC$name VDD VDD VDD VDD sg13_hv_pmos $cascode"
        } else {
            puts $file "XS$name N$name VBP VDD VDD sg13_hv_pmos $source"
            puts $file "XC$name $element VCP N$name VDD sg13_hv_pmos $cascode"
        }
    }
}

# ------------------------------------------------------------------
# Estimated wire loads until drawn
# ------------------------------------------------------------------

# KOMID's extracted array holds 92.8 fF from its bit nets to wiring that
# follows VDD and 303.1 fF to its VSS shield for 126 slices, so each
# slice of an element brings 0.74 fF and 2.4 fF. The element net's
# share to VDD-following wiring is put on VDD, which moves the most.
set wire_vdd 0.74
set wire_vss 2.4

# KOMID's array holds 2.0 fF from VBP and 3.5 fF from VCP to VSS; the
# KOMID8 core is four times its area, with four times the line length
set wire_vbp 8
set wire_vcp 14

puts $file ""
puts $file "* estimated wire loads, from KOMID's extracted array"
puts $file "* each element net: $wire_vdd fF a slice to VDD-following wiring,"
puts $file "* $wire_vss fF a slice to the VSS shield under its tracks"
foreach element $elements {
    set slices [dict get $count $element]
    set to_vdd [format %.1f [expr {$slices * $wire_vdd}]]
    set to_vss [format %.1f [expr {$slices * $wire_vss}]]
    puts $file "XW${element}D $element VDD cparasitic c=${to_vdd}f"
    puts $file "XW${element}S $element VSS cparasitic c=${to_vss}f"
}
puts $file "* gate lines to VSS at four times KOMID's array, whose lines run over VDD"
puts $file "XWVBP VBP VSS cparasitic c=${wire_vbp}f"
puts $file "XWVCP VCP VSS cparasitic c=${wire_vcp}f"

puts $file ""
puts $file ".ends komid8_array"
close $file
