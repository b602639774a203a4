# ------------------------------------------------------------------------------
# run.tcl   Tests of the measurement code
# ------------------------------------------------------------------------------
#
# usage: tclsh tests/run.tcl
# Known misses are listed in tests/misses, one test name a line; they are
# reported but do not fail the run.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set passed 0
set failed 0
set missed {}
set misses {}
if {[file exists [file join $root tests misses]]} {
    set handle [open [file join $root tests misses]]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

proc test {name body} {
    global passed failed missed misses
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $misses} {
            lappend missed $name
            puts "MISS $name: $message"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc near {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# cos and sin integrals of A cos(w t + phase) over a window of length span
proc integrals {amplitude phase span} {
    set radians [expr {$phase * acos(-1.0) / 180.0}]
    return [list [expr {$amplitude * $span / 2.0 * cos($radians)}] [expr {-$amplitude * $span / 2.0 * sin($radians)}]]
}

# Detector readings A cos(phi_k + theta) + offset with phi_k = phase + 90 k
# plus that code's step error
proc readings {phase theta {offset 0.0} {steps {0 0 0 0}}} {
    set values {}
    for {set code 0} {$code < 4} {incr code} {
        set angle [expr {($phase + 90.0 * $code + [lindex $steps $code] + $theta) * acos(-1.0) / 180.0}]
        lappend values [expr {cos($angle) + $offset}]
    }
    return $values
}

# Readings A cos(phase + 90 k + theta) + offset in the four LO phases
proc detector_readings {peak phase theta offset} {
    set values {}
    for {set code 0} {$code < 4} {incr code} {
        set angle [expr {($phase + 90.0 * $code + $theta) * acos(-1.0) / 180.0}]
        lappend values [expr {$peak * cos($angle) + $offset}]
    }
    return $values
}

foreach file [lsort [glob [file join $root tests test_*.tcl]]] {
    source $file
}

if {[llength $missed]} {
    puts "listed misses: $missed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
