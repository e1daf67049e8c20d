# ------------------------------------------------------------------
# komid8_bias.tcl    types out the KOMID8 bias master
# ------------------------------------------------------------------
#
# usage: tclsh spice/komid8_bias.tcl ?OUTPUT?

source [file join [file dirname [info script]] komid8_map.tcl]

# Self-bias resistor, rppd 0.5 um wide. At 82.5 um the switched
# cascodes (ff, 125 C, wcs resistors, 3.0 V, low range) and the fixed
# source devices (ss, 125 C, bcs resistors, 3.0 V, high range) keep
# about the same least drain margin over 30 mismatch samples, 16 and
# 14 mV, six sigma of the margins' spread. Each micrometre longer costs
# the cascodes 4.0 mV and gives the source devices 3.2 mV.
set rb_length 82.5u

set output [expr {$argc > 0 ? [lindex $argv 0] : "spice/komid8_bias.spice"}]
set file [open $output w]
puts $file "* ------------------------------------------------------------------"
puts $file "* komid8_bias.spice    KOMID8 master, typed out by komid8_bias.tcl"
puts $file "* ------------------------------------------------------------------"
puts $file "* Generated file: edit spice/komid8_map.tcl or spice/komid8_bias.tcl"
puts $file "* and rerun. 80 slices of the array's own size, 20 fixed and 60"
puts $file "* switched, so the range ratio and the unit currents are set by"
puts $file "* counting. Fixed slices carry IREF alone in the high range, and all"
puts $file "* 80 share it in the low range."
puts $file ""
puts $file ".subckt komid8_bias VDD VSS IREF RANGE VBPM RANGEB"

for {set row 0} {$row < $master_rows} {incr row} {
    puts $file ""
    puts $file "* row $row"
    for {set column 0} {$column < $master_columns} {incr column} {
        set drain [expr {$master($row,$column) eq "fixed" ? "SF" : "SS"}]
        puts $file "XSr${row}c${column} $drain VBPM VDD VDD sg13_hv_pmos $source"
    }
}

puts $file ""
puts $file "* group cascodes at the array's current density, 2 uA/um in the high"
puts $file "* range, so the master's source devices see the array's drain voltage"
puts $file "* 5u: the 20 fixed slices, 10 uA in the high range"
puts $file "XCF VBPM IREF SF VDD sg13_hv_pmos w=5u l=0.5u ng=2"
puts $file "* 15u: the 60 switched slices, 7.5 uA in the low range"
puts $file "XCW SW IREF SS VDD sg13_hv_pmos w=15u l=0.5u ng=6"
puts $file ""
puts $file "* range switch, on while RANGE is low"
puts $file "* 3u/0.4u: 7.5 uA of switched slices, as in KOMID's master. Its overlap"
puts $file "* ties VBPM to RSEL, which sits at VSS in the low range, so a wider switch"
puts $file "* buys drain margin with supply step."
puts $file "XRS SW RSEL VBPM VDD sg13_hv_pmos w=3u l=0.4u ng=1"
puts $file ""
puts $file "* self-bias resistor over a VDD n-well"
puts $file "* 0.5u x $rb_length of rppd: about 43 kOhm, IREF x R_b near 0.43 V, which"
puts $file "* splits the drain margin evenly between the switched cascodes at ff,"
puts $file "* 125 C, wcs and the fixed source devices at ss, 125 C, bcs. The group"
puts $file "* cascodes run at four times a slice cascode's density, so their"
puts $file "* gate-source voltage and with it the drop are higher than a slice's."
puts $file "XRB VBPM IREF VDD rppd w=0.5u l=$rb_length b=0"
puts $file ""
puts $file "* RANGE buffer"
puts $file "* minimum hv devices: one gate load, no timing need"
puts $file "XI0N RANGEB RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1"
puts $file "XI0P RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1"
puts $file "XI1N RSEL RANGEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1"
puts $file "XI1P RSEL RANGEB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1"
puts $file ""
puts $file "* estimated wire loads"
puts $file "* gate line over a VDD plate as in the array: KOMID's 126 slices hold"
puts $file "* 2.0 fF from VBP to VSS, so 80 slices about 1.3 fF"
puts $file "XWBPM VBPM VSS cparasitic c=1.5f"
puts $file "* IREF reaches the two group cascodes and R_b within a few um"
puts $file "XWREF IREF VSS cparasitic c=1f"
puts $file "* Source nets, a track down each column and a bus over VDD metal:"
puts $file "* KOMID's extracted switched drains hold 0.46 fF to VSS and 9.9 fF to"
puts $file "* VDD for 15 slices"
puts $file "XWSFD SF VDD cparasitic c=13f"
puts $file "XWSFS SF VSS cparasitic c=1f"
puts $file "XWSSD SS VDD cparasitic c=40f"
puts $file "XWSSS SS VSS cparasitic c=2f"
puts $file "* switched cascode to the range switch, a few um"
puts $file "XWSW SW VSS cparasitic c=1f"
puts $file "* RANGE pin route and the buffer's short nets"
puts $file "XWRA RANGE VSS cparasitic c=3f"
puts $file "XWRS RSEL VSS cparasitic c=2f"
puts $file ""
puts $file ".ends komid8_bias"
close $file
