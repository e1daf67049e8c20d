# ------------------------------------------------------------------
# model.tcl    Verilog-A model against the transistor DAC
# ------------------------------------------------------------------

set root    [pwd]
set run_dir $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

set cells  {komid_top}
set osdi   [file join $root build model komid.osdi]
set kit    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# output voltage held by benches/array.sp while the unit current is taken
set vout_unit 1.0

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# Cells in the sign-off netlist come from there, as extracted. The
# deck's own includes of library cells are dropped, as sign-off does
# for its plain decks, and the rest are taken from their schematics.
proc netlist_cells {} {
    set defined {}
    foreach {line cell} [regexp -all -inline -line {^\.subckt\s+(\S+)} [read_text $::netlist]] {
        lappend defined [string tolower $cell]
    }
    return $defined
}

proc deck {bench} {
    set lines [split [read_text [file join $::root benches $bench]] \n]
    set title [lindex $lines 0]
    set body  {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+spice/(\S+)\.spice\s*$} $line -> cell] && $cell in $::cells} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $::root $path]"
        }
        lappend body $line
    }

    set included [list ".include $::header" ".include $::netlist"]
    set defined [netlist_cells]
    foreach cell $::cells {
        if {$cell ni $defined} {
            lappend included ".include [file join $::root spice $cell.spice]"
        }
    }
    join [concat [list $title ""] $included $body] \n
}

proc simulate {name text} {
    set folder [file join $::run_dir $name]
    file mkdir $folder
    write_text [file join $folder run.sp] $text
    set log [file join $folder run.log]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=$::run_dir ngspice -b run.sp > $log 2>@1}]
    cd $::root
    set output [read_text $log]
    if {$status} {
        fail "$name: ngspice failed, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            fail "$name: $line ($log)"
        }
    }
    return $output
}

proc figure {output name source} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value]
            || ![string is double -strict $value]} {
        fail "$source printed no figure $name"
    }
    return $value
}

# ------------------------------------------------------------------
# ngspice set-up
# ------------------------------------------------------------------

if {![file exists $osdi]} {
    fail "$osdi is not built (make model)"
}
set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
foreach library {psp103 psp103_nqs r3_cmc mosvar} {
    set path [file join $kit $library.osdi]
    if {![file exists $path]} {
        fail "kit model $path is missing"
    }
    lappend init "osdi $path"
}
lappend init "osdi $osdi"
write_text [file join $run_dir .spiceinit] "[join $init \n]\n"

# ------------------------------------------------------------------
# Array block run: unit current, output and pin resistance
# ------------------------------------------------------------------

set output [simulate array [deck array.sp]]
foreach range {low high} {
    set unit_iref($range) [figure $output unit_iref_$range array.sp]
    set rout($range)      [expr {[figure $output rout_mohm_$range array.sp] * 1e6}]
    set pin_drop          [figure $output pin_drop_v_$range array.sp]
    set pin_amps          [expr {[figure $output pin_ua_$range array.sp] * 1e-6}]
    set rpin($range)      [figure $output pin_ohms_$range array.sp]
    set vpin($range)      [expr {$pin_drop - $pin_amps * $rpin($range)}]
}

# ------------------------------------------------------------------
# Transistor walk, then the model's on the same load
# ------------------------------------------------------------------

set walk [deck linearity.sp]
simulate transistors $walk

set parameters [format "unit_iref_low=%.9g unit_iref_high=%.9g rout_low=%.9g rout_high=%.9g\
    vout_unit=%.9g vpin_low=%.9g vpin_high=%.9g rpin_low=%.9g rpin_high=%.9g" \
    $unit_iref(low) $unit_iref(high) $rout(low) $rout(high) \
    $vout_unit $vpin(low) $vpin(high) $rpin(low) $rpin(high)]
if {![regsub -line {^XDUT(\s.*\s)komid_top\s*$} $walk \
        "NDUT\\1komid_model\n.model komid_model komid $parameters" walk]} {
    fail "linearity.sp has no XDUT line of komid_top"
}
simulate model $walk

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

if {[catch {exec tclsh [file join $root tools dnl_inl.tcl] --figures model \
        [file join $run_dir transistors sweep.txt] [file join $run_dir model sweep.txt]} result]} {
    fail $result
}
puts $result
foreach range {low high} {
    puts [format "unit_iref_%s = %.9g" $range $unit_iref($range)]
    puts [format "rout_%s_mohm = %.6g" $range [expr {$rout($range) * 1e-6}]]
    puts [format "vpin_%s_v = %.6g" $range $vpin($range)]
    puts [format "rpin_%s_kohm = %.6g" $range [expr {$rpin($range) * 1e-3}]]
}
