set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# LISTED MISSES
# A test named in tests/misses.txt may fail without failing the run; one that is
# listed and passes fails the run, so the list never goes stale.
set misses [dict create]
set path [file join $here misses.txt]
if {[file exists $path]} {
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "tests: cannot read misses line '$line'"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# RUN EACH FILE
set passed 0
set failed 0
set broken {}
set missed {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts stderr "tests: no test files found"
    exit 1
}
foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no totals (the file crashed or printed nothing)"
        continue
    }
    if {$skip > 0} {
        lappend broken "$name: $skip tests skipped; a test that cannot run must fail"
    }
    incr passed $pass
    set failures {}
    foreach {- test} [regexp -all -inline {==== (\S+) [^\n]*FAILED} $output] {
        if {$test ni $failures} {
            lappend failures $test
        }
    }
    foreach test $failures {
        if {[dict exists $misses $test]} {
            lappend missed "$test: [dict get $misses $test]"
            dict unset misses $test
        } else {
            incr failed
        }
    }
    if {[llength $failures] != $fail} {
        lappend broken "$name: $fail failures counted but [llength $failures] named"
    }
}

# SUMMARY
foreach test [dict keys $misses] {
    lappend broken "$test is listed as a miss in tests/misses.txt but did not fail"
}
if {[llength $missed]} {
    puts "\nListed misses (not counted as failures):"
    foreach line $missed {
        puts "  $line"
    }
}
if {[llength $broken]} {
    puts "\nBroken:"
    foreach line $broken {
        puts "  $line"
    }
    incr failed [llength $broken]
}
puts "\ntests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
