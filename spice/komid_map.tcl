# ------------------------------------------------------------------
# komid_map.tcl    placement map of the unit-source array core
# ------------------------------------------------------------------
#
# Sourced by spice/komid_array.tcl and layout/komid_array.tcl. It sets
# rows, columns, the two slice sizes and place(ROW,COLUMN), which holds
# a bit number or "dummy".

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

# map of the core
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
