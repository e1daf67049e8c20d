# ------------------------------------------------------------------
# komid_steer.tcl    draws the steering switch pairs in Magic
# ------------------------------------------------------------------
#
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#        layout/komid_steer.tcl    (from the project root; writes build/layout/komid_steer.gds)

source [file join [file dirname [info script]] draw.tcl]

set output build/layout/komid_steer.gds

# ------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------

# Every diffusion starts at y = 0, so the gate contacts line up below
# the row and the contact stripes are run up to the tracks above it.
set row_top      5.12
set pair_gap     0.92
set bit_gap      1.2
set well_margin  0.62

# half-width of the diffusion with one and with two fingers, and the
# contact stripes and gate pads about a gate and the diffusion's foot
set half_width   {0.54 0.93}
set stripe_x     0.39
set stripe_foot  0.07
set pad_low      -0.30
set pad_high     -0.14

# heights of the source joins, the metal-3 tracks and the block edges
set join_y       5.75
set iout_y       6.6
set dump_y       7.5
set track_width  0.4
set top_y        8.2
set gate_via_y   -0.75
set bottom_y     -2.6

# n-well tap strip below the row
set tap_y        {-1.54 -1.2}

# ------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------

# Widths follow spice/komid_steer.spice. Bit 5 is two fingers of
# 5.12 um, with its source in the middle and both drains outside.
set finger_width {0.32 0.64 1.28 2.56 5.12 5.12}
set fingers      {1 1 1 1 1 2}

for {set bit 0} {$bit < 6} {incr bit} {
    device komid_switch$bit [list w [lindex $finger_width $bit] l 0.4 nf [lindex $fingers $bit] \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
}

load komid_steer -force
units microns
box values 0 0 0 0

# ------------------------------------------------------------------
# Switch pairs
# ------------------------------------------------------------------

proc stripe {x top} {
    global stripe_foot
    rect m1 [expr {$x - 0.13}] $stripe_foot [expr {$x + 0.13}] $top
}

# gate pads joined, then down to metal 2 and the bottom edge
proc gate {x half_span} {
    global pad_low pad_high gate_via_y bottom_y
    rect m1 [expr {$x - $half_span}] $pad_low [expr {$x + $half_span}] $pad_high
    rect m1 [expr {$x - 0.13}] $gate_via_y [expr {$x + 0.13}] $pad_high
    via via1 $x $gate_via_y
    rect m2 [expr {$x - 0.15}] $bottom_y [expr {$x + 0.15}] $gate_via_y
}

set x_left 0.0
set x 0.0

for {set bit 0} {$bit < 6} {incr bit} {
    set width   [lindex $finger_width $bit]
    set nf      [lindex $fingers $bit]
    set half    [lindex $half_width [expr {$nf - 1}]]
    set p_x     [expr {$x + $half}]
    set n_x     [expr {$p_x + 2 * $half + $pair_gap}]

    place komid_switch$bit $p_x [expr {$width / 2.0}]
    place komid_switch$bit $n_x [expr {$width / 2.0}]

    # outer stripes are drains, inner ones the shared source
    if {$nf == 1} {
        set p_drains [list [expr {$p_x - $stripe_x}]]
        set n_drains [list [expr {$n_x + $stripe_x}]]
        set p_source [expr {$p_x + $stripe_x}]
        set n_source [expr {$n_x - $stripe_x}]
        set gate_span 0.18
    } else {
        set p_drains [list [expr {$p_x - 2 * $stripe_x}] [expr {$p_x + 2 * $stripe_x}]]
        set n_drains [list [expr {$n_x - 2 * $stripe_x}] [expr {$n_x + 2 * $stripe_x}]]
        set p_source $p_x
        set n_source $n_x
        set gate_span 0.57
    }

    # source C joined on metal 2 and taken to the top edge
    foreach source [list $p_source $n_source] {
        stripe $source $join_y
        via via1 $source $join_y
    }
    rect m2 $p_source [expr {$join_y - 0.15}] $n_source [expr {$join_y + 0.15}]
    set c_x [expr {($p_source + $n_source) / 2.0}]
    rect m2 [expr {$c_x - 0.15}] $join_y [expr {$c_x + 0.15}] $top_y
    port_label C$bit m2 [expr {$c_x - 0.15}] [expr {$top_y - 0.3}] [expr {$c_x + 0.15}] $top_y

    # drains up to the tracks
    foreach drain $p_drains {
        stripe $drain $iout_y
        stack $drain $iout_y 1 3
    }
    foreach drain $n_drains {
        stripe $drain $dump_y
        stack $drain $dump_y 1 3
    }

    gate $p_x $gate_span
    gate $n_x $gate_span
    port_label GP$bit m2 [expr {$p_x - 0.15}] $bottom_y [expr {$p_x + 0.15}] [expr {$bottom_y + 0.3}]
    port_label GN$bit m2 [expr {$n_x - 0.15}] $bottom_y [expr {$n_x + 0.15}] [expr {$bottom_y + 0.3}]

    set x [expr {$n_x + $half + $bit_gap}]
}

set x_right [expr {$x - $bit_gap}]

# ------------------------------------------------------------------
# N-well, taps and tracks
# ------------------------------------------------------------------

set well_left  [expr {$x_left - $well_margin}]
set well_right [expr {$x_right + $well_margin}]
lassign $tap_y tap_low tap_high
rect nwell $well_left [expr {$tap_low - $well_margin}] $well_right [expr {$row_top + $well_margin}]

rect hvnsd $x_left $tap_low $x_right $tap_high
rect m1    [expr {$x_left + 0.02}] [expr {$tap_low - 0.03}] [expr {$x_right - 0.02}] [expr {$tap_high + 0.03}]
rect hvnsc [expr {$x_left + 0.07}] [expr {$tap_low + 0.07}] [expr {$x_right - 0.07}] [expr {$tap_high - 0.07}]
port_label VDD m1 [expr {$x_left + 0.02}] [expr {$tap_low - 0.03}] [expr {$x_left + 0.42}] [expr {$tap_high + 0.03}]

foreach {name y} [list IOUT $iout_y DUMP $dump_y] {
    set low  [expr {$y - $track_width / 2.0}]
    set high [expr {$y + $track_width / 2.0}]
    rect m3 $well_left $low $well_right $high
    port_label $name m3 $well_left $low [expr {$well_left + 0.4}] $high
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
port makeall
file mkdir [file dirname $output]
gds write $output
quit -noprompt
