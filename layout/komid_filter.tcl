# ------------------------------------------------------------------
# komid_filter.tcl    draws the VBP and VCP gate filters in Magic
# ------------------------------------------------------------------
#
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#        layout/komid_filter.tcl    (from the project root; writes build/layout/komid_filter_bp.gds
#        and build/layout/komid_filter_cp.gds)

source [file join [file dirname [info script]] draw.tcl]

units microns

# cell, capacitor side and resistor length, um, as in spice/komid_sizes.tcl
set sizes {
    komid_filter_bp 46 22
    komid_filter_cp 40 10
}

# ------------------------------------------------------------------
# Floor plan, um
# ------------------------------------------------------------------

# A metal-5 VDD plate, of which the capacitor's bottom plate is part,
# covers the block between the rails, and the devices sit under it. A
# top-metal-1 VDD ring around the top plate takes the top plate's edge
# field, which would otherwise end on the substrate.
set rail         0.8
set plate_margin 0.3
set plate_bottom 1.0
set top_inset    0.2
set ring_gap     1.64
set ring_width   1.64

# The IN well sits in a hole of a VDD n-well that covers the rest of
# the block, so that OUT and MID run over VDD rather than over the
# substrate. The IN well's junction to the substrate loads the master's
# nodes, so the well is kept small: the two PMOS sources face each other
# across 0.3 um of diffusion space, which keeps Magic from merging their
# contact columns, and the tap sits above the short series device. Foot
# of both diffusions, the IN well's distance from the right edge, the
# space between the diffusions and the tap's corners from the series
# gate:
set diffusion_y  7.0
set in_inset     6.5
set source_gap   0.3
set tap_box      {-0.5 1.6 0.1 3.6}
set well_margin  0.62
set well_gap     2.0
set well_edge    0.9
set well_bottom  1.5

# gate pads and the heights of the BYPASSB and IN tracks
set pad_low      -0.30
set pad_high     -0.14
set bypass_y     -0.75
set in_y         -1.6
set track_width  0.4

# OUT: metal-4 line over a metal-3 VDD plate, with metal-4 VDD lines
# on both sides tying that plate to the capacitor's bottom plate
set out_width    1.0
set shield_half  2.6
set strap        {1.2 2.4}

# ------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------

device komid_filter_series {w 1 l 0.5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
device komid_filter_bypass {w 4 l 0.5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}

# The generator stops a cap_cmim at 30 um, short of the sizes in use,
# so its limits are raised to the side asked for.
foreach {cell side length} $sizes {
    passive ${cell}_resistor rppd [list w 0.5 l $length guard 0 bar 0 vias 0]
    extblock ${cell}_resistor
    passive ${cell}_capacitor cap_cmim [list w $side l $side wmax $side lmax $side guard 0]
}

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

foreach {cell side length} $sizes {
    load $cell -force
    box values 0 0 0 0

    # outline
    set top_half  [expr {$side / 2.0 - $top_inset}]
    set ring_in   [expr {$top_half + $ring_gap}]
    set ring_out  [expr {$ring_in + $ring_width}]
    set plate     [expr {2 * $ring_out}]
    set width     [expr {$plate + 2 * $plate_margin}]
    set plate_top [expr {$plate_bottom + $plate}]
    set height    [expr {$plate_top + $rail}]

    # PMOS pair near the right edge, sources facing each other
    set bypass_x [expr {$width - $in_inset}]
    set series_x [expr {$bypass_x - 2 * 0.59 - $source_gap}]
    place komid_filter_series $series_x [expr {$diffusion_y + 0.5}]
    place komid_filter_bypass $bypass_x [expr {$diffusion_y + 2.0}]

    # VDD n-well with its hole, then the IN well
    set in_left   [expr {$series_x - 0.59 - $well_margin}]
    set in_right  [expr {$bypass_x + 0.59 + $well_margin}]
    set in_bottom [expr {$diffusion_y - $well_margin}]
    set in_top    [expr {$diffusion_y + 4.0 + $well_margin}]
    rect nwell $well_edge $well_bottom [expr {$width - $well_edge}] [expr {$plate_top - $well_edge}]
    box values [expr {$in_left - $well_gap}]um [expr {$in_bottom - $well_gap}]um \
        [expr {$in_right + $well_gap}]um [expr {$in_top + $well_gap}]um
    erase nwell
    rect nwell $in_left $in_bottom $in_right $in_top

    # IN tap over the series device, joined to both sources
    lassign $tap_box dx1 dy1 dx2 dy2
    set tap_x1 [expr {$series_x + $dx1}]
    set tap_x2 [expr {$series_x + $dx2}]
    set tap_y1 [expr {$diffusion_y + $dy1}]
    set tap_y2 [expr {$diffusion_y + $dy2}]
    rect hvnsd $tap_x1 $tap_y1 $tap_x2 $tap_y2
    rect m1    [expr {$tap_x1 - 0.03}] [expr {$tap_y1 - 0.03}] [expr {$tap_x2 + 0.03}] [expr {$tap_y2 + 0.03}]
    rect hvnsc [expr {$tap_x1 + 0.07}] [expr {$tap_y1 + 0.07}] [expr {$tap_x2 - 0.07}] [expr {$tap_y2 - 0.07}]
    set join_y [expr {$diffusion_y + 1.3}]
    rect m1 [expr {$series_x + 0.26}] [expr {$diffusion_y + 0.5}] [expr {$series_x + 0.52}] [expr {$join_y + 0.3}]
    rect m1 [expr {$series_x - 0.05}] $join_y [expr {$bypass_x - 0.26}] [expr {$join_y + 0.3}]

    # IN down to its track and out to the right edge
    set tap_x    [expr {($tap_x1 + $tap_x2) / 2.0}]
    set tap_mid  [expr {($tap_y1 + $tap_y2) / 2.0}]
    set in_track [expr {$diffusion_y + $in_y}]
    via via1 $tap_x $tap_mid
    rect m2 [expr {$tap_x - 0.2}] [expr {$in_track - $track_width / 2.0}] [expr {$tap_x + 0.2}] $tap_mid
    rect m2 [expr {$tap_x - 0.2}] [expr {$in_track - $track_width / 2.0}] $width [expr {$in_track + $track_width / 2.0}]
    port_label IN m2 [expr {$width - 0.4}] [expr {$in_track - $track_width / 2.0}] $width [expr {$in_track + $track_width / 2.0}]

    # BYPASSB from the bypass gate to the right edge
    set bypass_track [expr {$diffusion_y + $bypass_y}]
    rect m1 [expr {$bypass_x - 0.18}] [expr {$diffusion_y + $pad_low}] [expr {$bypass_x + 0.18}] [expr {$diffusion_y + $pad_high}]
    rect m1 [expr {$bypass_x - 0.13}] $bypass_track [expr {$bypass_x + 0.13}] [expr {$diffusion_y + $pad_high}]
    via via1 $bypass_x $bypass_track
    rect m2 [expr {$bypass_x - 0.2}] [expr {$bypass_track - $track_width / 2.0}] $width [expr {$bypass_track + $track_width / 2.0}]
    port_label BYPASSB m2 [expr {$width - 0.4}] [expr {$bypass_track - $track_width / 2.0}] $width [expr {$bypass_track + $track_width / 2.0}]

    # series gate down to the VSS rail
    rect m1 [expr {$series_x - 0.18}] [expr {$diffusion_y + $pad_low}] [expr {$series_x + 0.18}] [expr {$diffusion_y + $pad_high}]
    rect m1 [expr {$series_x - 0.13}] 0 [expr {$series_x + 0.13}] [expr {$diffusion_y + $pad_high}]

    # resistor left of the IN well, MID end level with the series drain
    set resistor_x [expr {$in_left - $well_gap - 1.5}]
    set mid_y      [expr {$diffusion_y + 0.5}]
    set out_y      [expr {$mid_y + $length + 0.4}]
    place ${cell}_resistor $resistor_x [expr {($mid_y + $out_y) / 2.0}]
    rect m1 [expr {$resistor_x - 0.23}] [expr {$mid_y - 0.15}] [expr {$series_x - 0.26}] [expr {$mid_y + 0.15}]

    # VDD well tap, up into the metal-3 plate
    set well_tap_x [expr {$resistor_x - 1.6}]
    rect hvnsd [expr {$well_tap_x - 0.2}] [expr {$out_y - 2.0}] [expr {$well_tap_x + 0.2}] [expr {$out_y + 1.0}]
    rect m1    [expr {$well_tap_x - 0.23}] [expr {$out_y - 2.03}] [expr {$well_tap_x + 0.23}] [expr {$out_y + 1.03}]
    rect hvnsc [expr {$well_tap_x - 0.13}] [expr {$out_y - 1.93}] [expr {$well_tap_x + 0.13}] [expr {$out_y + 0.93}]

    # bypass drain to the resistor's OUT end
    set drain_x [expr {$bypass_x + 0.39}]
    via via1 $drain_x [expr {$diffusion_y + 3.6}]
    rect m2 [expr {$drain_x - 0.2}] [expr {$diffusion_y + 3.6}] [expr {$drain_x + 0.2}] [expr {$out_y + 0.2}]
    rect m2 $resistor_x [expr {$out_y - 0.2}] [expr {$drain_x + 0.2}] [expr {$out_y + 0.2}]

    # metal-3 VDD plate from the OUT end to the top edge, tied to the
    # rail and the well tap
    set shield_left  [expr {$resistor_x - $shield_half}]
    set shield_right [expr {$resistor_x + $shield_half}]
    rect m3 $shield_left [expr {$out_y - 1.0}] $shield_right $height
    stack $well_tap_x [expr {$out_y + 0.6}] 1 3
    foreach dx {-2.0 -1.2 1.2 2.0} {
        stack [expr {$resistor_x + $dx}] [expr {$height - $rail / 2.0}] 1 3
    }

    # OUT stack at the resistor's end, metal 4 up to the top edge
    stack_in_hole $resistor_x $out_y 1
    set out_left  [expr {$resistor_x - $out_width / 2.0}]
    set out_right [expr {$resistor_x + $out_width / 2.0}]
    rect m4 $out_left [expr {$out_y - 0.2}] $out_right $height
    port_label OUT m4 $out_left [expr {$height - 0.4}] $out_right $height

    # metal-4 VDD lines beside OUT, plate to plate
    lassign $strap near far
    foreach side {-1 1} {
        set x1 [expr {$resistor_x + $side * $near}]
        set x2 [expr {$resistor_x + $side * $far}]
        if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
        rect m4 $x1 [expr {$out_y + 0.5}] $x2 [expr {$plate_top - 0.5}]
        rect via3 [expr {$x1 + 0.1}] [expr {$out_y + 0.6}] [expr {$x2 - 0.1}] [expr {$plate_top - 0.6}]
        rect via4 [expr {$x1 + 0.1}] [expr {$out_y + 0.6}] [expr {$x2 - 0.1}] [expr {$plate_top - 0.6}]
    }

    # capacitor and the VDD plate
    set plate_x [expr {$width / 2.0}]
    set plate_y [expr {$plate_bottom + $plate / 2.0}]
    place ${cell}_capacitor $plate_x $plate_y
    rect m5 $plate_margin $plate_bottom [expr {$width - $plate_margin}] $plate_top

    # hole in the VDD plate for the OUT island
    set edge     [expr {$plate_y + $top_half}]
    set island_y [expr {$edge + 1.36}]
    box values [expr {$resistor_x - 0.6}]um [expr {$edge + 0.7}]um [expr {$resistor_x + 0.6}]um [expr {$island_y + 0.6}]um
    erase m5

    # VDD ring on top metal 1, open where the top plate leaves, with
    # TopVia1 down to the plate along it
    set gap_left  [expr {$resistor_x - 0.82 - $ring_gap - $plate_x}]
    set gap_right [expr {$resistor_x + 0.82 + $ring_gap - $plate_x}]
    set sides [list \
        -$ring_out -$ring_out $ring_out  -$ring_in \
        -$ring_out -$ring_out -$ring_in  $ring_out \
        $ring_in   -$ring_out $ring_out  $ring_out \
        -$ring_out $ring_in   $gap_left  $ring_out \
        $gap_right $ring_in   $ring_out  $ring_out]
    foreach {x1 y1 x2 y2} $sides {
        rect m6 [expr {$plate_x + $x1}] [expr {$plate_y + $y1}] [expr {$plate_x + $x2}] [expr {$plate_y + $y2}]
        rect via5 [expr {$plate_x + $x1 + 0.32}] [expr {$plate_y + $y1 + 0.32}] \
            [expr {$plate_x + $x2 - 0.32}] [expr {$plate_y + $y2 - 0.32}]
    }

    # top plate out on top metal 1 to a metal-5 island on the OUT line
    rect m6 [expr {$resistor_x - 0.82}] [expr {$edge - 1.0}] [expr {$resistor_x + 0.82}] [expr {$island_y + 0.63}]
    rect m5 [expr {$resistor_x - 0.31}] [expr {$island_y - 0.31}] [expr {$resistor_x + 0.31}] [expr {$island_y + 0.31}]
    rect via5 [expr {$resistor_x - 0.31}] [expr {$island_y - 0.31}] [expr {$resistor_x + 0.31}] [expr {$island_y + 0.31}]
    via via4 $resistor_x $island_y

    # rails, with a substrate tap under VSS
    rect hvpsd 0.5 0.3 [expr {$width - 0.5}] 0.62
    rect m1 0 0 $width $rail
    rect hvpsc 0.57 0.38 [expr {$width - 0.57}] 0.54
    port_label VSS m1 0 0 0.4 $rail
    rect m1 0 [expr {$height - $rail}] $width $height
    port_label VDD m1 0 [expr {$height - $rail}] 0.4 $height

    select top cell
    port makeall
    file mkdir build/layout
    gds write build/layout/$cell.gds
}

quit -noprompt
