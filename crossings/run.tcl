# ------------------------------------------------------------------
# run.tcl    KOMID and KOMID8 crossings runs and figure tables
# ------------------------------------------------------------------

cd [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set dac     [expr {$argc > 0 ? [lindex $argv 0] : "komid"}]

# the whole-DAC benches differ, the runs around them are shared
switch -- $dac {
    komid {
        set config      crossings/komid_crossings.toml
        set output      build/crossings
        set dac_benches {function settle supply_step headroom startup}
    }
    komid8 {
        set config      crossings/komid8_crossings.toml
        set output      build/komid8_crossings
        set dac_benches {function settle supply_step range_step decoder}
    }
    default {
        fail "no crossings for $dac, give komid or komid8"
    }
}

set crossings [join {slow_cold fast_hot_3v0 ss_bcs_hot ff_wcs_hot fast_hot_wcs_res} ,]

# Each run: folder, benches, options
set runs [list \
    [list benches        $dac_benches  [list --corner $crossings]] \
    [list linearity      {linearity}   [list --corner $crossings --samples 0]] \
    [list compliance     {compliance}  [list --corner $crossings --at temp=-40,125]] \
    [list weak_reference {supply_step} {--corner slow_cold_ref_2meg,fast_hot_ref_2meg}] \
    [list master         {master}      [list --corner tt,fast_hot,$crossings --schematic]] \
    [list master_cold    {master}      {--corner ss_bcs_hot,ff_wcs_hot --at temp=-40 --schematic}] \
    [list master_spread  {master}      {--corner ss_bcs_hot,ff_wcs_hot --schematic --samples 30}] \
]

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set number_pattern "^$number\$"

# a mismatch run prints each figure as least..greatest(sigma s)
set spread_pattern "^($number)\\.\\.($number)\\(sigma ($number)\\)\$"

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
            if {![regexp {^\s*(\w+)=(\S+(?: \S+)?)\s*$} $item -> name value]} {
                continue
            }
            if {[regexp $::number_pattern $value]} {
                dict set figures $bench $where $name $value
            } elseif {[regexp $::spread_pattern $value -> least greatest sigma]} {
                dict set figures $bench $where $name "$least to $greatest, sigma $sigma"
            }
        }
    }
    return $figures
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- spice benches crossings tools signoff] ne ""} {
    append commit " (with uncommitted changes)"
}
set started [clock seconds]
file mkdir $output
puts "crossings: commit $commit, [clock format $started -format {%Y-%m-%d %H:%M}]"

set failures {}
set table    {}
set verdicts {}
foreach run $runs {
    lassign $run folder benches options
    set command [concat [list $signoff sim $config] $benches $options \
        [list -j 2 --out $output/$folder]]
    lassign [run_command $command] status lines

    # signoff sim also ends with status 1 when a row is missed, which
    # the table records; any other non-zero end is a failed run
    set missed_here [lsearch -all -inline $lines "row *, missed*"]
    if {$status != 0 && !($status == 1 && [llength $missed_here] > 0)} {
        lappend failures "$folder: signoff sim ended with status $status"
    }

    # every bench prints figures at every place it ran; signoff's own
    # row lines give the verdicts against the locked limits
    set figures [parse_figures $lines]
    foreach bench $benches {
        if {![dict exists $figures $bench]} {
            lappend failures "$folder: $bench printed no figure"
            continue
        }
        dict for {where values} [dict get $figures $bench] {
            if {[dict size $values] == 0} {
                lappend failures "$folder: $bench printed no figure at $where"
            }
            dict for {name value} $values {
                lappend table [list $bench.$name $where $value]
            }
        }
    }
    foreach line $lines {
        if {[string match "row *" $line]} {
            lappend verdicts "$folder: $line"
        }
    }
}

# ------------------------------------------------------------------
# Figure table
# ------------------------------------------------------------------

# KOMID8's master figures run past KOMID's 32 characters
set width 32
foreach row $table {
    set width [expr {max($width, [string length [lindex $row 0]])}]
}
set lines [list [format "%-*s %-36s %s" $width figure crossing value]]
foreach row $table {
    lappend lines [format "%-*s %-36s %s" $width {*}$row]
}
lappend lines "" {*}$verdicts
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
set missed [llength [lsearch -all $verdicts "*, missed*"]]
puts "crossings: every run completed, $missed rows missed"
