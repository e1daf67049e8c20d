# ------------------------------------------------------------------
# komid_array.tcl    types out the unit-source array netlist
# ------------------------------------------------------------------
#
# usage: tclsh spice/komid_array.tcl ?OUTPUT?

source [file join [file dirname [info script]] komid_map.tcl]

set output [expr {$argc > 0 ? [lindex $argv 0] : "spice/komid_array.spice"}]
set file [open $output w]
puts $file "* ------------------------------------------------------------------"
puts $file "* komid_array.spice    unit-source array, typed out by komid_array.tcl"
puts $file "* ------------------------------------------------------------------"
puts $file "* Generated file: edit spice/komid_array.tcl and rerun it."
puts $file "* Slice source $source for 1 % matching, cascode $cascode"
puts $file "* near minimum for a small drain junction. The two core dummies have"
puts $file "* every terminal at VDD. The layout's ring of dummies is shorted the"
puts $file "* same way and is not listed here. VSS reaches only the layout's"
puts $file "* substrate ring and bit-track shield."
puts $file ""
puts $file ".subckt komid_array VDD VSS VBP VCP C0 C1 C2 C3 C4 C5"

for {set row 0} {$row < $rows} {incr row} {
    puts $file ""
    puts $file "* row $row"
    for {set column 0} {$column < $columns} {incr column} {
        set name r${row}c${column}
        set bit $place($row,$column)
        if {$bit eq "dummy"} {
            puts $file "XS$name VDD VDD VDD VDD sg13_hv_pmos $source"
            puts $file "XC$name VDD VDD VDD VDD sg13_hv_pmos $cascode"
        } else {
            puts $file "XS$name N$name VBP VDD VDD sg13_hv_pmos $source"
            puts $file "XC$name C$bit VCP N$name VDD sg13_hv_pmos $cascode"
        }
    }
}

puts $file ""
puts $file ".ends komid_array"
close $file
