# Runs every tests/*.test in its own tclsh and ends with "N passed, N failed".
# A failing test listed in signoff/pending as "case:NAME" is a known miss:
# it is counted and printed, and it does not fail the run.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set misses {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^case:(\S+)} $line - name]} {
            lappend misses $name
        }
    }
    close $channel
}

set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
set passed 0
set failed 0
set failures {}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set totals [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {[llength $totals] == 0} {
        puts "[file tail $file]: no totals line, counted as one failure"
        incr failed
        lappend failures [file tail $file]
        continue
    }
    incr passed [lindex $totals 2]
    incr failed [lindex $totals 4]
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED\s*$} $output] {
        lappend failures $name
    }
}
set failures [lsort -unique $failures]
set unlisted [lmap name $failures {expr {$name in $misses ? [continue] : $name}}]
foreach name $failures {
    puts "failed: $name[expr {$name in $misses ? { (listed miss)} : {}}]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0 || ($failed > [llength $failures])}]
