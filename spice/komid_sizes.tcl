# ------------------------------------------------------------------
# komid_sizes.tcl    types out the filter and driver of each size
# ------------------------------------------------------------------
#
# usage: tclsh spice/komid_sizes.tcl ?FOLDER?
#
# Each drawn cell needs fixed sizes for LVS, so the parameterised
# komid_filter.spice and komid_driver.spice are the schematics that
# carry the reasons, and this script copies them once for each size
# in use with every {expression} worked out.

set folder [expr {$argc > 0 ? [lindex $argv 0] : "spice"}]
set source [file dirname [info script]]

# cell, template, parameters, use
set sizes {
    komid_filter_bp komid_filter {cw 46u cl 46u rl 22u} "VBP filter"
    komid_filter_cp komid_filter {cw 40u cl 40u rl 10u} "VCP filter"
    komid_driver_1  komid_driver {k 1}                  "driver of bits 0 to 3"
    komid_driver_2  komid_driver {k 2}                  "driver of bit 4"
    komid_driver_4  komid_driver {k 4}                  "driver of bit 5"
}

# KOMID8 filters
# VBP: the 510 array gates hold the line, so the capacitor stays small.
# The rppd sets the low-range time constant (0.29 us at tt), which the
# range change from high to low settles through. A 16 um rppd took that
# change to 3.73 us at slow_cold for 0.03 LSB less supply step.
lappend sizes komid8_filter_bp komid_filter {cw 12u cl 12u rl 12u} "KOMID8 VBP filter"

# VCP: the cascodes' overlap to the bit nets pulls VCP during a supply
# step. A larger capacitor lowers the step but slows the range change
# from low to high, which the bypass puts the capacitor in: 73 um gave
# 0.07 LSB less step and 0.3 us more change at the worst corners. One
# cap_cmim holds at most 8 pF, so four times KOMID's 2.4 pF is out of
# reach. The short rppd lets the capacitor hold the IREF pin to VDD.
lappend sizes komid8_filter_cp komid_filter {cw 62u cl 62u rl 2u} "KOMID8 VCP filter"

# Estimated wire loads of the KOMID8 filters, which are not drawn yet.
# KOMID's drawn filters put MID between the series PMOS and the rppd
# within a few um; IN and OUT carry the top level's route estimates.
set filter_loads {"* estimated wire load, a few um of metal 1" "XWMID MID VSS cparasitic c=1f"}

# SPICE number to a Tcl double, and back with a micro suffix
proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        return [expr {$suffix eq "" ? double($number) : $number * [dict get $scale $suffix]}]
    }
    error "not a number: $text"
}

proc micro {number} {
    set text [format %.4f [expr {$number * 1e6}]]
    return "[string trimright [string trimright $text 0] .]u"
}

proc evaluate {expression parameters} {
    foreach {name number} $parameters {
        regsub -all "\\m$name\\M" $expression "($number)" expression
    }
    regsub -all {([0-9.]+)u\M} $expression {(\1e-6)} expression
    return [micro [expr $expression]]
}

foreach {cell template parameters use} $sizes {
    set channel [open [file join $source $template.spice]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    set values {}
    foreach {name text} $parameters {
        lappend values $name [value $text]
    }

    set output [list \
        "* ------------------------------------------------------------------" \
        "* $cell.spice    $use, typed out by komid_sizes.tcl" \
        "* ------------------------------------------------------------------" \
        "* Generated file: edit spice/$template.spice or spice/komid_sizes.tcl" \
        "* and rerun the script. Sizes: $parameters"]
    set body false
    foreach line $lines {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            regsub -all {\s+\w+=\S+} $ports "" ports
            lappend output "" ".subckt $cell $ports"
            set body true
            continue
        }
        if {!$body} continue
        if {[regexp {^\.ends} $line]} {
            if {[string match komid8_filter_* $cell]} {
                lappend output {*}$filter_loads ""
            }
            lappend output ".ends $cell"
            break
        }
        while {[regexp {\{([^\}]*)\}} $line -> expression]} {
            set line [string map [list "{$expression}" [evaluate $expression $values]] $line]
        }
        lappend output $line
    }

    set channel [open [file join $folder $cell.spice] w]
    puts $channel [join $output \n]
    close $channel
}
