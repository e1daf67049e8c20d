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
    load komid_scratch_$name -force
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name nf 1 m 1 guard 0 doports 0 {*}$parameters
    set generated [cellname list children komid_scratch_$name]
    cellname rename $generated $name

    load $name
    select top cell
    box values -20um -20um 20um 20um
    select clear
    select area $gate
    lassign [select bbox] x1 y1 x2 y2
    set centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# instance of NAME with its gate centre at x, y
proc place {name x y} {
    global centre
    lassign $centre($name) dx dy
    getcell $name child 0 0 parent [expr {$x - $dx}]um [expr {$y - $dy}]um
}

# Resistor or capacitor cell named NAME from the kit's generator of
# TYPE, placed by place with the middle of its bounding box at x, y.
proc passive {name type parameters} {
    global centre
    load komid_scratch_$name -force
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name doports 0 {*}$parameters
    set generated [cellname list children komid_scratch_$name]
    cellname rename $generated $name

    load $name
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
