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
puts $file "* VSS is for the drawn array's substrate ring and bit-track shield."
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

puts $file ""
puts $file ".ends komid8_array"
close $file
