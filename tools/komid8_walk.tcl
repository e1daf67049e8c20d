# ------------------------------------------------------------------
# komid8_walk.tcl    KOMID8 transient walk against the element sums
# ------------------------------------------------------------------
#
# usage: tclsh tools/komid8_walk.tcl SUMS WALK TABLE
#
# SUMS and WALK are 8-bit sweep files of tools/dnl_inl.tcl. Every code
# of WALK is taken off the same code of SUMS in the nominal LSB of the
# sums' own IREF. The per-code table goes to TABLE, the largest
# difference of each range to standard output, and the exit status is
# 1 when any code is more than 0.02 LSB off.

source [file join [file dirname [file normalize [info script]]] dnl_inl.tcl]

set target 0.02

if {$argc != 3} {
    fail "usage: tclsh tools/komid8_walk.tcl SUMS WALK TABLE"
}
lassign $argv sums_path walk_path table_path

set_resolution 8 full
set sums [read_sweep $sums_path]
set walk [read_sweep $walk_path]

# ------------------------------------------------------------------
# Per-code table
# ------------------------------------------------------------------

set lines [list [format "# %-4s %4s %14s %14s %12s" range code sums_ua walk_ua walk_lsb]]
set missed 0
foreach range $ranges {
    set expected [range_currents $sums_path $sums $range]
    set walked   [range_currents $walk_path $walk $range]
    set worst      0.0
    set worst_code 0
    foreach code $codes sum $expected current $walked {
        set nominal [nominal_lsb $sums_path $sums $range $code]
        set error [expr {($current - $sum) / $nominal}]
        lappend lines [format "  %-4s %4d %14.6f %14.6f %+12.6f" $range $code \
            [expr {$sum * 1e6}] [expr {$current * 1e6}] $error]
        if {abs($error) > $worst} {
            set worst      [expr {abs($error)}]
            set worst_code $code
        }
    }
    set largest($range) [list $worst $worst_code]
    if {$worst > $target} {
        incr missed
    }
}

set channel [open $table_path w]
puts $channel [join $lines \n]
close $channel

foreach range $ranges {
    lassign $largest($range) worst code
    print_figure walk_${range}_lsb $worst
    print_figure walk_${range}_code $code
}
if {$missed > 0} {
    puts stderr "komid8_walk: $missed of 2 ranges have a code more than $target LSB off the element sums"
    exit 1
}
