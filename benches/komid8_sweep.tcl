# ------------------------------------------------------------------
# komid8_sweep.tcl    code table of one range into sweep.txt
# ------------------------------------------------------------------
#
# usage: tclsh komid8_sweep.tcl RANGE TABLE SWEEP
#
# TABLE is ngspice's wrdata output with a single scale: code, current
# and IREF a line. Its lines are appended to SWEEP in the format of
# tools/dnl_inl.tcl with twelve significant digits, where ngspice's echo
# would give six (0.001 LSB at high-range full scale).

if {$argc != 3} {
    puts stderr "usage: tclsh komid8_sweep.tcl RANGE TABLE SWEEP"
    exit 1
}
lassign $argv range table sweep

set input [open $table r]
set lines {}
while {[gets $input line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]} {
        puts stderr "komid8_sweep: $table: unreadable line \"$line\""
        exit 1
    }
    lassign $fields code current reference
    lappend lines [format "%s %d %.12g %.12g" $range [expr {round($code)}] $current $reference]
}
close $input

set output [open $sweep a]
puts $output [join $lines \n]
close $output
