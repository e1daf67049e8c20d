# ------------------------------------------------------------------
# komid8_bias.tcl    types out the KOMID8 bias master
# ------------------------------------------------------------------
#
# usage: tclsh spice/komid8_bias.tcl ?OUTPUT?

source [file join [file dirname [info script]] komid8_map.tcl]

# Self-bias resistor, rppd 0.5 um wide. At 58.5 um the switched
# cascodes (ff, 125 C, wcs resistors, 3.0 V) and the source devices
# (ss, 125 C, bcs resistors, 3.0 V) keep the same least drain margin
# over 30 mismatch samples, 52 mV each. Each micrometre longer costs
# the cascodes 4.0 mV and gives the source devices 3.2 mV.
set rb_length 58.5u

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
        set name r${row}c${column}
        set drain [expr {$master($row,$column) eq "fixed" ? "VBPM" : "SW"}]
        puts $file "XS$name N$name VBPM VDD VDD sg13_hv_pmos $source"
        puts $file "XC$name $drain IREF N$name VDD sg13_hv_pmos $cascode"
    }
}

puts $file ""
puts $file "* range switch, on while RANGE is low"
puts $file "* 3u/0.4u: 7.5 uA of switched slices, as in KOMID's master"
puts $file "XRS SW RSEL VBPM VDD sg13_hv_pmos w=3u l=0.4u ng=1"
puts $file ""
puts $file "* self-bias resistor over a VDD n-well"
puts $file "* 0.5u x $rb_length of rppd: about 30 kOhm, IREF x R_b near 0.30 V, which"
puts $file "* splits the drain margin evenly between the switched cascodes at ff,"
puts $file "* 125 C, wcs and the source devices at ss, 125 C, bcs. The drop is below"
puts $file "* KOMID's 0.47 V because at a quarter of the slice current the cascode's"
puts $file "* gate-source voltage falls further than its saturation voltage."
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
puts $file "* gate lines over a VDD plate as in the array: KOMID's 126 slices hold"
puts $file "* 2.0 fF (VBP) and 3.5 fF (VCP) to VSS, so 80 slices about 1.3 and 2.2 fF"
puts $file "XWBPM VBPM VSS cparasitic c=1.5f"
puts $file "XWREF IREF VSS cparasitic c=2.5f"
puts $file "* switched drains, a track down each column and a bus over VDD metal:"
puts $file "* KOMID's extracted SW holds 0.46 fF to VSS and 9.9 fF to VDD for 15"
puts $file "* slices, so 60 slices about 2 fF and 40 fF"
puts $file "XWSWS SW VSS cparasitic c=2f"
puts $file "XWSWD SW VDD cparasitic c=40f"
puts $file "* RANGE pin route and the buffer's short nets"
puts $file "XWRA RANGE VSS cparasitic c=3f"
puts $file "XWRS RSEL VSS cparasitic c=2f"
puts $file ""
puts $file ".ends komid8_bias"
close $file
