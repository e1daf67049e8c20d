# ------------------------------------------------------------------
# komid_driver.tcl    draws the three switch gate drivers in Magic
# ------------------------------------------------------------------
#
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#        layout/komid_driver.tcl    (from the project root; writes build/layout/komid_driver_K.gds)

source [file join [file dirname [info script]] draw.tcl]

# cell and last-stage strength k, as in spice/komid_sizes.tcl
set strengths {
    komid_driver_1  1
    komid_driver_2  2
    komid_driver_4  4
}

# ------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------

# Six columns, a PMOS over an NMOS in each. The output branches sit
# mirrored about the middle, so GP and GN see the same wiring:
#   pass gate, GP stage, input, input, GN stage, inverter
set pitch        1.34
set margin       1.16
set columns      {pass last_p first second last_n invert}

# NMOS tops and PMOS bottoms are aligned, so the gap between the rows
# is the same in every column and holds two metal-2 tracks.
set nmos_top     5.2
set tie_gate_y   5.42
set track_low    6.03
set track_high   6.64
set gate_y       7.25
set pmos_bottom  7.47

# The n-well tap sits 0.62 um inside the well's top edge (NW.e1), so
# the VDD rail is widened down over it.
set height       11.4
set rail_width   0.8
set vdd_rail     1.1

# metal-3 ties of the pass gate, landing on the rails 2 um in
set tie_x        2.3
set tie_left     0.3
set tie_turn_y   1.2

# diffusion stripes about a gate, and the drain strap beside a gate pad
set nmos_stripe  {0.265 0.565}
set pmos_stripe  {0.26 0.52}
set strap        {0.395 0.565}
set strap_via_x  0.48

set output_dir   build/layout

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# device name from type, width and gate-contact sides
proc transistor {type width top bottom} {
    global made
    set name [format "komid_%s_w%s_%d%d" [string range $type 5 end] [string map {. p} [format %g $width]] $top $bottom]
    if {![info exists made($name)]} {
        device $name [list w $width l [expr {$type eq "sg13_hv_nmos" ? 0.45 : 0.4}] \
            topc $top botc $bottom viasrc 0 viadrn 0 viagate 0] $type
        set made($name) 1
    }
    return $name
}

# Via onto a gate pad, its metal 1 widened to 0.43 by 0.21 um for the
# via's end enclosure and the minimum area. A square pad would come
# within 0.18 um of the diffusion stripes.
proc gate_via {x y} {
    rect m1   [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    rect m2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via onto a drain strap or stripe, its metal 1 no wider than theirs
proc strap_via {x y} {
    rect m1   [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect m2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal-1 strip about x between two heights
proc strip {x half y1 y2} {
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# drain strap from the PMOS stripe down to the NMOS stripe, side -1 or 1,
# held 0.18 um off the gate pad
proc drain_strap {x side} {
    global strap nmos_top pmos_bottom
    lassign $strap inner outer
    set x1 [expr {$x + $side * $inner}]
    set x2 [expr {$x + $side * $outer}]
    rect m1 [expr {min($x1, $x2)}] [expr {$nmos_top - 0.3}] [expr {max($x1, $x2)}] [expr {$pmos_bottom + 0.3}]
}

# ------------------------------------------------------------------
# One driver
# ------------------------------------------------------------------

proc driver {cell k} {
    global pitch margin columns nmos_top tie_gate_y track_low track_high gate_y pmos_bottom
    global height rail_width vdd_rail tie_x tie_left tie_turn_y nmos_stripe pmos_stripe strap_via_x output_dir

    set small_n  [transistor sg13_hv_nmos 0.5 0 0]
    set tie_n    [transistor sg13_hv_nmos 0.5 1 0]
    set small_p  [transistor sg13_hv_pmos 1 0 1]
    set last_n   [transistor sg13_hv_nmos [expr {$k * 1.0}] 0 0]
    set last_p   [transistor sg13_hv_pmos [expr {$k * 0.6}] 0 1]
    set n_width  [dict create pass 0.5 last_p $k first 0.5 second 0.5 last_n $k invert 0.5]
    set p_width  [dict create pass 1.0 last_p [expr {$k * 0.6}] first 1.0 second 1.0 \
                     last_n [expr {$k * 0.6}] invert 1.0]

    load $cell -force
    units microns
    box values 0 0 0 0

    set width [expr {2 * $margin + ([llength $columns] - 1) * $pitch}]
    set top   [expr {$height - $vdd_rail}]
    set index 0
    foreach column $columns {
        set x($column) [expr {$margin + $index * $pitch}]
        incr index
    }

    # devices
    foreach column $columns {
        set wn [dict get $n_width $column]
        set wp [dict get $p_width $column]
        set nmos [expr {$column eq "pass" ? $tie_n : ($column in {last_p last_n} ? $last_n : $small_n)}]
        set pmos [expr {$column in {last_p last_n} ? $last_p : $small_p}]
        place $nmos $x($column) [expr {$nmos_top - $wn / 2.0}]
        place $pmos $x($column) [expr {$pmos_bottom + $wp / 2.0}]

        # inverter gates joined in poly from the NMOS up to the PMOS gate pad
        if {$column ne "pass"} {
            rect poly [expr {$x($column) - 0.2}] $nmos_top [expr {$x($column) + 0.2}] $gate_y
        }
    }

    # Drain side of each inverter, -1 left and 1 right. The pass gate's
    # two sides are both signals.
    set drain_side [dict create last_p 1 first 1 second -1 last_n -1 invert -1]

    # sources to the rails
    dict for {column side} $drain_side {
        set wn [dict get $n_width $column]
        set wp [dict get $p_width $column]
        lassign $pmos_stripe inner outer
        set x1 [expr {$x($column) - $side * $inner}]
        set x2 [expr {$x($column) - $side * $outer}]
        rect m1 [expr {min($x1, $x2)}] [expr {$pmos_bottom + $wp / 2.0}] [expr {max($x1, $x2)}] $top
        lassign $nmos_stripe inner outer
        set x1 [expr {$x($column) - $side * $inner}]
        set x2 [expr {$x($column) - $side * $outer}]
        rect m1 [expr {min($x1, $x2)}] $rail_width [expr {max($x1, $x2)}] [expr {$nmos_top - $wn / 2.0}]
    }

    # drains joined across the gap
    dict for {column side} $drain_side {
        drain_strap $x($column) $side
    }
    drain_strap $x(pass) -1
    drain_strap $x(pass) 1

    # ------------------------------------------------------------------
    # Signals
    # ------------------------------------------------------------------

    # gate pads down to their tracks in metal 1
    foreach {column track} [list last_p $track_high second $track_high last_n $track_high invert $track_low] {
        strip $x($column) 0.1 $gate_y $track
        via via1 $x($column) $track
    }

    # D from the top edge to the first gate
    gate_via $x(first) $gate_y
    rect m2 [expr {$x(first) - 0.15}] $gate_y [expr {$x(first) + 0.15}] $height
    port_label D m2 [expr {$x(first) - 0.15}] [expr {$height - 0.3}] [expr {$x(first) + 0.15}] $height

    # DY: pass gate to the GP stage
    set left  [expr {$x(pass) + $strap_via_x}]
    strap_via $left $track_high
    rect m2 $left [expr {$track_high - 0.15}] $x(last_p) [expr {$track_high + 0.15}]

    # DB: first stage to second
    set left  [expr {$x(first) + $strap_via_x}]
    strap_via $left $track_high
    rect m2 $left [expr {$track_high - 0.15}] $x(second) [expr {$track_high + 0.15}]

    # DX: inverter to the GN stage
    set right [expr {$x(invert) - $strap_via_x}]
    strap_via $right $track_high
    rect m2 $x(last_n) [expr {$track_high - 0.15}] $right [expr {$track_high + 0.15}]

    # DI: second stage to the pass gate and the inverter
    set left  [expr {$x(pass) - $strap_via_x}]
    set drain [expr {$x(second) - $strap_via_x}]
    strap_via $left $track_low
    strap_via $drain $track_low
    rect m2 $left [expr {$track_low - 0.15}] $x(invert) [expr {$track_low + 0.15}]

    # GP and GN from the NMOS drains down to the bottom edge
    foreach {name column side} {GP last_p 1 GN last_n -1} {
        set xd [expr {$x($column) + $side * 0.415}]
        set yd [expr {$nmos_top - $k / 2.0}]
        strap_via $xd $yd
        rect m2 [expr {$xd - 0.15}] 0 [expr {$xd + 0.15}] $yd
        port_label $name m2 [expr {$xd - 0.15}] 0 [expr {$xd + 0.15}] 0.3
    }

    # Pass gate held on. Its PMOS gate goes left and down to VSS and its
    # NMOS gate right and up to VDD, so the two metal-3 ties never cross.
    gate_via $x(pass) $gate_y
    via via2 $x(pass) $gate_y
    rect m3 [expr {$tie_left - 0.15}] [expr {$gate_y - 0.15}] $x(pass) [expr {$gate_y + 0.15}]
    rect m3 [expr {$tie_left - 0.15}] [expr {$tie_turn_y - 0.15}] [expr {$tie_left + 0.15}] [expr {$gate_y + 0.15}]
    rect m3 [expr {$tie_left - 0.15}] [expr {$tie_turn_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$tie_turn_y + 0.15}]
    rect m3 [expr {$tie_x - 0.15}] [expr {$rail_width / 2.0}] [expr {$tie_x + 0.15}] [expr {$tie_turn_y + 0.15}]
    stack $tie_x [expr {$rail_width / 2.0}] 1 3

    gate_via $x(pass) $tie_gate_y
    via via2 $x(pass) $tie_gate_y
    rect m3 $x(pass) [expr {$tie_gate_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$tie_gate_y + 0.15}]
    rect m3 [expr {$tie_x - 0.15}] [expr {$tie_gate_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$height - $rail_width / 2.0}]
    stack $tie_x [expr {$height - $rail_width / 2.0}] 1 3

    # ------------------------------------------------------------------
    # Rails, taps and well
    # ------------------------------------------------------------------

    set well_bottom [expr {$pmos_bottom - 0.62}]
    rect nwell 0 $well_bottom $width $height

    # diffusion first, so that the contacts paint over it
    rect hvpsd 0.3 0.27 [expr {$width - 0.3}] 0.67
    rect hvnsd 0.62 [expr {$height - 1.04}] [expr {$width - 0.62}] [expr {$height - 0.64}]
    rect hvpsc 0.37 0.34 [expr {$width - 0.37}] 0.6
    rect hvnsc 0.69 [expr {$height - 0.97}] [expr {$width - 0.69}] [expr {$height - 0.71}]

    rect m1 0 0 $width $rail_width
    rect m1 0 $top $width $height
    port_label VSS m1 0 0 $width $rail_width
    port_label VDD m1 0 $top $width $height

    select top cell
    port makeall
    gds write [file join $output_dir $cell.gds]
}

file mkdir $output_dir
foreach {cell k} $strengths {
    driver $cell $k
}
quit -noprompt
