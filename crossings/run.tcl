# ------------------------------------------------------------------
# run.tcl    KOMID crossings run and figure table
# ------------------------------------------------------------------

cd [file dirname [file dirname [file normalize [info script]]]]

set config  crossings/komid_crossings.toml
set limits  signoff/komid.limits.toml
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set output  build/crossings

set crossings [join {slow_cold fast_hot_3v0 ss_bcs_hot ff_wcs_hot fast_hot_wcs_res} ,]

# Each run: folder, benches, options
set runs [list \
    [list benches        {function settle supply_step} [list --corner $crossings]] \
    [list linearity      {linearity}   [list --corner $crossings --samples 0]] \
    [list compliance     {compliance}  [list --corner $crossings --at temp=-40,125]] \
    [list weak_reference {supply_step} {--corner slow_cold_ref_2meg,fast_hot_ref_2meg}] \
    [list master         {master}      [list --corner tt,fast_hot,$crossings --schematic]] \
]

# printed beside the rows, with no limit of their own
set extra_figures {settle.t_settle_down_ns master.*}

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# ------------------------------------------------------------------
# Limits of the locked rows
# ------------------------------------------------------------------

# Returns figure -> {min max}, an empty string for a missing bound.
# Stretch rows are left out, since they gate nothing.
proc read_limits {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open"
    }
    set limits [dict create]
    set row    {}
    set in_row 0
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in_row} {
                add_row limits $row
            }
            set in_row [expr {$line eq {[[spec]]}}]
            set row    {}
            continue
        }
        if {$in_row && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {$in_row} {
        add_row limits $row
    }
    close $channel
    return $limits
}

proc add_row {limitsName row} {
    upvar $limitsName limits
    if {![dict exists $row figure]} {
        return
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        return
    }
    set bounds {}
    foreach key {min max} {
        lappend bounds [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
    }
    dict set limits [dict get $row figure] $bounds
}

proc judge {value bounds} {
    lassign $bounds low high
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
        return missed
    }
    return met
}

proc limit_text {bounds} {
    lassign $bounds low high
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$low ne ""} {
        return "at least $low"
    }
    return "at most $high"
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# Streams the command's output and returns {status lines}
proc run_command {command} {
    puts "\$ [join $command]"
    flush stdout
    set channel [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        lappend lines $line
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    return [list $status $lines]
}

# Figures of one run's lines: bench -> where -> name -> value
proc parse_figures {lines} {
    set figures [dict create]
    foreach line $lines {
        if {![regexp {^(\w+) ([^:]+): (.*)$} $line -> bench where list]} {
            continue
        }

        # a run that ended in an error still gets its place
        if {![dict exists $figures $bench $where]} {
            dict set figures $bench $where {}
        }
        foreach item [split $list ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]
                    && [regexp $::number_pattern $value]} {
                dict set figures $bench $where $name $value
            }
        }
    }
    return $figures
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

set limits [read_limits $limits]
if {[dict size $limits] == 0} {
    fail "no rows read from $limits"
}

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- spice benches crossings tools signoff] ne ""} {
    append commit " (with uncommitted changes)"
}
set started [clock seconds]
file mkdir $output
puts "crossings: commit $commit, [clock format $started -format {%Y-%m-%d %H:%M}]"

set failures {}
set table    {}
foreach run $runs {
    lassign $run folder benches options
    set command [concat [list $signoff sim $config] $benches $options \
        [list -j 2 --out $output/$folder]]
    lassign [run_command $command] status lines
    if {$status != 0} {
        lappend failures "$folder: signoff sim ended with status $status"
    }

    # every row of each bench must have its figure at every run
    set figures [parse_figures $lines]
    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            lappend failures "$folder: $bench printed no figure"
            continue
        }
        dict for {where values} [dict get $figures $bench] {
            dict for {figure bounds} $limits {
                if {![string match $bench.* $figure]} {
                    continue
                }
                set name [lindex [split $figure .] 1]
                if {![dict exists $values $name]} {
                    lappend failures "$folder: $figure missing at $where"
                    lappend table [list $figure $where "none" [limit_text $bounds] "not run"]
                    continue
                }
                set value [dict get $values $name]
                lappend table [list $figure $where $value [limit_text $bounds] [judge $value $bounds]]
            }
            dict for {name value} $values {
                foreach pattern $extra_figures {
                    if {[string match $pattern $bench.$name]} {
                        lappend table [list $bench.$name $where $value "no row" "printed"]
                        break
                    }
                }
            }
        }
    }
}

# ------------------------------------------------------------------
# Figure table
# ------------------------------------------------------------------

set lines [list [format "%-28s %-36s %-14s %-14s %s" figure crossing value limit status]]
foreach row $table {
    lappend lines [format "%-28s %-36s %-14s %-14s %s" {*}$row]
}
set channel [open $output/figures.txt w]
puts $channel "commit $commit, [clock format $started -format {%Y-%m-%d %H:%M}]"
puts $channel [join $lines \n]
close $channel

puts ""
puts [join $lines \n]
puts ""
puts "crossings: [expr {[clock seconds] - $started}] s, table in $output/figures.txt"

if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "crossings: $failure"
    }
    exit 1
}
set missed [llength [lsearch -all -index 4 $table missed]]
puts "crossings: every run completed, $missed figures missed"
