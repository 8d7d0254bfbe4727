#!/usr/bin/env tclsh
# Runs the measure cases and fails on any case not listed in known_misses

package require tcltest

set here [file dirname [file normalize [info script]]]

# Listed misses, one case a line followed by its reason
proc read_known_misses {path} {
    set misses [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path: \"$line\" gives no reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# Outcome of every case

# The counters of tcltest tell how a case ended, so the wrapper compares
# them before and after. A skipped case counts as failed because it did
# not run.
rename ::tcltest::test ::tcltest::RunCase
proc ::tcltest::test {name args} {
    array set before [array get ::tcltest::numTests]
    uplevel 1 [list ::tcltest::RunCase $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before(Failed)} {
        set outcome FAIL
    } elseif {$::tcltest::numTests(Skipped) > $before(Skipped)} {
        set outcome SKIPPED
    } elseif {$::tcltest::numTests(Passed) > $before(Passed)} {
        set outcome PASS
    } else {
        set outcome UNDECIDED
    }
    lappend ::outcomes $name $outcome
}

set outcomes {}
set misses [read_known_misses [file join $here known_misses]]
tcltest::configure {*}$argv

if {[catch {source [file join $here measure.test]} message]} {
    puts "measure.test stopped: $message"
    exit 1
}

# Report

set passed 0
set failed 0
set listed 0
foreach {name outcome} $outcomes {
    if {$outcome eq "PASS"} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "PASS $name (listed as a miss: [dict get $misses $name])"
        } else {
            puts "PASS $name"
        }
        continue
    }
    incr failed
    if {[dict exists $misses $name]} {
        incr listed
        puts "$outcome $name, listed miss: [dict get $misses $name]"
    } else {
        puts "$outcome $name"
    }
}
dict for {name reason} $misses {
    if {$name ni [dict keys $outcomes]} {
        puts "listed miss $name matches no case"
    }
}

puts "measure tests: $passed passed, $failed failed ($listed listed misses)"
if {$passed + $failed == 0 || $failed > $listed} {
    exit 1
}
exit 0
