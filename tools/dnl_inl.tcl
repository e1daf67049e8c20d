# ------------------------------------------------------------------
# dnl_inl.tcl    DNL, INL and full-scale extraction of a code sweep
# ------------------------------------------------------------------

set usage "usage: tclsh dnl_inl.tcl ?--bits 6|8? ?--set full|reduced? ?--figures linearity|function|codes? ?FILE?, or ?--bits 8 --set reduced? --figures model REFERENCE FILE"

set ranges {low high}

# Nominal LSB over IREF of the 6-bit DAC, full scale 6.3 and 25.2 x
# IREF. Each further bit halves it.
set lsb_ratio_6 {low 0.1 high 0.4}

# Decimal only, so that NaN, Inf and hexadecimal are refused
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "dnl_inl: $message"
    exit 1
}

# ------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------

proc read_sweep {path} {
    if {[file isdirectory $path]} {
        fail "$path: is a directory"
    }
    if {[catch {open $path r} channel options]} {
        fail "$path: cannot open ([lindex [dict get $options -errorcode] end])"
    }
    set sweep  [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where  "$path: line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "$where: expected 4 fields, found [llength $fields]"
        }
        lassign $fields range code output reference

        if {$range ni $::ranges} {
            fail "$where: unknown range \"$range\""
        }
        if {![regexp {^0*[0-9]{1,3}$} $code] || [scan $code %d] > $::last_code} {
            fail "$where: code \"$code\" is not an integer from 0 to $::last_code"
        }
        set code [scan $code %d]
        if {$code ni $::codes} {
            fail "$where: code $code of range $range is not in the $::code_set code set"
        }
        foreach {name value} [list output $output reference $reference] {
            if {![regexp $::number_pattern $value]} {
                fail "$where: $name current \"$value\" is not a number"
            }
        }
        if {[dict exists $sweep $range $code]} {
            set first [dict get $sweep $range $code line]
            fail "$where: code $code of range $range appears twice (first on line $first)"
        }

        # scan reads 010 as decimal where expr would read octal
        dict set sweep $range $code [dict create \
            current   [scan $output %g] \
            reference [scan $reference %g] \
            line      $number]
    }
    close $channel
    return $sweep
}

proc spans {codes} {
    set spans {}
    set start [lindex $codes 0]
    set end   $start
    foreach code [lrange $codes 1 end] {
        if {$code != $end + 1} {
            lappend spans [span $start $end]
            set start $code
        }
        set end $code
    }
    lappend spans [span $start $end]
    return [join $spans ", "]
}

proc span {start end} {
    expr {$start == $end ? $start : "$start..$end"}
}

proc range_currents {path sweep range} {
    if {![dict exists $sweep $range]} {
        fail "$path: range $range is missing"
    }
    set missing {}
    set currents {}
    foreach code $::codes {
        if {[dict exists $sweep $range $code]} {
            lappend currents [dict get $sweep $range $code current]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        set total [llength $::codes]
        set found [expr {$total - [llength $missing]}]
        fail "$path: range $range has $found of $total codes, missing [spans $missing]"
    }
    return $currents
}

# ------------------------------------------------------------------
# Figures of one range
# ------------------------------------------------------------------

# Nominal LSB of one code, against that code's own IREF
proc nominal_lsb {path sweep range code} {
    set reference [dict get $sweep $range $code reference]
    set nominal [expr {[dict get $::lsb_ratio $range] * $reference}]
    if {$nominal <= 0} {
        fail [format "%s: range %s has no positive IREF at code %d (%g A)" $path $range $code $reference]
    }
    return $nominal
}

proc range_figures {path sweep range} {
    set currents [range_currents $path $sweep $range]
    set zero      [lindex $currents 0]
    set full      [lindex $currents end]
    set reference [dict get $sweep $range $::last_code reference]
    if {$full <= $zero} {
        fail [format "%s: range %s has no positive endpoint step (I(0) = %g A, I(%d) = %g A)" \
            $path $range $zero $::last_code $full]
    }

    # Endpoint LSB
    set lsb [expr {($full - $zero) / $::last_code}]
    set dnl 0.0
    set inl 0.0
    set dnl_codes {0.0}
    set inl_codes {0.0}
    for {set code 1} {$code <= $::last_code} {incr code} {
        set current  [lindex $currents $code]
        set previous [lindex $currents $code-1]
        lappend dnl_codes [expr {($current - $previous) / $lsb - 1}]
        lappend inl_codes [expr {($current - $zero) / $lsb - $code}]
        set dnl [expr {max($dnl, abs([lindex $dnl_codes end]))}]
        set inl [expr {max($inl, abs([lindex $inl_codes end]))}]
    }

    set ideal [expr {$::last_code * [dict get $::lsb_ratio $range] * $reference}]
    dict create dnl $dnl inl $inl full $full worst_error [worst_error $path $sweep $range] \
        full_scale_error [expr {100 * ($full / $ideal - 1)}] \
        dnl_codes $dnl_codes inl_codes $inl_codes
}

# Worst code off code x nominal LSB, each code against its own IREF
proc worst_error {path sweep range} {
    set currents [range_currents $path $sweep $range]
    set worst 0.0
    foreach code $::codes current $currents {
        set nominal [nominal_lsb $path $sweep $range $code]
        set worst [expr {max($worst, abs($current / $nominal - $code))}]
    }
    return $worst
}

# Worst code of FILE off REFERENCE, in the reference's nominal LSB
proc model_error {reference_path reference path sweep range} {
    set expected [range_currents $reference_path $reference $range]
    set currents [range_currents $path $sweep $range]
    set worst 0.0
    foreach code $::codes current $currents expected_current $expected {
        set nominal [nominal_lsb $reference_path $reference $range $code]
        set worst [expr {max($worst, abs($current - $expected_current) / $nominal)}]
    }
    return $worst
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc parse_arguments {arguments} {
    set options [dict create --figures linearity --bits 6 --set full]
    set given {}
    while {[string match --* [lindex $arguments 0]]} {
        set option [lindex $arguments 0]
        if {![dict exists $options $option] || $option in $given || [llength $arguments] < 2} {
            fail $::usage
        }
        lappend given $option
        dict set options $option [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set figures [dict get $options --figures]
    set bits    [dict get $options --bits]
    set set     [dict get $options --set]
    if {$figures ni {linearity function codes model}} {
        fail "unknown figure set \"$figures\"; $::usage"
    }
    if {$bits ni {6 8}} {
        fail "unknown resolution \"$bits\"; $::usage"
    }
    if {$set ni {full reduced}} {
        fail "unknown code set \"$set\"; $::usage"
    }
    if {$set eq "reduced" && ($bits != 8 || $figures ni {function model})} {
        fail "the reduced code set is 8-bit and gives the function and model figures only; $::usage"
    }

    if {$figures eq "model"} {
        if {[llength $arguments] != 2 || [string match -* [lindex $arguments 0]]} {
            fail $::usage
        }
        return [list $bits $set $figures {*}$arguments]
    }
    if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
        fail $::usage
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) sweep.txt]
    } else {
        fail "no sweep file given and SIGNOFF_DIR is not set"
    }
    list $bits $set $figures $path
}

# Codes, nominal LSB and code set of the resolution
proc set_resolution {bits set} {
    set ::last_code [expr {2 ** $bits - 1}]
    set ::lsb_ratio [dict create]
    dict for {range ratio} $::lsb_ratio_6 {
        dict set ::lsb_ratio $range [expr {$ratio / 2 ** ($bits - 6)}]
    }

    # Reduced set: both ends, every segment carry 16k - 1 to 16k, and
    # the binary codes under segment 7
    set ::code_set $set
    set ::codes {}
    for {set code 0} {$code <= $::last_code} {incr code} {
        if {$set eq "full" || $code == 0 || $code == $::last_code
                || $code % 16 == 0 || $code % 16 == 15 || ($code >= 112 && $code <= 127)} {
            lappend ::codes $code
        }
    }
}

proc print_figure {name value} {
    puts [format "%s = %.9g" $name $value]
}

# Every check runs before the first figure is printed
proc main {arguments} {
    lassign [parse_arguments $arguments] bits set figures path model_path
    set_resolution $bits $set
    set sweep [read_sweep $path]

    if {$figures eq "model"} {
        set model [read_sweep $model_path]
        set worst 0.0
        foreach range $::ranges {
            set worst [expr {max($worst, [model_error $path $sweep $model_path $model $range])}]
        }
        print_figure max_error_lsb $worst
        return
    }

    # the reduced set has no DNL or INL, only each code's own error
    foreach range $::ranges {
        if {$set eq "full"} {
            set result($range) [range_figures $path $sweep $range]
        } else {
            set result($range) [dict create worst_error [worst_error $path $sweep $range]]
        }
    }

    if {$figures eq "codes"} {
        puts "# range code dnl_lsb inl_lsb"
        set width [string length $::last_code]
        foreach range $::ranges {
            set code 0
            foreach dnl [dict get $result($range) dnl_codes] inl [dict get $result($range) inl_codes] {
                puts [format "%-4s %*d %+.6f %+.6f" $range $width $code $dnl $inl]
                incr code
            }
        }
        return
    }

    if {$figures eq "function"} {
        print_figure worst_error_lsb \
            [expr {max([dict get $result(low) worst_error], [dict get $result(high) worst_error])}]
        return
    }
    print_figure dnl_low_lsb     [dict get $result(low) dnl]
    print_figure dnl_high_lsb    [dict get $result(high) dnl]
    print_figure inl_low_lsb     [dict get $result(low) inl]
    print_figure inl_high_lsb    [dict get $result(high) inl]
    print_figure fs_low_err_pct  [dict get $result(low) full_scale_error]
    print_figure fs_high_err_pct [dict get $result(high) full_scale_error]
    print_figure range_ratio     [expr {[dict get $result(high) full] / [dict get $result(low) full]}]
}

# komid8_walk.tcl sources this file for its reader alone
if {[file normalize [info script]] eq [file normalize $argv0]} {
    main $argv
}
