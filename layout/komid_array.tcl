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

# gate centres in a slice, cascode left of its source, and the
# heights of the drain strap (metal 2) and the internal node (metal 1)
# about them, kept apart to keep each bit off its own slices' nodes
set cascode_x    1.1
set source_x     9.1
set gate_y       3.2
set drain_y      -0.35
set node_y       0.25

# metal-4 tracks over a slice column
set vcp_track    {0.6 1.6}
set vdd_left     {2.0 2.4}
set bit_left     2.9
set bit_pitch    0.7
set bit_width    0.25
set vdd_right    {7.15 7.55}
set vbp_track    {9.6 11.4}

# Bits by track, left to right. The two short bits take the places
# beside the VDD lines, which keeps the long bits' coupling to VDD low.
set bit_order    {0 2 4 5 3 1}

# Metal-3 shield under the bit tracks. It stops short of the source
# gate, which would otherwise couple VBP to VSS.
set shield       {2.7 6.85}

# n-well, substrate ring and the metal-5 buses
set well_margin  0.5
set ring_gap     1.5
set ring_width   0.3
set bit_bus_y    55.0
set bus_pitch    0.8
set bus_width    0.4
set vbp_bus      {1.0 2.0}
set vdd_bus      {2.5 2.9}
set vcp_bus      {3.4 4.4}

# centre of a bit's metal-4 track in a column
proc bit_x {bit} {
    global bit_left bit_pitch bit_width bit_order
    set track [lsearch $bit_order $bit]
    return [expr {$bit_left + $track * $bit_pitch + $bit_width / 2.0}]
}

# ------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------

# A live device keeps its upper gate contact with its via. A tied
# device has its lower gate contact and no vias, so every terminal
# drops to the tap strip in metal 1. The tied source keeps its upper
# contact too, which is long enough for the metal-1 area rule.
set devices {
    komid_source       {w 4 l 4   topc 1 botc 0 viasrc 0 viadrn 0}
    komid_cascode      {w 1 l 0.5 topc 1 botc 0 viasrc 0}
    komid_source_tie   {w 4 l 4   topc 1 botc 1 viasrc 0 viadrn 0 viagate 0}
    komid_cascode_tie  {w 1 l 0.5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
}

foreach {name parameters} $devices {
    device $name $parameters
}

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
        set yg [expr {$y0 + $gate_y}]
        set xc [expr {$x0 + $cascode_x}]
        set xs [expr {$x0 + $source_x}]

        # drain of the source to source of the cascode
        set yn [expr {$yg + $node_y}]
        rect m1 [expr {$xc + 0.29}] [expr {$yn - 0.15}] [expr {$xs - 2.04}] [expr {$yn + 0.15}]

        # source to the tap strip
        rect m1 [expr {$xs + 2.04}] [expr {$y0 + 0.3}] [expr {$xs + 2.34}] [expr {$y0 + 1.3}]

        if {$bit eq "ring" || $bit eq "dummy"} {
            place komid_source_tie  $xs $yg
            place komid_cascode_tie $xc $yg

            # every terminal to the tap strip
            rect m1 [expr {$xc - 0.59}] [expr {$y0 + 0.3}] [expr {$xc - 0.29}] [expr {$yg - 0.35}]
            rect m1 [expr {$xc - 0.59}] [expr {$y0 + 0.3}] [expr {$xc + 0.215}] [expr {$yg - 0.615}]
            rect m1 [expr {$x0 + 2.6}]  [expr {$y0 + 0.3}] [expr {$x0 + 2.9}]  [expr {$yn - 0.15}]
            rect m1 [expr {$xs - 1.94}] [expr {$y0 + 0.3}] [expr {$xs + 2.34}] [expr {$yg - 2.115}]
            continue
        }

        place komid_source  $xs $yg
        place komid_cascode $xc $yg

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

for {set grid_column 1} {$grid_column <= $columns} {incr grid_column} {
    set x0 [expr {$grid_column * $pitch_x}]

    # VDD guard lines, tied to every tap strip below the bit buses. Each
    # has a metal-3 copy, which takes the VBP line's fringe field: without
    # it Magic puts 30 fF of VBP on the shield (VSS), three times the
    # path-2 budget.
    foreach line [list $vdd_left $vdd_right] {
        lassign $line left right
        rect m4 [expr {$x0 + $left}] 0.05 [expr {$x0 + $right}] $core_top
        rect m3 [expr {$x0 + $left}] 0.05 [expr {$x0 + $right}] $core_top
        set xv [expr {$x0 + ($left + $right) / 2.0}]
        for {set grid_row 0} {$grid_row <= $rows} {incr grid_row} {
            stack $xv [expr {$grid_row * $pitch_y + 0.3}] 1 4
        }
        via via4 $xv [expr {[lindex $vdd_bus 0] + 0.2}]
    }

    # gate lines from their buses in the bottom ring row
    lassign $vcp_track left right
    rect m4 [expr {$x0 + $left}] [lindex $vcp_bus 0] [expr {$x0 + $right}] [expr {$core_top - 1.5}]
    via via4 [expr {$x0 + ($left + $right) / 2.0}] [expr {([lindex $vcp_bus 0] + [lindex $vcp_bus 1]) / 2.0}]
    lassign $vbp_track left right
    rect m4 [expr {$x0 + $left}] [lindex $vbp_bus 0] [expr {$x0 + $right}] [expr {$core_top - 0.2}]
    via via4 [expr {$x0 + ($left + $right) / 2.0}] [expr {([lindex $vbp_bus 0] + [lindex $vbp_bus 1]) / 2.0}]

    # Shield, with a hole round each drain via. Erasing the hole also
    # takes the via's pads, so the via is drawn after it.
    lassign $shield left right
    rect m3 [expr {$x0 + $left}] [expr {$pitch_y + 1.0}] [expr {$x0 + $right}] $bit_bus_y
    for {set grid_row 1} {$grid_row <= $rows} {incr grid_row} {
        if {![info exists drain_bit($grid_row,$grid_column)]} continue
        set bit $drain_bit($grid_row,$grid_column)
        set xb [expr {$x0 + [bit_x $bit]}]
        set yd [expr {$grid_row * $pitch_y + $gate_y + $drain_y}]
        box values [expr {$xb - 0.5}]um [expr {$yd - 0.5}]um [expr {$xb + 0.5}]um [expr {$yd + 0.5}]um
        erase m3
        stack $xb $yd 2 4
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

set bus_left  [expr {$pitch_x - 0.5}]
set bus_right [expr {$width - $pitch_x + 0.5}]

for {set bit 0} {$bit < 6} {incr bit} {
    set yb [expr {$bit_bus_y + $bit * $bus_pitch}]
    rect m5 $bus_left $yb $bus_right [expr {$yb + $bus_width}]
    box values ${bus_left}um ${yb}um [expr {$bus_left + 0.4}]um [expr {$yb + $bus_width}]um
    label C$bit FreeSans 0.2um 0 0 0 c m5
}

foreach {name span} [list VBP $vbp_bus VDD $vdd_bus VCP $vcp_bus] {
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
rect m3 $bus_left [expr {$bit_bus_y - 0.6}] $bus_right [expr {$ring_mid + 0.2}]
for {set x [expr {$pitch_x + 1.0}]} {$x < $bus_right} {set x [expr {$x + $pitch_x}]} {
    stack $x $ring_mid 1 3
}

box values ${ring_low_x}um ${ring_low_y}um [expr {$ring_low_x + 0.3}]um [expr {$ring_low_y + 0.3}]um
label VSS FreeSans 0.2um 0 0 0 c m1

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
port makeall
file mkdir [file dirname $output]
gds write $output
quit -noprompt
