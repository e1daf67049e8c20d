# ------------------------------------------------------------------
# run_tests.tcl    Known-answer tests of the DNL and INL extraction
# ------------------------------------------------------------------

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/harness.tcl
test_scratch dnl_inl_tests

# Figure tolerance, relative, with a floor for figures of zero
set relative 1e-6
set floor    1e-9

# ------------------------------------------------------------------
# Running and judging
# ------------------------------------------------------------------

proc case {name} {
    return tests/cases/$name.txt
}

proc run_tool {arguments} {
    set stdout [file join $::scratch stdout]
    set stderr [file join $::scratch stderr]
    if {[catch {exec tclsh tools/dnl_inl.tcl {*}$arguments > $stdout 2> $stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [dict create status "not run" stdout "" stderr $message]
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }
    dict create status $status stdout [read_text $stdout] stderr [read_text $stderr]
}

proc figure_problem {run expected} {
    set stderr [string trim [dict get $run stderr]]
    if {[dict get $run status] != 0} {
        return "exit status [dict get $run status] ($stderr)"
    }
    if {$stderr ne ""} {
        return "unexpected stderr ($stderr)"
    }

    set lines [split [string trim [dict get $run stdout]] \n]
    set figures [dict create]
    foreach line $lines {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            return "unreadable line \"$line\""
        }
        dict set figures $figure $value
    }
    if {[llength $lines] != [dict size $expected]
            || [lsort [dict keys $figures]] ne [lsort [dict keys $expected]]} {
        return "printed [join $lines {, }], expected [join [dict keys $expected] {, }]"
    }

    dict for {figure value} $expected {
        set printed [dict get $figures $figure]
        if {abs($printed - $value) > $::relative * abs($value) + $::floor} {
            return "$figure = $printed, expected $value"
        }
    }
    return ""
}

# The message must be one line on stderr, matching a glob pattern
proc failure_problem {run pattern} {
    set stderr [string trim [dict get $run stderr]]
    if {[dict get $run status] != 1} {
        return "exit status [dict get $run status], expected 1 ($stderr)"
    }
    if {[string first = [dict get $run stdout]] >= 0} {
        return "figure printed on failure"
    }
    if {[string first \n $stderr] >= 0 || ![string match $pattern $stderr]} {
        return "message \"$stderr\" does not match \"$pattern\""
    }
    return ""
}

proc check_figures {name arguments expected} {
    report $name [figure_problem [run_tool $arguments] $expected]
}

proc check_failure {name arguments pattern} {
    report $name [failure_problem [run_tool $arguments] $pattern]
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

set ideal {
    dnl_low_lsb     0
    dnl_high_lsb    0
    inl_low_lsb     0
    inl_high_lsb    0
    fs_low_err_pct  0
    fs_high_err_pct 0
    range_ratio     4
}
check_figures ideal           [list [case ideal]] $ideal
check_figures ideal_linearity [list --figures linearity [case ideal]] $ideal

# Low range, 1.3 uA step into code 32, so the endpoint LSB is 63.3/63 uA
# and INL peaks with opposite signs at codes 31 and 32
set lsb [expr {63.3 / 63}]
set step [dict merge $ideal [dict create \
    dnl_low_lsb    [expr {1.3 / $lsb - 1}] \
    inl_low_lsb    [expr {32.3 / $lsb - 32}] \
    fs_low_err_pct [expr {100 * (63.3 / 63 - 1)}] \
    range_ratio    [expr {252 / 63.3}]]]
check_figures dnl_step [list [case dnl_step]] $step
check_figures shuffled [list [case shuffled]] $step

# Step errors of +a at code 20, -a/2 at 45 and 46, -a/3 at 50 and +a/3
# at 55, so DNL is worst at +a against -a/2 and INL at +a against -a/3
check_figures worst_positive [list [case worst_positive]] [dict merge $ideal {
    dnl_low_lsb  0.6
    dnl_high_lsb 0.3
    inl_low_lsb  0.6
    inl_high_lsb 0.3
}]
check_figures worst_negative [list [case worst_negative]] [dict merge $ideal {
    dnl_low_lsb  0.3
    dnl_high_lsb 0.45
    inl_low_lsb  0.3
    inl_high_lsb 0.45
}]

# Low 1.26 uA + k x 1 uA against IREF 10 uA, high k x 4.137 uA against
# IREF 10.5 uA; IREF reads 9.9 uA on every other line
check_figures full_scale [list [case full_scale]] [dict merge $ideal [dict create \
    fs_low_err_pct  2.0 \
    fs_high_err_pct -1.5 \
    range_ratio     [expr {(4.137 * 63) / (1.26 + 63)}]]]

# Low k + 0.001 k (63 - k) LSB, high k - 0.0005 k (63 - k) LSB
check_figures bow [list [case bow]] [dict merge $ideal [dict create \
    dnl_low_lsb  [expr {0.001 * 62}] \
    dnl_high_lsb [expr {0.0005 * 62}] \
    inl_low_lsb  [expr {0.001 * 31 * 32}] \
    inl_high_lsb [expr {0.0005 * 31 * 32}]]]

check_figures function_low_worst  [list --figures function [case worst_positive]] {worst_error_lsb 0.6}
check_figures function_high_worst [list --figures function [case worst_negative]] {worst_error_lsb 0.45}
check_figures function_step       [list --figures function [case dnl_step]] {worst_error_lsb 0.3}

# Worst code against code x IREF / 10 (low) and code x 0.4 IREF (high)
check_figures function_range_stuck [list --figures function [case high_equals_low]] \
    {worst_error_lsb 47.25}
check_figures function_gain        [list --figures function [case gain_high]] {worst_error_lsb 1.26}
check_figures function_code_low    [list --figures function [case worst_code_low]] {worst_error_lsb 0.4}
check_figures function_code_high   [list --figures function [case worst_code_high]] {worst_error_lsb 0.4}

# Each code against its own IREF: 9.9 uA but at code 63, so code 62 of
# the high range (4.137 uA a code) is worst, above the low range's 1.90
check_figures function_full_scale  [list --figures function [case full_scale]] \
    [dict create worst_error_lsb [expr {4.137 * 62 / 3.96 - 62}]]

# Model against transistors, each code in the reference's LSB
check_figures model_same      [list --figures model [case ideal] [case ideal]] {max_error_lsb 0}
check_figures model_code_low  [list --figures model [case ideal] [case worst_code_low]] {max_error_lsb 0.4}
check_figures model_code_high [list --figures model [case ideal] [case worst_code_high]] {max_error_lsb 0.4}
check_figures model_reversed  [list --figures model [case worst_code_high] [case ideal]] {max_error_lsb 0.4}
check_figures model_gain      [list --figures model [case ideal] [case gain_high]] {max_error_lsb 1.26}
check_figures model_range     [list --figures model [case ideal] [case high_equals_low]] {max_error_lsb 47.25}

# Per-code table, code 32 of the low range carries the 1.3 LSB step
set run [run_tool [list --figures codes [case dnl_step]]]
set lines [split [string trim [dict get $run stdout]] \n]
set problem ""
if {[dict get $run status] != 0} {
    set problem "exit status [dict get $run status]"
} elseif {[llength $lines] != 129} {
    set problem "[llength $lines] lines, expected 129"
} elseif {[lindex $lines 33] ne [format "low  32 %+.6f %+.6f" [expr {1.3 / $lsb - 1}] [expr {32.3 / $lsb - 32}]]} {
    set problem "code 32 reads \"[lindex $lines 33]\""
} elseif {![regexp {^high 63 [-+]0\.000000 [-+]0\.000000$} [lindex $lines end]]} {
    set problem "last line reads \"[lindex $lines end]\""
}
report codes_step $problem

file copy -force [case dnl_step] [file join $scratch sweep.txt]
set env(SIGNOFF_DIR) $scratch
check_figures default_file {} $step

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

check_failure truncated [list [case truncated]] \
    "dnl_inl: [case truncated]: range high has 40 of 64 codes, missing 40..63"
check_failure truncated_function [list --figures function [case truncated]] \
    "dnl_inl: [case truncated]: range high has 40 of 64 codes, missing 40..63"
check_failure missing_range [list [case missing_range]] \
    "dnl_inl: [case missing_range]: range high *missing"
check_failure garbled_current [list [case garbled_current]] \
    "dnl_inl: [case garbled_current]: line 118: *current*nan*"
check_failure garbled_fields [list [case garbled_fields]] \
    "dnl_inl: [case garbled_fields]: line 21: *4 fields*3*"
check_failure joined_lines [list [case joined_lines]] \
    "dnl_inl: [case joined_lines]: line 21: *4 fields*8*"
check_failure unknown_range [list [case unknown_range]] \
    "dnl_inl: [case unknown_range]: line 76: *range*mid*"
check_failure code_out_of_range [list [case code_out_of_range]] \
    "dnl_inl: [case code_out_of_range]: line 67: *code*64*"
check_failure code_not_integer [list [case code_not_integer]] \
    "dnl_inl: [case code_not_integer]: line 21: *code*17.5*"
check_failure duplicate_code [list [case duplicate_code]] \
    "dnl_inl: [case duplicate_code]: line 22: code 17 of range low*twice*"
check_failure reversed_sign [list [case reversed_sign]] \
    "dnl_inl: [case reversed_sign]: range high *endpoint step*"
check_failure iref_zero [list [case iref_zero]] \
    "dnl_inl: [case iref_zero]: range low *IREF*"
check_failure missing_file [list [case absent]] \
    "dnl_inl: [case absent]: *"
check_failure unknown_figure_set [list --figures spectrum [case ideal]] \
    "dnl_inl: *spectrum*"

check_failure model_truncated [list --figures model [case ideal] [case truncated]] \
    "dnl_inl: [case truncated]: range high has 40 of 64 codes, missing 40..63"
check_failure model_reference_truncated [list --figures model [case truncated] [case ideal]] \
    "dnl_inl: [case truncated]: range high has 40 of 64 codes, missing 40..63"
check_failure model_garbled [list --figures model [case ideal] [case garbled_current]] \
    "dnl_inl: [case garbled_current]: line 118: *current*nan*"
check_failure model_missing_file [list --figures model [case ideal] [case absent]] \
    "dnl_inl: [case absent]: *"
check_failure model_one_file [list --figures model [case ideal]] "dnl_inl: usage: *"
check_failure codes_truncated [list --figures codes [case truncated]] \
    "dnl_inl: [case truncated]: range high has 40 of 64 codes, missing 40..63"

unset env(SIGNOFF_DIR)
check_failure no_signoff_dir {} "dnl_inl: *SIGNOFF_DIR*"

# ------------------------------------------------------------------
# 8-bit sweeps
# ------------------------------------------------------------------

check_figures ideal8 [list --bits 8 [case ideal8]] $ideal

# Low c + 0.3 [c >= 128] + 1e-5 c (255 - c) LSB, high c - 0.25 [c >= 64]
# - 5e-6 c (255 - c) LSB. With k = 255 / (255 + s), DNL at the carry m
# is k (1 + s + b (256 - 2m)) - 1 and INL there s (255 - m) / (255 + s)
# + k b m (255 - m); each bow is too shallow to move either off the carry.
proc carry_dnl {step bow carry} {
    expr {abs(255.0 / (255 + $step) * (1 + $step + $bow * (256 - 2 * $carry)) - 1)}
}
proc carry_inl {step bow carry} {
    expr {abs($step * (255 - $carry) / (255 + $step)
              + 255.0 / (255 + $step) * $bow * $carry * (255 - $carry))}
}
check_figures step_bow8 [list --bits 8 [case step_bow8]] [dict create \
    dnl_low_lsb     [carry_dnl 0.3 1e-5 128] \
    dnl_high_lsb    [carry_dnl -0.25 -5e-6 64] \
    inl_low_lsb     [carry_inl 0.3 1e-5 128] \
    inl_high_lsb    [carry_inl -0.25 -5e-6 64] \
    fs_low_err_pct  [expr {100 * (255.3 / 255 - 1)}] \
    fs_high_err_pct [expr {100 * (254.75 / 255 - 1)}] \
    range_ratio     [expr {4 * 254.75 / 255.3}]]

# Worst code against code x 0.025 IREF (low) and code x 0.1 IREF (high):
# low code 128 is 0.3 + 1e-5 x 128 x 127 off, above the high range's
# 0.25 + 5e-6 x 128 x 127 at code 128
check_figures function_step_bow8 [list --bits 8 --figures function [case step_bow8]] \
    [dict create worst_error_lsb [expr {0.3 + 1e-5 * 128 * 127}]]
check_figures function_code8_low  [list --bits 8 --figures function [case worst_code8_low]] \
    {worst_error_lsb 0.4}
check_figures function_code8_high [list --figures function --bits 8 [case worst_code8_high]] \
    {worst_error_lsb 0.4}

# Reduced set, 46 codes a range, codes written with three digits
check_figures reduced_ideal [list --bits 8 --set reduced --figures function [case reduced_ideal]] \
    {worst_error_lsb 0}
check_figures reduced_low_worst [list --bits 8 --set reduced --figures function [case reduced_low_worst]] \
    {worst_error_lsb 0.4}
check_figures reduced_high_worst [list --set reduced --figures function --bits 8 [case reduced_high_worst]] \
    {worst_error_lsb 0.4}
check_figures reduced_model_same \
    [list --bits 8 --set reduced --figures model [case reduced_ideal] [case reduced_ideal]] {max_error_lsb 0}
check_figures reduced_model_low \
    [list --bits 8 --set reduced --figures model [case reduced_ideal] [case reduced_low_worst]] {max_error_lsb 0.4}
check_figures reduced_model_reversed \
    [list --bits 8 --set reduced --figures model [case reduced_high_worst] [case reduced_ideal]] {max_error_lsb 0.4}
check_figures model8_full \
    [list --bits 8 --figures model [case ideal8] [case worst_code8_high]] {max_error_lsb 0.4}

# Per-code table, code 128 of the low range carries the step
set run [run_tool [list --bits 8 --figures codes [case step_bow8]]]
set lines [split [string trim [dict get $run stdout]] \n]
set problem ""
set low_128 [format "low  128 %+.6f %+.6f" [carry_dnl 0.3 1e-5 128] [carry_inl 0.3 1e-5 128]]
set high_64 [format "high  64 %+.6f %+.6f" -[carry_dnl -0.25 -5e-6 64] -[carry_inl -0.25 -5e-6 64]]
if {[dict get $run status] != 0} {
    set problem "exit status [dict get $run status]"
} elseif {[llength $lines] != 513} {
    set problem "[llength $lines] lines, expected 513"
} elseif {[lindex $lines 129] ne $low_128} {
    set problem "low code 128 reads \"[lindex $lines 129]\", expected \"$low_128\""
} elseif {[lindex $lines 321] ne $high_64} {
    set problem "high code 64 reads \"[lindex $lines 321]\", expected \"$high_64\""
}
report codes_step_bow8 $problem

check_failure truncated8 [list --bits 8 [case truncated8]] \
    "dnl_inl: [case truncated8]: range high has 200 of 256 codes, missing 200..255"
check_failure truncated8_function [list --bits 8 --figures function [case truncated8]] \
    "dnl_inl: [case truncated8]: range high has 200 of 256 codes, missing 200..255"
check_failure code_out_of_range8 [list --bits 8 [case code_out_of_range8]] \
    "dnl_inl: [case code_out_of_range8]: line 259: *code*256*"
check_failure eight_bits_read_as_six [list [case ideal8]] \
    "dnl_inl: [case ideal8]: line 68: *code*64*"
check_failure six_bits_read_as_eight [list --bits 8 [case ideal]] \
    "dnl_inl: [case ideal]: range low has 64 of 256 codes, missing 64..255"
check_failure reduced_missing [list --bits 8 --set reduced --figures function [case reduced_missing]] \
    "dnl_inl: [case reduced_missing]: range high has 45 of 46 codes, missing 64"
check_failure reduced_model_missing \
    [list --bits 8 --set reduced --figures model [case reduced_ideal] [case reduced_missing]] \
    "dnl_inl: [case reduced_missing]: range high has 45 of 46 codes, missing 64"
check_failure reduced_extra [list --bits 8 --set reduced --figures function [case reduced_extra]] \
    "dnl_inl: [case reduced_extra]: line 11: code 50 of range low is not in the reduced code set"
check_failure full_read_as_reduced [list --bits 8 --set reduced --figures function [case ideal8]] \
    "dnl_inl: [case ideal8]: line 5: code 1 of range low is not in the reduced code set"
check_failure reduced_read_as_full [list --bits 8 --figures function [case reduced_ideal]] \
    "dnl_inl: [case reduced_ideal]: range low has 46 of 256 codes, missing 1..14, 17..30, *"
check_failure reduced_linearity [list --bits 8 --set reduced [case reduced_ideal]] \
    "dnl_inl: the reduced code set *function and model*"
check_failure reduced_six_bits [list --set reduced --figures function [case reduced_ideal]] \
    "dnl_inl: the reduced code set *"
check_failure unknown_bits [list --bits 7 [case ideal8]] "dnl_inl: unknown resolution \"7\"*"
check_failure unknown_set [list --bits 8 --set half [case ideal8]] "dnl_inl: unknown code set \"half\"*"
check_failure bits_twice [list --bits 8 --bits 8 [case ideal8]] "dnl_inl: usage: *"

# ------------------------------------------------------------------
# KOMID8 walk against the element sums
# ------------------------------------------------------------------

proc run_walk {sums walk} {
    set table [file join $::scratch walk_table.txt]
    set status 0
    if {[catch {exec tclsh tools/komid8_walk.tcl $sums $walk $table 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output $table
}

proc walk_problem {run expected_status expected} {
    lassign $run status output table
    if {$status != $expected_status} {
        return "exit status $status, expected $expected_status ($output)"
    }
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    dict for {figure value} $expected {
        if {![info exists figures] || ![dict exists $figures $figure]} {
            return "no $figure in \"$output\""
        }
        if {abs([dict get $figures $figure] - $value) > $::relative * abs($value) + $::floor} {
            return "$figure = [dict get $figures $figure], expected $value"
        }
    }
    return ""
}

report walk_same [walk_problem [run_walk [case ideal8] [case ideal8]] 0 \
    {walk_low_lsb 0 walk_high_lsb 0}]
report walk_low_worst [walk_problem [run_walk [case ideal8] [case worst_code8_low]] 1 \
    {walk_low_lsb 0.4 walk_low_code 143 walk_high_lsb 0.25 walk_high_code 120}]
report walk_high_worst [walk_problem [run_walk [case worst_code8_high] [case ideal8]] 1 \
    {walk_low_lsb 0.25 walk_low_code 143 walk_high_lsb 0.4 walk_high_code 120}]

set run [run_walk [case ideal8] [case truncated8]]
report walk_truncated [expr {[lindex $run 0] == 1
    && [string match "*range high has 200 of 256 codes*" [lindex $run 1]] ? "" : "read [lindex $run 1]"}]

test_finish
