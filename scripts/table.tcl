# ------------------------------------------------------------------------------
# table.tcl   Results table of a signoff run, one column a corner
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/table.tcl RUN_FOLDER
# Reads RUN_FOLDER/spec/values.csv and table.md and the limits of
# signoff/*.toml, and prints a Markdown table of each row's worst figure at
# each corner.

package require csv

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/table.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
foreach name {values.csv table.md} {
    if {![file readable [file join $folder spec $name]]} {
        puts stderr "table: no $name in [file join $folder spec]"
        exit 1
    }
}
set corners {tt ss_cold ff_hot}

# limit, unit, direction and description of each row
set rows {}
foreach config [glob signoff/*.toml] {
    set handle [open $config]
    set text [read $handle]
    close $handle
    foreach block [regexp -all -inline -indices -line {^\[\[spec\]\]} $text] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first "\n\[" $rest]
        set body [expr {$next < 0 ? $rest : [string range $rest 0 $next]}]
        regexp -line {^name\s*=\s*"([^"]+)"} $body -> row
        regexp -line {^unit\s*=\s*"([^"]*)"} $body -> unit
        set limit ""
        if {[regexp -line {^min\s*=\s*(\S+)} $body -> value]} {
            set limit "at least $value"
            set worst min
        }
        if {[regexp -line {^max\s*=\s*(\S+)} $body -> value]} {
            set limit "at most $value"
            set worst max
        }
        set about [expr {[regexp -line {^about\s*=\s*"([^"]*)"} $body -> words] ? $words : $row}]
        set bench [expr {[regexp -line {^figure\s*=\s*"(\w+)\.} $body -> source] ? $source : ""}]
        dict set rows $row [list $limit $unit $worst $about $bench]
    }
}

# worst value of each row at each corner
set found [dict create]
set handle [open [file join $folder spec values.csv]]
gets $handle
while {[gets $handle line] >= 0} {
    lassign [csv::split $line] row where value
    set corner [lindex $where 0]
    if {![dict exists $rows $row] || ![string is double -strict $value]} {
        continue
    }
    set worst [lindex [dict get $rows $row] 2]
    if {[dict exists $found $row $corner]} {
        set value [expr "${worst}($value, [dict get $found $row $corner])"]
    }
    dict set found $row $corner $value
}
close $handle

# status of each row, in the run's own words
set status [dict create]
set handle [open [file join $folder spec table.md]]
foreach line [lrange [split [read $handle] "\n"] 2 end] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[llength $cells] >= 8} {
        dict set status [lindex $cells 0] [lindex $cells 7]
    }
}
close $handle

puts "| Row | Bench | Limit | Unit | [join $corners { | }] | Status |"
puts "|---|---|---|---|[string repeat ---| [llength $corners]]---|"
dict for {row properties} $rows {
    lassign $properties limit unit - about bench
    set cells {}
    foreach corner $corners {
        lappend cells [expr {[dict exists $found $row $corner] ? [format %.3g [dict get $found $row $corner]] : "-"}]
    }
    set words [expr {[dict exists $status $about] ? [dict get $status $about] : "not run"}]
    puts "| $row | $bench | $limit | $unit | [join $cells { | }] | $words |"
}
