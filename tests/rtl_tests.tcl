# ------------------------------------------------------------------
# rtl_tests.tcl    Known-answer tests of the decoder's Yosys and Icarus benches
# ------------------------------------------------------------------

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/harness.tcl
test_scratch rtl_tests

# ------------------------------------------------------------------
# Running and judging
# ------------------------------------------------------------------

# Each run gets its own folder as SIGNOFF_DIR, as sign-off gives it.
proc run_bench {name bench arguments} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set stdout [file join $folder stdout]
    set stderr [file join $folder stderr]
    if {[catch {exec tclsh benches/$bench {*}$arguments > $stdout 2> $stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [dict create status "not run" figures {} stderr $message]
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }
    set figures [dict create]
    foreach line [split [string trim [read_text $stdout]] \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    dict create status $status figures $figures stderr [string trim [read_text $stderr]]
}

# $test is an expr on the figure's value, held in $value
proc check_figure {name bench arguments figure test} {
    set run [run_bench $name $bench $arguments]
    if {[dict get $run status] != 0} {
        report $name "exit status [dict get $run status] ([dict get $run stderr])"
    } elseif {![dict exists [dict get $run figures] $figure]} {
        report $name "no $figure printed"
    } else {
        set value [dict get [dict get $run figures] $figure]
        report $name [expr {[expr $test] ? "" : "$figure = $value, expected $test"}]
    }
}

proc check_failure {name bench arguments} {
    set run [run_bench $name $bench $arguments]
    if {[dict get $run status] != 1} {
        report $name "exit status [dict get $run status], expected 1"
    } elseif {[dict size [dict get $run figures]] > 0} {
        report $name "figure printed on failure"
    } else {
        report $name ""
    }
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

set design  rtl/komid8_decoder.sv
set wrong   tests/cases/komid8_decoder_wrong.sv
set warning tests/cases/komid8_decoder_warning.sv

check_figure yosys_design_warnings  komid8_yosys.tcl  [list $design]  warnings {$value == 0}
check_figure yosys_design_cells     komid8_yosys.tcl  [list $design]  cells    {$value > 0}
check_figure yosys_warning          komid8_yosys.tcl  [list $warning] warnings {$value > 0}
check_figure icarus_design          komid8_icarus.tcl [list $design]  mismatches {$value == 0}
check_figure icarus_warning_correct komid8_icarus.tcl [list $warning] mismatches {$value == 0}

# T5 and T6 exchanged (both wrong at code 5) and T15 unknown at all 16 codes
check_figure icarus_wrong           komid8_icarus.tcl [list $wrong]   mismatches {$value == 18}

check_failure yosys_missing_source  komid8_yosys.tcl  [list tests/cases/nofile.sv]
check_failure icarus_missing_source komid8_icarus.tcl [list tests/cases/nofile.sv]

test_finish
