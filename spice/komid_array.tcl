# ------------------------------------------------------------------
# komid_array.tcl    types out the unit-source array netlist
# ------------------------------------------------------------------
#
# usage: tclsh spice/komid_array.tcl ?OUTPUT?

set rows     8
set columns  16
set source   "w=4u l=4u ng=1"
set cascode  "w=1u l=0.5u ng=1"

# site of the upper half to bit; the lower half is its 180 degree image
proc site_bit {row column} {
    if {($row + $column) % 2 == 0} { return 5 }
    if {$row % 2 == 0}             { return 4 }
    if {$row == 1}                 { return 3 }
    switch -- $column {
        0 - 4 - 8 - 12 { return 2 }
        2 - 10         { return 1 }
        6              { return 0 }
        default        { return dummy }
    }
}

# placement map of the core
set count [dict create]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row < $rows / 2} {
            set bit [site_bit $row $column]
        } else {
            set bit [site_bit [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
        }
        set place($row,$column) $bit
        dict incr count $bit
    }
}

# counts must follow the binary weights
for {set bit 0} {$bit < 6} {incr bit} {
    if {[dict get $count $bit] != 2 ** ($bit + 1)} {
        error "bit $bit holds [dict get $count $bit] slices"
    }
}

set output [expr {$argc > 0 ? [lindex $argv 0] : "spice/komid_array.spice"}]
set file [open $output w]
puts $file "* ------------------------------------------------------------------"
puts $file "* komid_array.spice    unit-source array, typed out by komid_array.tcl"
puts $file "* ------------------------------------------------------------------"
puts $file "* Generated file: edit spice/komid_array.tcl and rerun it."
puts $file "* Slice source $source for 1 % matching, cascode $cascode"
puts $file "* near minimum for a small drain junction. The two core dummies have"
puts $file "* every terminal at VDD. The layout's ring of dummies is shorted the"
puts $file "* same way and is not listed here."
puts $file ""
puts $file ".subckt komid_array VDD VBP VCP C0 C1 C2 C3 C4 C5"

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
