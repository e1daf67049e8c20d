# ------------------------------------------------------------------
# vdd_drop.tcl    worst VDD drop inside the array, from print all
# ------------------------------------------------------------------

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "vdd_drop: $message"
    exit 1
}

# The pin is the node PIN. Every piece of the array's VDD net is
# xdut.vdd or xdut.vdd__N, whichever the extraction wrote.
proc worst_drop {path} {
    global number_pattern
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open"
    }
    set pin ""
    set lowest ""
    set pieces 0
    while {[gets $channel line] >= 0} {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {![regexp $number_pattern $value]} continue
        if {$name eq "pin" || $name eq "v(pin)"} {
            set pin $value
        } elseif {[regexp {^(v\()?xdut\.vdd(__[0-9a-z_]+)?\)?$} $name]} {
            incr pieces
            if {$lowest eq "" || $value < $lowest} {
                set lowest $value
            }
        }
    }
    close $channel
    if {$pin eq "" || $pieces == 0} {
        fail "$path: no pin voltage or no VDD pieces"
    }
    return [list [expr {($pin - $lowest) * 1e3}] $pieces]
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
foreach range {low high} {
    lassign [worst_drop [file join $folder drop_$range.txt]] drop pieces
    puts "pieces_$range = $pieces"
    puts [format "drop_%s_mv = %.5f" $range $drop]
}
