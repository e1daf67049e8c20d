# ------------------------------------------------------------------
# komid8_stack_tests.tcl    stack-node leak list against the netlists
# ------------------------------------------------------------------

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/harness.tcl
test_scratch komid8_stack_tests

# each block's instance in the whole-DAC decks
set blocks {
    XDUT.XDEC spice/komid8_decoder.spice
    XDUT.XDLY spice/komid8_delay.spice
}
set list benches/komid8_stack_nodes.spice

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

# lines with their + continuations joined
proc netlist_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Stack nodes are neither ports, gates nor rails: they join drains and
# sources alone. Each maps to the rail of its devices' body.
proc stack_nodes {path} {
    set ports {}
    set gates {}
    set bodies [dict create]
    foreach line [netlist_lines $path] {
        set fields [string toupper [regexp -all -inline {\S+} $line]]
        if {[lindex $fields 0] eq ".SUBCKT"} {
            set ports [lrange $fields 2 end]
        } elseif {[regexp {^X} [lindex $fields 0]]
                && [regexp {^SG13_HV_(N|P)MOS$} [lindex $fields 5] -> type]} {
            lassign $fields name drain gate source
            lappend gates $gate
            set rail [expr {$type eq "N" ? "0" : "VDD"}]
            foreach node [list $drain $source] {
                dict lappend bodies $node $rail
            }
        }
    }

    set nodes [dict create]
    dict for {node rails} $bodies {
        if {$node in {VDD VSS} || $node in $ports || $node in $gates} {
            continue
        }
        dict set nodes $node [lsort -unique $rails]
    }
    return $nodes
}

# node and rail of each resistor line
proc listed_nodes {path} {
    set listed {}
    foreach line [netlist_lines $path] {
        set fields [string toupper [regexp -all -inline {\S+} $line]]
        if {[regexp {^R} [lindex $fields 0]]} {
            lappend listed [lindex $fields 1] [lindex $fields 2]
        }
    }
    return $listed
}

# ------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------

proc list_problems {blocks list} {
    set expected [dict create]
    dict for {instance path} $blocks {
        dict for {node rails} [stack_nodes $path] {
            dict set expected $instance.$node $rails
        }
    }

    set problems {}
    set seen [dict create]
    foreach {node rail} [listed_nodes $list] {
        if {[dict exists $seen $node]} {
            lappend problems "$node listed twice"
        } elseif {![dict exists $expected $node]} {
            lappend problems "$node is no stack node"
        } elseif {[dict get $expected $node] ne [list $rail]} {
            lappend problems "$node tied to $rail, its devices' body is [dict get $expected $node]"
        }
        dict set seen $node 1
    }
    foreach node [dict keys $expected] {
        if {![dict exists $seen $node]} {
            lappend problems "$node has no leak path"
        }
    }
    return [join $problems {; }]
}

# $pattern must match the problems of a changed copy
proc check_copy {name blocks list pattern} {
    set problems [list_problems $blocks $list]
    if {$problems eq ""} {
        report $name "no problem found"
    } elseif {![string match $pattern $problems]} {
        report $name "problems \"$problems\" do not match \"$pattern\""
    } else {
        report $name ""
    }
}

# copy of a file with one exact substitution
proc changed_copy {path from to} {
    set text [read_text $path]
    if {[string first $from $text] < 0} {
        error "$path holds no \"$from\""
    }
    set copy [file join $::scratch [file tail $path]]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

report committed [list_problems $blocks $list]

check_copy misspelt $blocks [changed_copy $list "XDUT.XDLY.R0A " "XDUT.XDLY.ROA "] \
    "XDUT.XDLY.ROA is no stack node; XDUT.XDLY.R0A has no leak path"

check_copy wrong_rail $blocks [changed_copy $list "XDUT.XDEC.P7A    VDD" "XDUT.XDEC.P7A    0  "] \
    "XDUT.XDEC.P7A tied to 0, its devices' body is VDD"

check_copy missing $blocks [changed_copy $list "RDEC_N15C  XDUT.XDEC.N15C   0    100g\n" ""] \
    "XDUT.XDEC.N15C has no leak path"

check_copy twice $blocks [changed_copy $list "RDLY_S3B   XDUT.XDLY.S3B    0    100g\n" \
    "RDLY_S3B   XDUT.XDLY.S3B    0    100g\nRDLY_S3C   XDUT.XDLY.S3B    0    100g\n"] \
    "XDUT.XDLY.S3B listed twice"

# a fourth device in a delay stack brings a node that the list lacks
set delay [changed_copy spice/komid8_delay.spice "XG0NC S0B  A0  VSS" "XG0NC S0B  A0  S0C   VSS sg13_hv_nmos w=1.5u l=0.45u ng=1\nXG0ND S0C  A0  VSS"]
check_copy new_stack_node [dict replace $blocks XDUT.XDLY $delay] $list \
    "XDUT.XDLY.S0C has no leak path"

test_finish
