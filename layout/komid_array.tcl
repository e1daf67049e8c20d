# ------------------------------------------------------------------
# komid_array.tcl    draws the unit-source array in Magic
# ------------------------------------------------------------------
#
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#        layout/komid_array.tcl    (from the project root; writes build/layout/komid_array.gds)

source [file join [file dirname [info script]] .. spice komid_map.tcl]
source [file join [file dirname [info script]] draw.tcl]

set output build/layout/komid_array.gds

# ------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------

# slice pitch; the core sits inside one ring of dummy slices
set pitch_x      12.5
set pitch_y      6.0
set grid_columns [expr {$columns + 2}]
set grid_rows    [expr {$rows + 2}]

# Height of the drain strap (metal 2) about the gates, kept below the
# internal node's metal 1 (draw.tcl) to keep each bit off its own
# slices' nodes
set drain_y      -0.35

# metal-4 tracks over a slice column
set vcp_track    {0.5 1.4}
set vdd_cascode  {1.75 2.05}
set guard_left   {2.4 2.7}
set bit_left     3.05
set bit_pitch    0.55
set bit_width    0.2
set guard_right  {6.35 6.6}
set vdd_left     {6.95 7.45}
set vbp_track    {9.6 11.4}
set vdd_right    {11.8 12.3}

# Bits by track, left to right. The two short bits take the outer
# places, next to the VSS guards.
set bit_order    {0 2 4 5 3 1}

# Metal-3 shield under the bit tracks, VSS. It stops short of the
# source gate, which the VDD plate covers instead.
set shield       {2.35 6.7}

# metal-3 VDD plate under VBP, between the two VDD lines
set vdd_plate    {6.95 12.3}

# n-well, substrate ring and the metal-5 buses
set well_margin  0.5
set ring_gap     1.5
set ring_width   0.3
set bit_bus_y    56.0
set bus_pitch    0.8
set bus_width    0.4
set vcp_bus      {1.0 2.0}
set vbp_bus      {3.4 4.4}

# VDD on top metal 1, a bus along the bottom edge and a strap over
# each column's VBP line, with a metal-5 strap under each. The straps
# stop 5 um short of the bit buses, which keeps bit 0's bus off VDD.
set vdd_bus      {-1.5 5.5}
set strap        {7.3 11.95}
set strap_bottom 4.9
set strap_top    51.0
set line_top     54.5

# centre of a bit's metal-4 track in a column
proc bit_x {bit} {
    global bit_left bit_pitch bit_width bit_order
    set track [lsearch $bit_order $bit]
    return [expr {$bit_left + $track * $bit_pitch + $bit_width / 2.0}]
}

# ------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------

slice_devices

load komid_array -force
units microns
box values 0 0 0 0

# ------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------

# grid row 0 is the bottom ring; map row 0 is the top core row
proc site {grid_row grid_column} {
    global place rows columns
    set row [expr {$rows - $grid_row}]
    set column [expr {$grid_column - 1}]
    if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
        return ring
    }
    return $place($row,$column)
}

# bit of each live slice's drain, and the lowest drain of each bit in
# each column, for the vias and the track ends
array set drain_bit {}
array set lowest {}

for {set grid_row 0} {$grid_row < $grid_rows} {incr grid_row} {
    for {set grid_column 0} {$grid_column < $grid_columns} {incr grid_column} {
        set x0 [expr {$grid_column * $pitch_x}]
        set y0 [expr {$grid_row * $pitch_y}]
        set bit [site $grid_row $grid_column]

        if {$bit eq "ring" || $bit eq "dummy"} {
            dummy_slice $x0 $y0
            continue
        }

        slice $x0 $y0
        set yg [expr {$y0 + $slice_gate_y}]
        set xc [expr {$x0 + $slice_cascode_x}]

        # cascode gate up to VCP, source gate up to VBP; the VCP stack
        # sits above the gate via to clear the drain's metal 2
        stack $xc [expr {$yg + 0.97}] 2 4
        stack [expr {$x0 + ([lindex $vbp_track 0] + [lindex $vbp_track 1]) / 2.0}] [expr {$yg + 2.22}] 2 4

        # cascode drain along metal 2 to its bit track, where the via
        # is placed with the shield's hole
        set xb [expr {$x0 + [bit_x $bit]}]
        set yd [expr {$yg + $drain_y}]
        rect m2 [expr {$xc - 0.54}] [expr {$yd - 0.15}] [expr {$xb + 0.2}] [expr {$yd + 0.15}]
        set drain_bit($grid_row,$grid_column) $bit
        set key $grid_column,$bit
        if {![info exists lowest($key)] || $yg < $lowest($key)} {
            set lowest($key) $yg
        }
    }
}

# ------------------------------------------------------------------
# N-well and its tap strips
# ------------------------------------------------------------------

set width  [expr {$grid_columns * $pitch_x}]
set height [expr {$grid_rows * $pitch_y}]
rect nwell -$well_margin -$well_margin [expr {$width + $well_margin}] $height

for {set grid_row 0} {$grid_row < $grid_rows} {incr grid_row} {
    set y0 [expr {$grid_row * $pitch_y}]
    rect hvnsd 0.23 [expr {$y0 + 0.13}] [expr {$width - 0.23}] [expr {$y0 + 0.47}]
    rect m1    0.25 [expr {$y0 + 0.1}]  [expr {$width - 0.25}] [expr {$y0 + 0.5}]
    rect hvnsc 0.3  [expr {$y0 + 0.2}]  [expr {$width - 0.3}]  [expr {$y0 + 0.4}]
}

# ------------------------------------------------------------------
# Tracks over the core columns
# ------------------------------------------------------------------

set core_top [expr {($rows + 1) * $pitch_y}]

# Metal-3 VDD under the gate buses, out to the substrate ring, which
# keeps the buses' fringe field off the substrate (VSS). VCP takes the
# outer place because VBP is the more sensitive line.
set bus_left  [expr {$pitch_x - 0.5}]
set bus_right [expr {$width - $pitch_x + 0.5}]
rect m3 1.0 -2.3 [expr {$width - 1.0}] [expr {[lindex $vbp_bus 1] + 0.4}]

for {set grid_column 1} {$grid_column <= $columns} {incr grid_column} {
    set x0 [expr {$grid_column * $pitch_x}]

    # plates first, every via of the column after them
    lassign $vdd_plate left right
    rect m3 [expr {$x0 + $left}] 0.05 [expr {$x0 + $right}] $line_top
    lassign $shield left right
    rect m3 [expr {$x0 + $left}] [expr {$pitch_y + 1.0}] [expr {$x0 + $right}] $bit_bus_y

    # VBP stacks through holes in the VDD plate
    set xp [expr {$x0 + ([lindex $vbp_track 0] + [lindex $vbp_track 1]) / 2.0}]
    for {set grid_row 1} {$grid_row <= $rows} {incr grid_row} {
        if {![info exists drain_bit($grid_row,$grid_column)]} continue
        stack_in_hole $xp [expr {$grid_row * $pitch_y + $slice_gate_y + 2.22}] 2
    }

    # drain vias through holes in the shield
    for {set grid_row 1} {$grid_row <= $rows} {incr grid_row} {
        if {![info exists drain_bit($grid_row,$grid_column)]} continue
        set bit $drain_bit($grid_row,$grid_column)
        set xb [expr {$x0 + [bit_x $bit]}]
        stack_in_hole $xb [expr {$grid_row * $pitch_y + $slice_gate_y + $drain_y}] 2
    }

    # VDD lines on both sides of VBP, joined over its end. Each is tied
    # to the plate below and the strap above along its whole length.
    foreach line [list $vdd_left $vdd_right] {
        lassign $line left right
        rect m4 [expr {$x0 + $left}] 0.05 [expr {$x0 + $right}] $line_top
        rect via3 [expr {$x0 + $left + 0.1}] 0.15 [expr {$x0 + $right - 0.1}] [expr {$line_top - 0.1}]
        rect via4 [expr {$x0 + $left + 0.1}] [expr {$strap_bottom + 0.1}] \
            [expr {$x0 + $right - 0.1}] [expr {$strap_top - 0.1}]
    }
    rect m4 [expr {$x0 + [lindex $vdd_left 0]}] [expr {$core_top + 0.05}] \
        [expr {$x0 + [lindex $vdd_right 1]}] $line_top

    # plate to every tap strip below the bit buses
    for {set grid_row 0} {$grid_row <= $rows} {incr grid_row} {
        for {set x [expr {$x0 + 7.2}]} {$x < $x0 + 12.1} {set x [expr {$x + 0.8}]} {
            stack $x [expr {$grid_row * $pitch_y + 0.3}] 1 3
        }
    }

    # metal-5 and top-metal straps over VBP
    lassign $vdd_plate left right
    rect m5 [expr {$x0 + $left}] $strap_bottom [expr {$x0 + $right}] $strap_top
    lassign $strap left right
    rect m6 [expr {$x0 + $left}] [lindex $vdd_bus 0] [expr {$x0 + $right}] $strap_top
    rect via5 [expr {$x0 + $left + 0.35}] [expr {$strap_bottom + 0.35}] \
        [expr {$x0 + $right - 0.35}] [expr {$strap_top - 0.35}]

    # VDD line between VCP and the left guard, tied to every tap strip
    lassign $vdd_cascode left right
    rect m4 [expr {$x0 + $left}] 0.05 [expr {$x0 + $right}] $core_top
    rect m3 [expr {$x0 + $left}] 0.05 [expr {$x0 + $right}] $core_top
    for {set grid_row 0} {$grid_row <= $rows} {incr grid_row} {
        stack [expr {$x0 + ($left + $right) / 2.0}] [expr {$grid_row * $pitch_y + 0.3}] 1 4
    }

    # gate lines from their buses in the bottom ring row
    lassign $vcp_track left right
    rect m4 [expr {$x0 + $left}] [lindex $vcp_bus 0] [expr {$x0 + $right}] [expr {$core_top - 1.5}]
    via via4 [expr {$x0 + ($left + $right) / 2.0}] [expr {([lindex $vcp_bus 0] + [lindex $vcp_bus 1]) / 2.0}]
    lassign $vbp_track left right
    rect m4 [expr {$x0 + $left}] [lindex $vbp_bus 0] [expr {$x0 + $right}] [expr {$core_top - 0.2}]
    via via4 [expr {$x0 + ($left + $right) / 2.0}] [expr {([lindex $vbp_bus 0] + [lindex $vbp_bus 1]) / 2.0}]

    # VSS guards beside the outer bit tracks, tied to the shield
    foreach line [list $guard_left $guard_right] {
        lassign $line left right
        rect m4 [expr {$x0 + $left}] [expr {$pitch_y + 1.0}] [expr {$x0 + $right}] [expr {$bit_bus_y - 0.2}]
        for {set grid_row 1} {$grid_row <= $rows} {incr grid_row} {
            via via3 [expr {$x0 + ($left + $right) / 2.0}] [expr {$grid_row * $pitch_y + 5.2}]
        }
    }

    # bit tracks from the lowest drain up to their buses
    for {set bit 0} {$bit < 6} {incr bit} {
        if {![info exists lowest($grid_column,$bit)]} continue
        set xb [expr {$x0 + [bit_x $bit]}]
        set yb [expr {$bit_bus_y + $bit * $bus_pitch}]
        rect m4 [expr {$xb - $bit_width / 2.0}] [expr {$lowest($grid_column,$bit) + $drain_y - 0.2}] \
            [expr {$xb + $bit_width / 2.0}] [expr {$yb + $bus_width}]
        via via4 $xb [expr {$yb + $bus_width / 2.0}]
    }
}

# ------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------

for {set bit 0} {$bit < 6} {incr bit} {
    set yb [expr {$bit_bus_y + $bit * $bus_pitch}]
    rect m5 $bus_left $yb $bus_right [expr {$yb + $bus_width}]
    box values ${bus_left}um ${yb}um [expr {$bus_left + 0.4}]um [expr {$yb + $bus_width}]um
    label C$bit FreeSans 0.2um 0 0 0 c m5
}

foreach {name span} [list VBP $vbp_bus VCP $vcp_bus] {
    lassign $span bottom top
    rect m5 $bus_left $bottom $bus_right $top
    box values ${bus_left}um ${bottom}um [expr {$bus_left + 0.4}]um ${top}um
    label $name FreeSans 0.2um 0 0 0 c m5
}

# ------------------------------------------------------------------
# Substrate ring and shield plate, VSS
# ------------------------------------------------------------------

set ring_low_x  [expr {-$well_margin - $ring_gap - $ring_width}]
set ring_high_x [expr {$width + $well_margin + $ring_gap}]
set ring_low_y  [expr {-$well_margin - $ring_gap - $ring_width}]
set ring_high_y [expr {$height + $ring_gap}]
set ring_sides [list \
    $ring_low_x  $ring_low_y  [expr {$ring_high_x + $ring_width}] [expr {$ring_low_y + $ring_width}] \
    $ring_low_x  $ring_high_y [expr {$ring_high_x + $ring_width}] [expr {$ring_high_y + $ring_width}] \
    $ring_low_x  $ring_low_y  [expr {$ring_low_x + $ring_width}]  [expr {$ring_high_y + $ring_width}] \
    $ring_high_x $ring_low_y  [expr {$ring_high_x + $ring_width}] [expr {$ring_high_y + $ring_width}]]

# diffusion and metal first, so that the contacts paint over their overlaps
foreach {x1 y1 x2 y2} $ring_sides {
    rect hvpsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1    [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}
foreach {x1 y1 x2 y2} $ring_sides {
    rect hvpsc $x1 $y1 $x2 $y2
}

# plate under the bit buses, down to the ring's top side
set ring_mid [expr {$ring_high_y + $ring_width / 2.0}]
rect m3 $bus_left [expr {$bit_bus_y - 0.25}] $bus_right [expr {$ring_mid + 0.2}]
for {set x [expr {$pitch_x + 1.0}]} {$x < $bus_right} {set x [expr {$x + $pitch_x}]} {
    stack $x $ring_mid 1 3
}

box values ${ring_low_x}um ${ring_low_y}um [expr {$ring_low_x + 0.3}]um [expr {$ring_low_y + 0.3}]um
label VSS FreeSans 0.2um 0 0 0 c m1

# ------------------------------------------------------------------
# VDD bus on top metal 1, a pin at each end
# ------------------------------------------------------------------

set bus_low_x  [expr {$ring_low_x - 0.05}]
set bus_high_x [expr {$ring_high_x + $ring_width + 0.05}]
lassign $vdd_bus bottom top
rect m6 $bus_low_x $bottom $bus_high_x $top

# metal-5 VDD between the VCP bus and the array's edge
rect m5   1.0  -1.2  [expr {$width - 1.0}]  0.5
rect via5 1.35 -0.85 [expr {$width - 1.35}] 0.15
foreach x [list $bus_low_x [expr {$bus_high_x - 1.0}]] {
    box values ${x}um ${bottom}um [expr {$x + 1.0}]um ${top}um
    label VDD FreeSans 0.2um 0 0 0 c m6
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
port makeall
file mkdir [file dirname $output]
gds write $output
quit -noprompt
