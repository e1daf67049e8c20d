# ------------------------------------------------------------------
# draw.tcl    Magic drawing helpers shared by the layout scripts
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# square cut with 0.1 um pads on both metals
proc via {cut x y} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# ------------------------------------------------------------------
# Devices from the kit's generator
# ------------------------------------------------------------------

# One transistor cell named NAME from the kit's generator (sg13_hv_pmos
# unless TYPE says otherwise), and the offset from its origin to the
# centre of its gate area, kept in centre(NAME). The parameters go to
# the generator as separate key and value arguments.
proc device {name parameters {type sg13_hv_pmos}} {
    global centre
    set gate [dict get {sg13_hv_pmos hvpfet sg13_hv_nmos hvnfet} $type]
    generate $name $type [concat {nf 1 m 1 guard 0} $parameters]

    select top cell
    box values -20um -20um 20um 20um
    select clear
    select area $gate
    lassign [select bbox] x1 y1 x2 y2
    set centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Cell named NAME from the kit's generator of TYPE, loaded for editing.
# The generator draws into a scratch parent, whose child is renamed.
proc generate {name type parameters} {
    load komid_scratch_$name -force
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name doports 0 {*}$parameters
    set generated [cellname list children komid_scratch_$name]
    cellname rename $generated $name
    load $name
}

# instance of NAME with its gate centre at x, y
proc place {name x y} {
    global centre
    lassign $centre($name) dx dy
    getcell $name child 0 0 parent [expr {$x - $dx}]um [expr {$y - $dy}]um
}

# ------------------------------------------------------------------
# Unit slice, shared by the array and the bias master
# ------------------------------------------------------------------

# Gate centres from a slice's lower-left corner, cascode left of its
# source, and the internal node's strap above the gates. The slice's
# n-well tap strip runs along its foot, 0.1 um to 0.5 um up.
set slice_cascode_x 1.1
set slice_source_x  9.1
set slice_gate_y    3.2
set slice_node_y    0.25

# A live device keeps its upper gate contact with its via. A tied
# device has its lower gate contact and no vias, so every terminal
# drops to the tap strip in metal 1. The tied source keeps its upper
# contact too, which is long enough for the metal-1 area rule.
proc slice_devices {} {
    foreach {name parameters} {
        komid_source       {w 4 l 4   topc 1 botc 0 viasrc 0 viadrn 0}
        komid_cascode      {w 1 l 0.5 topc 1 botc 0 viasrc 0}
        komid_source_tie   {w 4 l 4   topc 1 botc 1 viasrc 0 viadrn 0 viagate 0}
        komid_cascode_tie  {w 1 l 0.5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
    } {
        device $name $parameters
    }
}

# internal node and source strap of a slice at x0, y0
proc slice_straps {x0 y0} {
    global slice_cascode_x slice_source_x slice_gate_y slice_node_y
    set xc [expr {$x0 + $slice_cascode_x}]
    set xs [expr {$x0 + $slice_source_x}]
    set yn [expr {$y0 + $slice_gate_y + $slice_node_y}]
    rect m1 [expr {$xc + 0.29}] [expr {$yn - 0.15}] [expr {$xs - 2.04}] [expr {$yn + 0.15}]
    rect m1 [expr {$xs + 2.04}] [expr {$y0 + 0.3}] [expr {$xs + 2.34}] [expr {$y0 + 1.3}]
}

# live slice; its gates and the cascode drain are left to the caller
proc slice {x0 y0} {
    global slice_cascode_x slice_source_x slice_gate_y
    slice_straps $x0 $y0
    set yg [expr {$y0 + $slice_gate_y}]
    place komid_source  [expr {$x0 + $slice_source_x}] $yg
    place komid_cascode [expr {$x0 + $slice_cascode_x}] $yg
}

# dummy slice with every terminal on the tap strip
proc dummy_slice {x0 y0} {
    global slice_cascode_x slice_source_x slice_gate_y slice_node_y
    slice_straps $x0 $y0
    set xc [expr {$x0 + $slice_cascode_x}]
    set xs [expr {$x0 + $slice_source_x}]
    set yg [expr {$y0 + $slice_gate_y}]
    set yn [expr {$yg + $slice_node_y}]
    place komid_source_tie  $xs $yg
    place komid_cascode_tie $xc $yg
    rect m1 [expr {$xc - 0.59}] [expr {$y0 + 0.3}] [expr {$xc - 0.29}]  [expr {$yg - 0.35}]
    rect m1 [expr {$xc - 0.59}] [expr {$y0 + 0.3}] [expr {$xc + 0.215}] [expr {$yg - 0.615}]
    rect m1 [expr {$x0 + 2.6}]  [expr {$y0 + 0.3}] [expr {$x0 + 2.9}]   [expr {$yn - 0.15}]
    rect m1 [expr {$xs - 1.94}] [expr {$y0 + 0.3}] [expr {$xs + 2.34}]  [expr {$yg - 2.115}]
}

# ------------------------------------------------------------------
# Resistors and capacitors from the kit's generator
# ------------------------------------------------------------------

# Resistor or capacitor cell named NAME from the kit's generator of
# TYPE, placed by place with the middle of its bounding box at x, y.
proc passive {name type parameters} {
    global centre
    generate $name $type $parameters
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Magic writes rppd without EXTBlock, which the kit's LVS and Magic's
# own GDS reader need to see the resistor. A mask hint on the resistor
# cell adds it over the p+ implant, 0.18 um around the poly.
proc extblock {name} {
    load $name
    units internal
    box values -100000 -100000 100000 100000
    select area poly
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set grow 36
    property MASKHINTS_EXTBLOCK [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
        [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    units microns
}

# ------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------

# Via stack from metal FROM to metal 4 through a hole in a metal-3
# plate. Erasing the hole takes the pads of the vias in it, so the
# stack is drawn after it.
proc stack_in_hole {x y from} {
    box values [expr {$x - 0.45}]um [expr {$y - 0.45}]um [expr {$x + 0.45}]um [expr {$y + 0.45}]um
    erase m3
    stack $x $y $from 4
}

# label NAME on LAYER over a rectangle, a port once the cell is finished
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
}
