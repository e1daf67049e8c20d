# ------------------------------------------------------------------
# komid8_icarus.tcl    Icarus run of the decoder's self-checking bench
# ------------------------------------------------------------------

# usage: tclsh benches/komid8_icarus.tcl ?source? ?testbench?
# from the project's root, with SIGNOFF_DIR set to the run folder

set source    [expr {$argc > 0 ? [lindex $argv 0] : "rtl/komid8_decoder.sv"}]
set testbench [expr {$argc > 1 ? [lindex $argv 1] : "rtl/komid8_decoder_tb.sv"}]

proc fail {message} {
    puts stderr "komid8_icarus: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $env(SIGNOFF_DIR)
file mkdir $run_dir
set image [file join $run_dir komid8_decoder_tb.vvp]
set log   [file join $run_dir vvp.log]
file delete -force $image $log

# ------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------

if {[catch {exec iverilog -g2012 -o $image [file normalize $source] [file normalize $testbench] \
        > [file join $run_dir iverilog.log] 2>@1} message]} {
    fail "iverilog failed, see [file join $run_dir iverilog.log]"
}
if {[catch {exec vvp -n $image > $log 2>@1} message]} {
    fail "vvp failed, see $log"
}

if {[catch {open $log r} channel]} {
    fail "cannot read $log"
}
set text [read $channel]
close $channel

# ------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------

# the testbench prints its count once, after the last code
set counts [regexp -all -inline -line {^mismatches = (\d+)$} $text]
if {[llength $counts] != 2} {
    fail "no single mismatch count in $log"
}
puts "mismatches = [lindex $counts 1]"
