# ------------------------------------------------------------------
# dnl_inl.tcl    DNL, INL and full-scale extraction of a code sweep
# ------------------------------------------------------------------

set usage "usage: tclsh dnl_inl.tcl ?--figures linearity|function|codes? ?FILE?, or --figures model REFERENCE FILE"

set last_code 63
set ranges    {low high}

# Nominal LSB over IREF, so full scale is 6.3 and 25.2 x IREF
set lsb_ratio {low 0.1 high 0.4}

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
        if {![regexp {^0*[0-9]{1,2}$} $code] || [scan $code %d] > $::last_code} {
            fail "$where: code \"$code\" is not an integer from 0 to $::last_code"
        }
        set code [scan $code %d]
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
    for {set code 0} {$code <= $::last_code} {incr code} {
        if {[dict exists $sweep $range $code]} {
            lappend currents [dict get $sweep $range $code current]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        set total [expr {$::last_code + 1}]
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

    # Worst code off code x nominal LSB, each code against its own IREF
    set worst 0.0
    for {set code 0} {$code <= $::last_code} {incr code} {
        set nominal [nominal_lsb $path $sweep $range $code]
        set worst [expr {max($worst, abs([lindex $currents $code] / $nominal - $code))}]
    }

    set ideal [expr {$::last_code * [dict get $::lsb_ratio $range] * $reference}]
    dict create dnl $dnl inl $inl full $full worst_error $worst \
        full_scale_error [expr {100 * ($full / $ideal - 1)}] \
        dnl_codes $dnl_codes inl_codes $inl_codes
}

# Worst code of FILE off REFERENCE, in the reference's nominal LSB
proc model_error {reference_path reference path sweep range} {
    set expected [range_currents $reference_path $reference $range]
    set currents [range_currents $path $sweep $range]
    set worst 0.0
    for {set code 0} {$code <= $::last_code} {incr code} {
        set nominal [nominal_lsb $reference_path $reference $range $code]
        set error [expr {abs([lindex $currents $code] - [lindex $expected $code]) / $nominal}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc parse_arguments {arguments} {
    set figures linearity
    if {[lindex $arguments 0] eq "--figures"} {
        if {[llength $arguments] < 2} {
            fail $::usage
        }
        set figures   [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {$figures ni {linearity function codes model}} {
            fail "unknown figure set \"$figures\"; $::usage"
        }
    }
    if {$figures eq "model"} {
        if {[llength $arguments] != 2 || [string match -* [lindex $arguments 0]]} {
            fail $::usage
        }
        return [list $figures {*}$arguments]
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
    list $figures $path
}

proc print_figure {name value} {
    puts [format "%s = %.9g" $name $value]
}

# Every check runs before the first figure is printed
proc main {arguments} {
    lassign [parse_arguments $arguments] figures path model_path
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

    foreach range $::ranges {
        set result($range) [range_figures $path $sweep $range]
    }

    if {$figures eq "codes"} {
        puts "# range code dnl_lsb inl_lsb"
        foreach range $::ranges {
            set code 0
            foreach dnl [dict get $result($range) dnl_codes] inl [dict get $result($range) inl_codes] {
                puts [format "%-4s %2d %+.6f %+.6f" $range $code $dnl $inl]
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

main $argv
