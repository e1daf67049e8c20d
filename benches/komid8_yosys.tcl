# ------------------------------------------------------------------
# komid8_yosys.tcl    Yosys synthesis of the decoder's SystemVerilog
# ------------------------------------------------------------------

# usage: tclsh benches/komid8_yosys.tcl ?source?
# from the project's root, with SIGNOFF_DIR set to the run folder

set source [expr {$argc > 0 ? [lindex $argv 0] : "rtl/komid8_decoder.sv"}]
set top    komid8_decoder

proc fail {message} {
    puts stderr "komid8_yosys: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $env(SIGNOFF_DIR)
file mkdir $run_dir
set log [file join $run_dir yosys.log]
file delete -force $log

# ------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------

set script "read_verilog -sv [file normalize $source]; synth -top $top; stat"
if {[catch {exec yosys -l $log -p $script > [file join $run_dir yosys.out] 2>@1} message]} {
    fail "yosys failed, see $log"
}

if {[catch {open $log r} channel]} {
    fail "cannot read $log"
}
set text [read $channel]
close $channel

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Yosys's own warnings, some after a file and line. ABC's note that the
# network is combinational ("ABC: Warning: ...") comes with every
# logic-only design and is left out, as Yosys's closing count leaves it.
set warnings 0
foreach line [split $text \n] {
    if {[string match "*Warning: *" $line] && ![string match "ABC: *" $line]} {
        incr warnings
    }
}
if {[regexp -line {^Warnings: \d+ unique messages, (\d+) total$} $text -> total] && $total > $warnings} {
    set warnings $total
}

# the cell count of the last stat, the one run here
set counts [regexp -all -inline -line {^\s*(\d+)\s+cells\s*$} $text]
if {[llength $counts] == 0} {
    fail "no cell count in $log"
}
set cells [lindex $counts end]

if {![regexp {End of script} $text]} {
    fail "yosys stopped before the end of its script, see $log"
}

puts "warnings = $warnings"
puts "cells = $cells"
