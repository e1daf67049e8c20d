# ------------------------------------------------------------------
# komid8_map.tcl    placement maps of the KOMID8 array and master
# ------------------------------------------------------------------

# slice source and pitch, as KOMID's
set source   "w=4u l=4u ng=1"
set pitch_x  12.5
set pitch_y  6.0

# ------------------------------------------------------------------
# Array core, 32 rows of 16 slices
# ------------------------------------------------------------------

# The lower half is the 180 degree image of the upper half, so every
# element's centroid is the array's centre. The upper half's sites are
# dealt out ring by ring from the centre, sixteen a ring, in snake
# order over the 15 segments and the binary group, so that each
# segment's mean square radius is the same to within one ring.

set rows     32
set columns  16
set elements {C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 B0 B1 B2 B3}

proc radius2 {row column rows columns} {
    set dx [expr {($column - ($columns - 1) / 2.0) * $::pitch_x}]
    set dy [expr {($row - ($rows - 1) / 2.0) * $::pitch_y}]
    expr {$dx * $dx + $dy * $dy}
}

# upper sites, innermost first; ties broken by row, then column
set sites {}
for {set row 0} {$row < $rows / 2} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend sites [list [radius2 $row $column $rows $columns] $row $column]
    }
}
set sites [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $sites]]]

# deal rings of 16 to the segments, member 0 being the binary group
set members {}
for {set member 0} {$member < 16} {incr member} {
    lappend members $member
}
set group {}
for {set ring 0} {$ring < 16} {incr ring} {
    set order [expr {$ring % 2 ? [lreverse $members] : $members}]
    foreach member $order site [lrange $sites [expr {$ring * 16}] [expr {$ring * 16 + 15}]] {
        lassign $site radius row column
        if {$member == 0} {
            lappend group [list $row $column]
        } else {
            set place($row,$column) C$member
        }
    }
}

# binary group's 16 sites by rank of radius; each bit's mean rank is
# the group's own, 7.5, and B0 takes rank 5 with the core dummy at 10
set ranks {B3 B2 B1 B3 B3 B0 B2 B3 B3 B2 dummy B3 B3 B2 B1 B3}
foreach site $group element $ranks {
    lassign $site row column
    set place($row,$column) $element
}

# lower half, the image of the upper
for {set row [expr {$rows / 2}]} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set place($row,$column) $place([expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}])
    }
}

# counts must follow the weights
set count [dict create]
foreach key [array names place] {
    dict incr count $place($key)
}
foreach element $elements {
    set expected [expr {[string index $element 0] eq "C" ? 32 : 2 ** ([string range $element 1 end] + 1)}]
    if {[dict get $count $element] != $expected} {
        error "$element holds [dict get $count $element] slices, not $expected"
    }
}

# ------------------------------------------------------------------
# Master core, 8 rows of 10 slices
# ------------------------------------------------------------------

# Two fixed slices a column, placed on a diagonal lattice in the upper
# half and mirrored through the centre, so the fixed and the switched
# slices share one centroid.

set master_rows    8
set master_columns 10

for {set row 0} {$row < $master_rows / 2} {incr row} {
    for {set column 0} {$column < $master_columns} {incr column} {
        set kind [expr {($row + 2 * $column) % 4 == 0 ? "fixed" : "switched"}]
        set master($row,$column) $kind
        set master([expr {$master_rows - 1 - $row}],[expr {$master_columns - 1 - $column}]) $kind
    }
}

set fixed 0
foreach key [array names master] {
    if {$master($key) eq "fixed"} {
        incr fixed
    }
}
if {$fixed != 20} {
    error "master holds $fixed fixed slices, not 20"
}
