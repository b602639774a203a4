# ------------------------------------------------------------------------------
# test_compare.tcl   Netgen verdicts and refusals of compare.tcl
# ------------------------------------------------------------------------------

source [file join $root scripts compare.tcl]

# Count lines and result of a netgen run, as netgen prints them
proc netgen_text {devices1 devices2 nets1 nets2 result {extra ""}} {
    return "Circuit 1 contains $devices1 devices, Circuit 2 contains $devices2 devices.
Circuit 1 contains $nets1 nets,    Circuit 2 contains $nets2 nets.
$extra
Final result: $result
"
}

# Exit status and output of compare.tcl run with a PATH and arguments
proc run_compare {path args} {
    global root
    set script [file join $root scripts compare.tcl]
    if {[catch {exec env PATH=$path [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "compare.tcl did not run: $output"
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

test compare_match {
    set result [compare::verdict [netgen_text 47 47 30 30 "Circuits match uniquely." "Netlists match uniquely."]]
    if {$result ne {{netlists match uniquely} 47 47 30 30}} {
        error "got $result"
    }
}

test compare_property_errors {
    set text [netgen_text 9 9 7 7 "Circuits match uniquely." \
        "Netlists match uniquely with property errors.\nProperty errors were found."]
    if {[lindex [compare::verdict $text] 0] ne "mismatch"} {
        error "property errors passed"
    }
}

test compare_no_match {
    set text [netgen_text 9 9 7 7 "Top level cell failed pin matching." "Netlists do not match."]
    if {[lindex [compare::verdict $text] 0] ne "mismatch"} {
        error "unmatched netlists passed"
    }
}

test compare_counts_differ_both_orders {
    foreach counts {{9 8 7 7} {8 9 7 7} {9 9 7 6} {9 9 6 7}} {
        set text [netgen_text {*}$counts "Circuits match uniquely." "Netlists match uniquely."]
        if {[lindex [compare::verdict $text] 0] ne "mismatch"} {
            error "counts $counts passed"
        }
    }
}

test compare_garbled_output {
    fails {compare::verdict ""} "*no device counts*"
    fails {compare::verdict "Circuit 1 contains 9 devices, Circuit 2 contains 9 devices.\nFinal result: Circuits match uniquely."} "*no net counts*"
    fails {compare::verdict [string map {"Final result:" ""} [netgen_text 9 9 7 7 "Circuits match uniquely." "Netlists match uniquely."]]} "*no final result*"
}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test compare_refuses_bad_input {
    lassign [run_compare $env(PATH)] status output
    near $status 2 0
    lassign [run_compare $env(PATH) no_such_revision gq_vco] status output
    near $status 2 0
    lassign [run_compare $env(PATH) HEAD --against no_such_revision gq_vco] status output
    near $status 2 0
    lassign [run_compare $env(PATH) HEAD --against HEAD] status output
    near $status 2 0
    lassign [run_compare $env(PATH) HEAD gq_no_such_cell] status output
    near $status 1 0
    if {![string match "*gq_no_such_cell*failed*" $output]} {
        error "missing cell reported as '$output'"
    }
}

test compare_missing_tool {
    set bin [file join $root build tests bin]
    file delete -force $bin
    file mkdir $bin
    file link -symbolic [file join $bin git] [auto_execok git]
    lassign [run_compare $bin HEAD gq_vco] status output
    near $status 2 0
    if {![string match "*no xschem on PATH*" $output]} {
        error "missing xschem reported as '$output'"
    }
}
