# ------------------------------------------------------------------
# make_cases.tcl    Writes the synthetic sweep files of this folder
# ------------------------------------------------------------------

cd [file dirname [file normalize [info script]]]

# Currents in uA, IREF 10 uA unless given
proc ideal {range} {
    set unit [expr {$range eq "low" ? 1.0 : 4.0}]
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [expr {$unit * $code}]
    }
    return $currents
}

# Step errors of +a at code 20, -a/2 at 45 and 46, -a/3 at 50, +a/3 at 55
proc pattern {range a} {
    set unit   [expr {$range eq "low" ? 1.0 : 4.0}]
    set offset 0.0
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        switch $code {
            20      { set offset [expr {$offset + $a}] }
            45 - 46 { set offset [expr {$offset - $a / 2.0}] }
            50      { set offset [expr {$offset - $a / 3.0}] }
            55      { set offset [expr {$offset + $a / 3.0}] }
        }
        lappend currents [expr {$unit * ($code + $offset)}]
    }
    return $currents
}

proc sweep_lines {range currents {references {}}} {
    set lines {}
    set code 0
    foreach current $currents {
        set reference [expr {[llength $references] ? [lindex $references $code] : 10.0}]
        lappend lines [format "%s %d %.10g %.10g" $range $code \
            [expr {$current * 1e-6}] [expr {$reference * 1e-6}]]
        incr code
    }
    return $lines
}

proc write_case {name description lines} {
    set rule "# [string repeat - 66]"
    set channel [open $name.txt w]
    puts $channel $rule
    puts $channel "# $name.txt    $description, typed out by make_cases.tcl"
    puts $channel $rule
    puts $channel [join $lines \n]
    close $channel
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

set low  [sweep_lines low [ideal low]]
set high [sweep_lines high [ideal high]]
write_case ideal "Ideal staircase, 1 uA and 4 uA per code" [concat $low $high]

set step {}
for {set code 0} {$code < 64} {incr code} {
    lappend step [expr {$code < 32 ? $code : $code + 0.3}]
}
set step_lines [concat [sweep_lines low $step] $high]
write_case dnl_step "Low range, code 32 step of 1.3 LSB" $step_lines

write_case worst_positive "Worst step wide, low +0.6, high +0.3 LSB" \
    [concat [sweep_lines low [pattern low 0.6]] [sweep_lines high [pattern high 0.3]]]
write_case worst_negative "Worst step narrow, low -0.3, high -0.45 LSB" \
    [concat [sweep_lines low [pattern low -0.3]] [sweep_lines high [pattern high -0.45]]]

set low_full {}
set high_full {}
set low_reference {}
set high_reference {}
for {set code 0} {$code < 64} {incr code} {
    lappend low_full       [expr {1.26 + $code}]
    lappend high_full      [expr {4.137 * $code}]
    lappend low_reference  [expr {$code == 63 ? 10.0 : 9.9}]
    lappend high_reference [expr {$code == 63 ? 10.5 : 9.9}]
}
write_case full_scale "Full scale +2.0 % low, -1.5 % high" \
    [concat [sweep_lines low $low_full $low_reference] [sweep_lines high $high_full $high_reference]]

set low_bow {}
set high_bow {}
for {set code 0} {$code < 64} {incr code} {
    lappend low_bow  [expr {$code + 0.001 * $code * (63 - $code)}]
    lappend high_bow [expr {4.0 * ($code - 0.0005 * $code * (63 - $code))}]
}
write_case bow "Bowed staircases, low up and high down" \
    [concat [sweep_lines low $low_bow] [sweep_lines high $high_bow]]

# Function figure: high range left at the low range's currents
write_case high_equals_low "High range equal to the low range" \
    [concat $low [sweep_lines high [ideal low]]]

set low_gain {}
foreach current [ideal low] {
    lappend low_gain [expr {1.02 * $current}]
}
write_case gain_high "Low range full scale 2 % high, 1.26 LSB at code 63" \
    [concat [sweep_lines low $low_gain] $high]

# One code off its ideal value in each range, the larger in either range
proc single_code {range code error} {
    set unit [expr {$range eq "low" ? 1.0 : 4.0}]
    set currents [ideal $range]
    lset currents $code [expr {$unit * ($code + $error)}]
    return $currents
}
write_case worst_code_low "Low code 37 off by +0.4 LSB, high code 12 by -0.25 LSB" \
    [concat [sweep_lines low [single_code low 37 0.4]] [sweep_lines high [single_code high 12 -0.25]]]
write_case worst_code_high "Low code 37 off by -0.25 LSB, high code 12 by +0.4 LSB" \
    [concat [sweep_lines low [single_code low 37 -0.25]] [sweep_lines high [single_code high 12 0.4]]]

# Fixed seed, so the file is the same on every run
expr {srand(7)}
set shuffled $step_lines
for {set index [expr {[llength $shuffled] - 1}]} {$index > 0} {incr index -1} {
    set other [expr {int(rand() * ($index + 1))}]
    set line  [lindex $shuffled $index]
    lset shuffled $index [lindex $shuffled $other]
    lset shuffled $other $line
}
set lines {}
set count 0
foreach line $shuffled {
    incr count
    if {$count % 17 == 0} {
        lappend lines ""
    }
    if {$count % 29 == 0} {
        lappend lines "# sweep point $count"
    }
    if {$count % 5 == 0} {
        set line "  [string map {" " "\t"} $line]  "
    }
    lappend lines $line
}
write_case shuffled "Code 32 step case in shuffled order" $lines

# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

proc edited {index line} {
    set lines [concat $::low $::high]
    lset lines $index $line
    return $lines
}

write_case truncated "Sweep cut after high range code 39" [concat $low [lrange $high 0 39]]
write_case missing_range "Low range only, high range absent" $low
write_case garbled_current "High range code 50 current is nan" \
    [edited 114 "high 50 nan 1e-05"]
write_case garbled_fields "Low range code 17 lacks its IREF field" \
    [edited 17 "low 17 1.7e-05"]
write_case unknown_range "Range word mid on one line" \
    [edited 72 [string map {high mid} [lindex $high 8]]]
write_case code_out_of_range "Low range code 64 in place of 63" \
    [edited 63 [string map {"low 63 " "low 64 "} [lindex $low 63]]]
write_case code_not_integer "Low range code written as 17.5" \
    [edited 17 [string map {"low 17 " "low 17.5 "} [lindex $low 17]]]
write_case duplicate_code "Low range code 17 twice, code 18 absent" \
    [edited 18 [string map {"low 18 " "low 17 "} [lindex $low 18]]]
write_case iref_zero "Low range IREF zero at code 63" \
    [edited 63 "low 63 6.3e-05 0"]

set reversed {}
foreach current [ideal high] {
    lappend reversed [expr {-$current}]
}
write_case reversed_sign "High range currents with reversed sign" [concat $low [sweep_lines high $reversed]]

set lines [concat $low $high]
write_case joined_lines "Low range codes 17 and 18 on one line" \
    [lreplace $lines 17 18 "[lindex $lines 17] [lindex $lines 18]"]

# ------------------------------------------------------------------
# 8-bit sweeps, 0.25 uA and 1 uA a code
# ------------------------------------------------------------------

proc unit8 {range} {
    expr {$range eq "low" ? 0.25 : 1.0}
}

# Code c at c + step from code carry on, bowed by bow x c (255 - c), in LSB
proc staircase8 {range {carry 256} {step 0.0} {bow 0.0}} {
    set currents {}
    for {set code 0} {$code < 256} {incr code} {
        set lsb [expr {$code + ($code >= $carry ? $step : 0.0) + $bow * $code * (255 - $code)}]
        lappend currents [expr {[unit8 $range] * $lsb}]
    }
    return $currents
}

proc single_code8 {range code error} {
    set currents [staircase8 $range]
    lset currents $code [expr {[unit8 $range] * ($code + $error)}]
    return $currents
}

# Lines of the codes in keep alone, codes written with three digits
proc reduced_lines {range currents keep} {
    set lines {}
    foreach code $keep {
        lappend lines [format "%s %03d %.10g %.10g" $range $code \
            [expr {[lindex $currents $code] * 1e-6}] 1e-05]
    }
    return $lines
}

set reduced {0 255}
for {set k 1} {$k <= 15} {incr k} {
    lappend reduced [expr {16 * $k - 1}] [expr {16 * $k}]
}
for {set code 112} {$code <= 127} {incr code} {
    if {$code ni $reduced} {
        lappend reduced $code
    }
}
set reduced [lsort -integer $reduced]

set low8  [sweep_lines low [staircase8 low]]
set high8 [sweep_lines high [staircase8 high]]
write_case ideal8 "8-bit ideal staircase, 0.25 uA and 1 uA per code" [concat $low8 $high8]

write_case step_bow8 "8-bit, low +0.3 LSB at carry 128 bowed up, high -0.25 LSB at carry 64 bowed down" \
    [concat [sweep_lines low [staircase8 low 128 0.3 1e-5]] \
            [sweep_lines high [staircase8 high 64 -0.25 -5e-6]]]

write_case worst_code8_low "8-bit, low code 143 off by +0.4 LSB, high code 120 by -0.25 LSB" \
    [concat [sweep_lines low [single_code8 low 143 0.4]] [sweep_lines high [single_code8 high 120 -0.25]]]
write_case worst_code8_high "8-bit, low code 143 off by -0.25 LSB, high code 120 by +0.4 LSB" \
    [concat [sweep_lines low [single_code8 low 143 -0.25]] [sweep_lines high [single_code8 high 120 0.4]]]

write_case reduced_ideal "Reduced 8-bit code set, ideal" \
    [concat [reduced_lines low [staircase8 low] $reduced] [reduced_lines high [staircase8 high] $reduced]]
write_case reduced_low_worst "Reduced set, low code 143 off by +0.4 LSB, high code 120 by -0.25 LSB" \
    [concat [reduced_lines low [single_code8 low 143 0.4] $reduced] \
            [reduced_lines high [single_code8 high 120 -0.25] $reduced]]
write_case reduced_high_worst "Reduced set, low code 143 off by -0.25 LSB, high code 120 by +0.4 LSB" \
    [concat [reduced_lines low [single_code8 low 143 -0.25] $reduced] \
            [reduced_lines high [single_code8 high 120 0.4] $reduced]]

# ------------------------------------------------------------------
# 8-bit inputs that must fail
# ------------------------------------------------------------------

write_case truncated8 "8-bit sweep cut after high range code 199" [concat $low8 [lrange $high8 0 199]]
write_case reduced_missing "Reduced set, high range code 64 absent" \
    [concat [reduced_lines low [staircase8 low] $reduced] \
            [reduced_lines high [staircase8 high] [lsearch -all -inline -not $reduced 64]]]
write_case reduced_extra "Reduced set, low range code 50 added" \
    [concat [reduced_lines low [staircase8 low] [lsort -integer [concat $reduced 50]]] \
            [reduced_lines high [staircase8 high] $reduced]]
write_case code_out_of_range8 "8-bit low range code 256 in place of 255" \
    [lreplace [concat $low8 $high8] 255 255 [string map {"low 255 " "low 256 "} [lindex $low8 255]]]
