# ------------------------------------------------------------------
# komid_bias.tcl    draws the bias master in Magic
# ------------------------------------------------------------------
#
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#        layout/komid_bias.tcl    (from the project root; writes build/layout/komid_bias.gds)

source [file join [file dirname [info script]] draw.tcl]

set output build/layout/komid_bias.gds

# ------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------

# Four rows of five live slices between two dummies, at the array's
# pitch. F marks the five fixed slices (drains on VBPM), S the fifteen
# switched ones (drains on SW). Row 0 is the bottom row.
set pitch_x      12.5
set pitch_y      6.0
set grid_x       1.0
set grid_y       2.7
set placement {
    {S F S S S}
    {S S S S F}
    {F S F S S}
    {S S S F S}
}
set columns      7
set rows         4

# outline and rails
set width        99.0
set height       29.8
set rail_width   1.0

# Per row, about the row's gate height: the IREF and SW tracks on
# metal 3 and the VBPM track on metal 2 over the source gates
set iref_y       0.97
set sw_y         -0.35
set vbpm_y       {2.075 2.365}

# metal-4 trunks joining the rows
set sw_trunk     86.5
set vbpm_trunk   88.0
set iref_trunk   94.48

# n-well edges, the right part starting above the NMOS
set well_left    0.5
set well_bottom  2.2
set well_right   98.5
set right_bottom 5.5

# VDD straps joining the tap strips, left one up to the rail
set strap_left   {0.55 1.05}
set strap_right  {88.0 88.4}

# range switch, inverters and self-bias resistor
set switch_x     91.0
set switch_y     17.55
set inverter_x   {92.5 96.5}
set nmos_y       3.0
set pmos_y       7.5
set rangeb_y     {1.5 1.8}
set resistor_x   2.81
set resistor_y   27.5

# ------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------

slice_devices
device komid_range_switch {w 3 l 0.4 topc 0 botc 1 viagate 0}
device komid_buffer_p     {w 1 l 0.4 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
device komid_buffer_n     {w 0.5 l 0.45 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} sg13_hv_nmos

# Straight rppd with 'bar 0' (CntB.h1). Magic leaves EXTBlock out of
# rppd, so it is added as a mask hint over the pSD of the cell.
generate komid_bias_resistor rppd {w 0.5 l 91 m 1 nx 1 guard 0 bar 0}
units microns
box values -0.43um -46.11um 0.43um 46.11um
property MASKHINTS_EXTBLOCK [join [box values] " "]

load komid_bias -force
units microns
box values 0 0 0 0

# ------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$grid_y + $row * $pitch_y}]
    set yg [expr {$y0 + $slice_gate_y}]

    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$grid_x + $column * $pitch_x}]
        if {$column == 0 || $column == $columns - 1} {
            dummy_slice $x0 $y0
            continue
        }
        slice $x0 $y0
        set xc [expr {$x0 + $slice_cascode_x}]

        # cascode gate up to the IREF track
        stack $xc [expr {$yg + $iref_y}] 2 3

        # fixed drain along metal 2 up to the VBPM track, switched drain
        # up to the SW track
        if {[lindex $placement $row [expr {$column - 1}]] eq "F"} {
            rect m2 [expr {$xc - 0.84}] [expr {$yg - 0.47}] [expr {$xc - 0.5}] [expr {$yg + [lindex $vbpm_y 1]}]
        } else {
            via via2 [expr {$xc - 0.44}] [expr {$yg + $sw_y}]
        }
    }

    # tracks from the first live slice to their trunks; row 2's SW and
    # VBPM go on to the range switch, and row 3's VBPM to the left edge
    set start [expr {$grid_x + $pitch_x}]
    set sw_end [expr {$row == 2 ? $switch_x - 0.39 : $sw_trunk + 0.2}]
    set vbpm_end [expr {$row == 2 ? $switch_x + 0.49 : $vbpm_trunk + 0.2}]
    set vbpm_start [expr {$row == 3 ? 0 : $start}]
    rect m3 $start [expr {$yg + $iref_y - 0.2}] [expr {$iref_trunk + 0.2}] [expr {$yg + $iref_y + 0.2}]
    rect m3 $start [expr {$yg + $sw_y - 0.2}] $sw_end [expr {$yg + $sw_y + 0.2}]
    lassign $vbpm_y low high
    rect m2 $vbpm_start [expr {$yg + $low}] $vbpm_end [expr {$yg + $high}]

    via via3 $sw_trunk [expr {$yg + $sw_y}]
    via via3 $iref_trunk [expr {$yg + $iref_y}]
    stack $vbpm_trunk [expr {$yg + ($low + $high) / 2.0}] 2 4
}

# trunks
set bottom_row_y [expr {$grid_y + $slice_gate_y}]
set top_row_y    [expr {$grid_y + ($rows - 1) * $pitch_y + $slice_gate_y}]
rect m4 [expr {$sw_trunk - 0.2}] [expr {$bottom_row_y + $sw_y - 0.2}] \
    [expr {$sw_trunk + 0.2}] [expr {$top_row_y + $sw_y + 0.2}]
rect m4 [expr {$vbpm_trunk - 0.2}] [expr {$bottom_row_y + [lindex $vbpm_y 0]}] \
    [expr {$vbpm_trunk + 0.2}] [expr {$top_row_y + [lindex $vbpm_y 1]}]
rect m4 [expr {$iref_trunk - 0.2}] 0.8 [expr {$iref_trunk + 0.2}] [expr {$resistor_y + 0.2}]

# ------------------------------------------------------------------
# N-well, tap strips and rails
# ------------------------------------------------------------------

set array_right [expr {$grid_x + $columns * $pitch_x}]
rect nwell $well_left $well_bottom [expr {$array_right + 0.5}] $height
rect nwell [expr {$array_right + 0.5}] $right_bottom $well_right $height

# tap strip of each row; row 1's runs on under the inverters' PMOS
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$grid_y + $row * $pitch_y}]
    set right [expr {$row == 1 ? $well_right - 0.8 : [lindex $strap_right 1]}]
    rect hvnsd [expr {$grid_x + 0.13}] [expr {$y0 + 0.13}] [expr {$right - 0.13}] [expr {$y0 + 0.47}]
    rect m1    [lindex $strap_left 0] [expr {$y0 + 0.1}]  $right [expr {$y0 + 0.5}]
    rect hvnsc [expr {$grid_x + 0.2}] [expr {$y0 + 0.2}]  [expr {$right - 0.2}] [expr {$y0 + 0.4}]
}

set top_strip [expr {$grid_y + ($rows - 1) * $pitch_y + 0.5}]
lassign $strap_left left right
rect m1 $left [expr {$grid_y + 0.1}] $right [expr {$height - $rail_width}]
lassign $strap_right left right
rect m1 $left [expr {$grid_y + 0.1}] $right $top_strip

# VDD rail over an n-tap, VSS rail over a substrate tie. The n-tap
# keeps 0.62 um of n-well beyond it (NW.e1), so it sits low in the rail.
set top [expr {$height - $rail_width}]
rect m1    0 $top $width $height
rect hvnsd [expr {$well_left + 0.65}] [expr {$height - 0.99}] [expr {$well_right - 0.65}] [expr {$height - 0.65}]
rect hvnsc [expr {$well_left + 0.72}] [expr {$height - 0.92}] [expr {$well_right - 0.72}] [expr {$height - 0.72}]

rect m1    0 0 $width $rail_width
rect hvpsd 0.35 0.28 [expr {$width - 0.35}] 0.72
rect hvpsc 0.42 0.35 [expr {$width - 0.42}] 0.65

# VDD shields on metals 2 and 3 over the bottom tap strip and above
# the top row. Magic takes the outer fringe of an edge row's tracks,
# within its 8 um side halo, to the substrate, which put 2.3 fF of the
# VBPM and IREF tracks on VSS.
set bottom_shield [expr {$grid_y + 0.3}]
set top_shield    26.75
rect m2 1.3 [expr {$bottom_shield - 0.15}] [lindex $strap_right 1] [expr {$bottom_shield + 0.15}]
rect m3 1.3 [expr {$bottom_shield - 0.15}] [lindex $strap_right 1] [expr {$bottom_shield + 0.15}]
rect m2 3.5 [expr {$top_shield - 0.15}] 93.6 [expr {$top_shield + 0.15}]
rect m3 0.6 [expr {$top_shield - 0.2}]  93.6 [expr {$top_shield + 0.2}]
stack [expr {([lindex $strap_left 0] + [lindex $strap_left 1]) / 2.0}] $top_shield 1 3
for {set x 1.6} {$x < 88.0} {set x [expr {$x + 12.5}]} {
    stack $x $bottom_shield 1 3
    via via2 [expr {$x + 4.0}] $top_shield
}

# ------------------------------------------------------------------
# Range switch and RANGE buffer
# ------------------------------------------------------------------

# switch between the row-2 tracks: drain (left) to SW, source to VBPM
place komid_range_switch $switch_x $switch_y
via via2 [expr {$switch_x - 0.39}] [expr {$grid_y + 2 * $pitch_y + $slice_gate_y + $sw_y}]
rect m2 [expr {$switch_x + 0.29}] [expr {$switch_y + 1.2}] [expr {$switch_x + 0.49}] \
    [expr {$grid_y + 2 * $pitch_y + $slice_gate_y + [lindex $vbpm_y 1]}]

# gate down to RSEL
rect m1 [expr {$switch_x - 0.13}] [expr {$switch_y - 2.55}] [expr {$switch_x + 0.13}] [expr {$switch_y - 1.7}]
via via1 $switch_x [expr {$switch_y - 2.35}]

foreach x $inverter_x {
    place komid_buffer_n $x $nmos_y
    place komid_buffer_p $x $pmos_y

    # gates joined; sources to the rails
    rect m1 [expr {$x - 0.13}] [expr {$nmos_y + 0.4}] [expr {$x + 0.13}] [expr {$pmos_y - 0.66}]
    rect m1 [expr {$x + 0.265}] $rail_width [expr {$x + 0.565}] [expr {$nmos_y - 0.1}]
    rect m1 [expr {$x + 0.26}] [expr {$pmos_y + 0.3}] [expr {$x + 0.52}] [expr {$grid_y + $pitch_y + 0.3}]

    # drains joined on the left
    set xd [expr {$x - 1.15}]
    rect m1 [expr {$xd - 0.15}] [expr {$nmos_y - 0.15}] [expr {$x - 0.265}] [expr {$nmos_y + 0.1}]
    rect m1 [expr {$xd - 0.15}] [expr {$pmos_y - 0.3}] [expr {$x - 0.26}] [expr {$pmos_y}]
    rect m1 [expr {$xd - 0.15}] [expr {$nmos_y - 0.15}] [expr {$xd + 0.15}] [expr {$pmos_y}]
}

lassign $inverter_x first second
set rangeb_x [expr {$first - 1.15}]
set rsel_x   [expr {$second - 1.15}]

# RANGE up from the bottom edge to the first gate
rect m2 [expr {$first - 0.15}] 0 [expr {$first + 0.15}] 4.8
via via1 $first 4.6

# RANGEB to the second gate, and down to its track
rect m1 [expr {$rangeb_x - 0.15}] 1.45 [expr {$rangeb_x + 0.15}] $nmos_y
stack $rangeb_x [expr {([lindex $rangeb_y 0] + [lindex $rangeb_y 1]) / 2.0}] 1 3
via via1 $rangeb_x 5.6
via via1 $second 5.6
rect m2 $rangeb_x 5.45 $second 5.75

# RSEL up to the switch gate
via via1 $rsel_x [expr {$pmos_y - 0.1}]
rect m2 [expr {$rsel_x - 0.15}] [expr {$pmos_y - 0.1}] [expr {$rsel_x + 0.15}] [expr {$switch_y - 2.2}]
rect m2 $switch_x [expr {$switch_y - 2.5}] $rsel_x [expr {$switch_y - 2.2}]

# RANGEB track along the bottom band, on metal 2 at both edges
lassign $rangeb_y low high
rect m3 0 $low $width $high
foreach x [list 0.6 [expr {$width - 0.6}]] {
    via via2 $x [expr {($low + $high) / 2.0}]
}
rect m2 0 [expr {$low - 0.05}] 0.8 [expr {$high + 0.05}]
rect m2 [expr {$width - 0.8}] [expr {$low - 0.05}] $width [expr {$high + 0.05}]

# ------------------------------------------------------------------
# Self-bias resistor, VBPM on the left and IREF on the right
# ------------------------------------------------------------------

getcell komid_bias_resistor child 0 0 parent 0 0
clockwise 90
move to ${resistor_x}um [expr {$resistor_y - 0.25}]um
set left_end  [expr {$resistor_x + 0.19}]
set right_end [expr {$resistor_x + 91.67}]
rect m2 [expr {$left_end - 0.15}] [expr {$top_row_y + [lindex $vbpm_y 0]}] \
    [expr {$left_end + 0.15}] $resistor_y
stack $right_end $resistor_y 2 4

# IREF out on metal 2 to the right edge, and down the trunk to the
# bottom edge
rect m2 $right_end [expr {$resistor_y - 0.15}] $width [expr {$resistor_y + 0.15}]
stack $iref_trunk 1.0 2 4
rect m2 [expr {$iref_trunk - 0.15}] 0 [expr {$iref_trunk + 0.15}] 1.0

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

lassign $vbpm_y low high
port_label VBPM   m2 0 [expr {$top_row_y + $low}] 0.4 [expr {$top_row_y + $high}]
port_label RANGEB m2 0 [lindex $rangeb_y 0] 0.4 [lindex $rangeb_y 1]
port_label RANGEB m2 [expr {$width - 0.4}] [lindex $rangeb_y 0] $width [lindex $rangeb_y 1]
port_label IREF   m2 [expr {$width - 0.4}] [expr {$resistor_y - 0.15}] $width [expr {$resistor_y + 0.15}]
port_label IREF   m2 [expr {$iref_trunk - 0.15}] 0 [expr {$iref_trunk + 0.15}] 0.3
port_label RANGE  m2 [expr {$first - 0.15}] 0 [expr {$first + 0.15}] 0.3
port_label VDD    m1 0 $top 1.0 $height
port_label VSS    m1 0 0 1.0 $rail_width

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
port makeall
file mkdir [file dirname $output]
gds write $output
quit -noprompt
