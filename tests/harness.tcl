# ------------------------------------------------------------------
# harness.tcl    scratch folder, counts and report of the Tcl tests
# ------------------------------------------------------------------

# sourced from the project's root

proc test_scratch {prefix} {
    global env
    set ::scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        ${prefix}_[pid]]
    file mkdir $::scratch
    set ::passed 0
    set ::failed 0
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc report {name problem} {
    if {$problem eq ""} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "FAIL $name: $problem"
        incr ::failed
    }
}

proc test_finish {} {
    file delete -force $::scratch
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
