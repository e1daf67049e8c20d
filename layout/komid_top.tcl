# ------------------------------------------------------------------
# komid_top.tcl    places and joins the KOMID macro in Magic
# ------------------------------------------------------------------
#
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#        layout/komid_top.tcl    (from the project root; reads the leaf GDS under build/layout,
#        writes build/layout/komid_top.gds and build/lef/komid_top.lef)

source [file join [file dirname [info script]] draw.tcl]

set output build/layout/komid_top.gds
set abstract build/lef/komid_top.lef
set leaves {komid_array komid_steer komid_bias komid_filter_bp komid_filter_cp
            komid_driver_1 komid_driver_2 komid_driver_4}

# ------------------------------------------------------------------
# Leaf cells and their pins
# ------------------------------------------------------------------

# The leaves keep the layers that their own scripts wrote.
gds readonly true
foreach cell $leaves {
    gds read build/layout/$cell.gds
}

# outline(CELL) and pins(CELL,NAME), every label's rectangle in the
# leaf's own um
foreach cell $leaves {
    load $cell
    select top cell
    set outline($cell) [select bbox]
    lassign $outline($cell) x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area labels
    foreach name [setlabel text] rectangle [setlabel box] {
        if {![info exists pins($cell,$name)] || $rectangle ni $pins($cell,$name)} {
            lappend pins($cell,$name) $rectangle
        }
    }
    select clear
}

load komid_top -force
units microns
box values 0 0 0 0

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

# Instance NAME of CELL with its outline's lower-left corner at x, y,
# flipped top to bottom (v) or left to right (h) if asked.
proc instance {name cell orientation x y} {
    global outline placed
    lassign $outline($cell) x1 y1 x2 y2
    set placed($name) [list $cell $orientation $x $y]
    switch -- $orientation {
        ""  { set child [list $x1 $y1] }
        v   { set child [list $x1 $y2] }
        h   { set child [list $x2 $y1] }
    }
    box values 0 0 0 0
    getcell $cell {*}$orientation child [lindex $child 0]um [lindex $child 1]um parent ${x}um ${y}um
    identify $name
    select clear
}

# point of a leaf, in the macro's um
proc point {name x y} {
    global outline placed
    lassign $placed($name) cell orientation px py
    lassign $outline($cell) x1 y1 x2 y2
    switch -- $orientation {
        ""  { return [list [expr {$px + $x - $x1}] [expr {$py + $y - $y1}]] }
        v   { return [list [expr {$px + $x - $x1}] [expr {$py + $y2 - $y}]] }
        h   { return [list [expr {$px + $x2 - $x}] [expr {$py + $y - $y1}]] }
    }
}

# pin rectangle of a leaf in the macro, the INDEXth of its labels
proc pin {name label {index 0}} {
    global pins placed
    set cell [lindex $placed($name) 0]
    lassign [lindex $pins($cell,$label) $index] x1 y1 x2 y2
    lassign [point $name $x1 $y1] ax ay
    lassign [point $name $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# centre of a pin
proc centre {name label {index 0}} {
    lassign [pin $name $label $index] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# index of the label of a pin that lies on one side of its placed leaf
proc side {name label where} {
    global pins placed
    set cell [lindex $placed($name) 0]
    lassign [extent $name] left bottom right top
    for {set index 0} {$index < [llength $pins($cell,$label)]} {incr index} {
        lassign [pin $name $label $index] x1 y1 x2 y2
        set distance [dict get [list left [expr {$x1 - $left}] right [expr {$right - $x2}] \
            bottom [expr {$y1 - $bottom}] top [expr {$top - $y2}]] $where]
        if {abs($distance) < 0.01} {
            return $index
        }
    }
    error "$name has no $label pin on its $where side"
}

# outline of a placed leaf in the macro
proc extent {name} {
    global outline placed
    lassign $placed($name) cell orientation px py
    lassign $outline($cell) x1 y1 x2 y2
    return [list $px $py [expr {$px + $x2 - $x1}] [expr {$py + $y2 - $y1}]]
}

# vertical and horizontal tracks of WIDTH centred on a line
proc vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

# ------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------

# The array is placed at its own origin, so the macro's coordinates
# are the array's.
instance array komid_array "" -2.64 -2.64
lassign [extent array] array_left array_bottom array_right array_top

# margins beside the array: VDD on TopMetal1 over VSS on metal 1,
# with RANGE (left) or IOUT (right) beside them
set margin       3.0
set macro_left   [expr {$array_left - $margin}]
set macro_right  [expr {$array_right + $margin}]

# Bottom band, bottom-aligned, with a channel below for RANGE. The
# filters sit where their OUT pins meet a column's free metal-4
# window, so VBP and VCP rise straight into the array's gate buses.
set band_gap     3.0
set block_gap    3.0
set channel      1.5
set window       4.5
set band_top     [expr {$array_bottom - $band_gap}]
set band_bottom  [expr {$band_top - [lindex $outline(komid_filter_bp) 3] + [lindex $outline(komid_filter_bp) 1]}]
set macro_bottom [expr {$band_bottom - $channel}]

proc column_window {x} {
    global window
    return [expr {ceil(($x - $window) / 12.5) * 12.5 + $window}]
}

# distance of a pin's centre from the left of its cell's outline
proc pin_x {cell label orientation} {
    global pins outline
    lassign [lindex $pins($cell,$label) 0] x1 - x2
    lassign $outline($cell) left - right
    set x [expr {($x1 + $x2) / 2.0}]
    return [expr {$orientation eq "h" ? $right - $x : $x - $left}]
}

# VBP filter on the left, master in the middle, VCP filter mirrored on the right
set out_x [pin_x komid_filter_bp OUT ""]
set filter_x [expr {[column_window [expr {$macro_left + $margin + $out_x}]] - $out_x}]
instance vbp_filter komid_filter_bp "" $filter_x $band_bottom
set bias_x [expr {[lindex [extent vbp_filter] 2] + $block_gap}]
instance bias komid_bias "" $bias_x $band_bottom
set out_x [pin_x komid_filter_cp OUT h]
set cp_x [expr {[lindex [extent bias] 2] + $block_gap + $out_x}]
instance vcp_filter komid_filter_cp h [expr {[column_window $cp_x] - $out_x}] $band_bottom

# Top band: bit-line jogs, the switches upside down so that their bit
# pins face the bit buses, the gate channel, then the drivers
set bit_bus_y    56.0
set bus_pitch    0.8
set bus_width    0.4
set bus_end      213.0
set riser_x      214.0
set riser_pitch  1.0
set jog_pitch    0.8
set steer_x      180.0
set steer_y      [expr {$array_top + 6.0}]
set driver_gap   1.0
set drivers      {komid_driver_1 komid_driver_1 komid_driver_1 komid_driver_1 komid_driver_2 komid_driver_4}

instance steer komid_steer v $steer_x $steer_y
lassign [extent steer] steer_left steer_bottom steer_right steer_top

# drivers centred over the switches, bit 0 on the left
set width 0.0
foreach cell $drivers {
    set width [expr {$width + [lindex $outline($cell) 2] - [lindex $outline($cell) 0] + $driver_gap}]
}
set x [expr {($steer_left + $steer_right - $width + $driver_gap) / 2.0}]
set gate_lines 12
set channel_bottom [expr {$steer_top + 1.0}]
set driver_y [expr {$channel_bottom + $gate_lines / 2 * $jog_pitch + 1.0}]
for {set bit 0} {$bit < 6} {incr bit} {
    set cell [lindex $drivers $bit]
    instance driver$bit $cell "" $x $driver_y
    set x [expr {[lindex [extent driver$bit] 2] + $driver_gap}]
}
lassign [extent driver0] drivers_left - - drivers_top
lassign [extent driver5] - - drivers_right
set macro_top [expr {$drivers_top + 0.5}]

# ------------------------------------------------------------------
# Bit lines, switches to the array's bit buses
# ------------------------------------------------------------------

# metal-3 VSS under the risers, joined to the array's plate
rect m3 [expr {$bus_end - 0.5}] [expr {$bit_bus_y - 0.25}] \
    [expr {$riser_x + 5 * $riser_pitch + 0.6}] [expr {$array_top - 0.3}]

for {set bit 0} {$bit < 6} {incr bit} {
    set yb [expr {$bit_bus_y + $bit * $bus_pitch + $bus_width / 2.0}]
    set xr [expr {$riser_x + $bit * $riser_pitch}]
    set yj [expr {$steer_y - 1.0 - (5 - $bit) * $jog_pitch}]
    lassign [centre steer C$bit] xc

    rect m5 [expr {$bus_end - 0.5}] [expr {$yb - $bus_width / 2.0}] [expr {$xr + 0.2}] [expr {$yb + $bus_width / 2.0}]
    via via4 $xr $yb
    vertical m4 $xr $yb $yj 0.3
    stack $xr $yj 3 4
    horizontal m3 $yj $xr $xc 0.3
    stack $xc $yj 2 3
    vertical m2 $xc $yj $steer_y 0.3
}

# ------------------------------------------------------------------
# Gate lines, drivers to switches
# ------------------------------------------------------------------

# A line that moves right takes a higher row the further right it
# starts, and one that moves left the further left, so no metal-2
# drop of one line overlaps another's in height. The two sets share
# rows, since their metal-3 runs lie on either side of the middle.
set right_lines {}
set left_lines {}
for {set bit 0} {$bit < 6} {incr bit} {
    foreach gate {GP GN} {
        lassign [centre driver$bit $gate] xd
        lassign [centre steer $gate$bit] xs
        if {$xs > $xd} {
            lappend right_lines [list $xd $xs]
        } else {
            lappend left_lines [list $xd $xs]
        }
    }
}
set rows {}
set row 0
foreach line [lsort -real -index 0 $right_lines] {
    lappend rows [concat $line $row]
    incr row
}
set row 0
foreach line [lsort -real -decreasing -index 0 $left_lines] {
    lappend rows [concat $line $row]
    incr row
}
if {max([llength $right_lines], [llength $left_lines]) > $gate_lines / 2} {
    error "the gate channel has too few rows"
}

foreach line $rows {
    lassign $line xd xs row
    set yr [expr {$channel_bottom + 0.5 + $row * $jog_pitch}]
    vertical m2 $xd $yr $driver_y 0.3
    stack $xd $yr 2 3
    horizontal m3 $yr $xd $xs 0.3
    stack $xs $yr 2 3
    vertical m2 $xs $steer_top $yr 0.3
}

# code pins straight up to the top edge
for {set bit 0} {$bit < 6} {incr bit} {
    lassign [pin driver$bit D] x1 - x2
    rect m2 $x1 [expr {$drivers_top - 0.3}] $x2 $macro_top
    port_label D$bit m2 $x1 [expr {$macro_top - 0.3}] $x2 $macro_top
}

# ------------------------------------------------------------------
# Switch output, dump and supply
# ------------------------------------------------------------------

lassign [pin steer IOUT] - iout_low - iout_high
lassign [pin steer DUMP] - dump_low - dump_high

# IOUT along its own track to the right margin, then down
set iout_x [expr {$macro_right - 0.6}]
rect m3 $steer_right $iout_low [expr {$iout_x + 0.2}] $iout_high

# the dump current goes into the array's metal-3 VSS plate
set dump_x [expr {$steer_left - 0.8}]
rect m3 $dump_x $dump_low $steer_left $dump_high
vertical m3 [expr {$dump_x + 0.2}] $dump_high [expr {$array_top - 0.6}] 0.4

# metal 1 to TopMetal1
proc drop {x y} {
    stack $x $y 1 5
    rect m5   [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect m6   [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
}

# switches' tap strip, in the gaps between the gate lines
lassign [centre steer VDD] - tap_y
foreach gap {{GN0 GP1} {GN4 GP5}} {
    lassign [centre steer [lindex $gap 0]] left
    lassign [centre steer [lindex $gap 1]] right
    drop [expr {($left + $right) / 2.0}] $tap_y
}
rect m6 $macro_left [expr {$tap_y - 0.9}] $macro_right [expr {$tap_y + 0.9}]

# drivers' rails joined, VDD to TopMetal1 left of the row, VSS down to
# the array's ring
lassign [pin driver0 VDD] - vdd_low - vdd_high
lassign [pin driver0 VSS] - vss_low - vss_high
rect m1 [expr {$drivers_left - 3.0}] $vdd_low $drivers_right $vdd_high
rect m1 [expr {$drivers_left - 1.2}] $vss_low $drivers_right $vss_high
set vdd_y [expr {($vdd_low + $vdd_high) / 2.0}]
drop [expr {$drivers_left - 2.2}] $vdd_y
rect m6 $macro_left [expr {$vdd_y - 0.9}] $macro_right [expr {$vdd_y + 0.9}]
rect m1 [expr {$drivers_left - 1.2}] [expr {$array_top - 0.6}] [expr {$drivers_left - 0.4}] $vss_high

# ------------------------------------------------------------------
# Bottom band
# ------------------------------------------------------------------

lassign [extent vbp_filter] - - bp_right bp_top
lassign [extent bias] bias_left - bias_right bias_top
lassign [extent vcp_filter] cp_left - - cp_top

# From the master's side pin, down a metal-3 line in the gap to the
# filter's IN, with RANGEB beside it on metal 2 to the BYPASSB pin.
proc feed {from filter gap_left gap_right} {
    set where [expr {$filter eq "vbp_filter" ? "left" : "right"}]
    lassign [centre bias $from [side bias $from $where]] xm ym
    lassign [centre $filter IN] xi yi
    lassign [centre $filter BYPASSB] xp yp
    if {$where eq "left"} {
        set line [expr {$gap_left + 1.0}]
        set turn [expr {$gap_right - 1.0}]
    } else {
        set line [expr {$gap_right - 1.0}]
        set turn [expr {$gap_left + 1.0}]
    }

    horizontal m2 $ym $xm $line 0.3
    stack $line $ym 2 3
    vertical m3 $line $ym $yi 0.3
    stack $line $yi 2 3
    horizontal m2 $yi $line $xi 0.3

    lassign [centre bias RANGEB [side bias RANGEB $where]] xr yr
    horizontal m2 $yr $xr $turn 0.3
    vertical m2 $turn $yr $yp 0.3
    horizontal m2 $yp $turn $xp 0.3
}
feed VBPM vbp_filter $bp_right $bias_left
feed IREF vcp_filter $bias_right $cp_left

# VSS rails joined along the bottom, out to both margins
lassign [pin bias VSS] - vss_low - vss_high
rect m1 $macro_left $vss_low $macro_right $vss_high

# IREF pin below the master
lassign [pin bias IREF [side bias IREF bottom]] x1 - x2
rect m2 $x1 $macro_bottom $x2 $band_bottom
port_label IREF m2 $x1 $macro_bottom $x2 [expr {$macro_bottom + 0.3}]

# RANGE from the master along the channel and up the left margin
set range_x [expr {$macro_left + 2.6}]
set range_y [expr {$macro_bottom + 0.5}]
lassign [centre bias RANGE [side bias RANGE bottom]] x
vertical m2 $x $range_y $band_bottom 0.3
horizontal m2 $range_y $x $range_x 0.3
vertical m2 $range_x $range_y $macro_top 0.3
port_label RANGE m2 [expr {$range_x - 0.15}] [expr {$macro_top - 0.3}] [expr {$range_x + 0.15}] $macro_top

# ------------------------------------------------------------------
# Gate lines, filters to the array, over VDD
# ------------------------------------------------------------------

# Metal-3 VDD fills the gap up to the array's own plate under its gate
# buses, so VBP and VCP rise over VDD. Each block's VDD rail is tied
# to it at both ends of the rail.
rect m3 [expr {$array_left + 3.0}] $bp_top [expr {$array_right - 3.0}] [expr {$array_bottom + 0.5}]
foreach block {vbp_filter bias vcp_filter} {
    lassign [extent $block] left - right top
    lassign [pin $block VDD] - low - high
    set y [expr {($low + $high) / 2.0}]
    foreach x [list [expr {$left + 1.0}] [expr {$right - 1.0}]] {
        stack $x $y 1 3
        rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$bp_top + 0.1}]
    }
}

foreach {filter bus} {vbp_filter 3.9 vcp_filter 1.5} {
    lassign [centre $filter OUT] x
    lassign [pin $filter OUT] x1 - x2 y2
    rect m4 $x1 [expr {$y2 - 0.3}] $x2 [expr {$bus + 0.2}]
    via via4 $x $bus
}

# ------------------------------------------------------------------
# Margins and supply pins
# ------------------------------------------------------------------

# VDD on TopMetal1 down both margins, joined to the array's bus and
# the top band's straps
foreach x [list $macro_left [expr {$macro_right - 2.0}]] {
    rect m6 $x $macro_bottom [expr {$x + 2.0}] $macro_top
    port_label VDD m6 $x $macro_bottom [expr {$x + 2.0}] [expr {$macro_bottom + 2.0}]
}
rect m6 $macro_left -1.7 $macro_right 5.5

# VSS on metal 1 down both margins, joined to the array's ring
foreach x [list $macro_left [expr {$macro_right - 1.2}]] {
    rect m1 $x $vss_low [expr {$x + 1.2}] $array_top
    port_label VSS m1 $x $vss_low [expr {$x + 1.2}] $vss_high
}
foreach y [list [expr {$array_bottom + 0.15}] [expr {$array_top - 0.65}]] {
    rect m1 $macro_left $y [expr {$array_left + 0.5}] [expr {$y + 0.5}]
    rect m1 [expr {$array_right - 0.5}] $y $macro_right [expr {$y + 0.5}]
}

# IOUT down the right margin to the bottom edge
vertical m3 $iout_x $macro_bottom $iout_high 0.4
port_label IOUT m3 [expr {$iout_x - 0.2}] $macro_bottom [expr {$iout_x + 0.2}] [expr {$macro_bottom + 0.4}]

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
port makeall

# directions and uses for the abstract
foreach name {D0 D1 D2 D3 D4 D5 RANGE} {
    port $name class input
    port $name use signal
}
port IREF class inout
port IREF use analog
port IOUT class output
port IOUT use analog
port VDD use power
port VSS use ground

file mkdir [file dirname $output] [file dirname $abstract]
gds write $output
lef write $abstract -hide
quit -noprompt
